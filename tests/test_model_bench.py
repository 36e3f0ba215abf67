import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.bench import COMPRESSION_DECK, RunError, compression_deck, seconds  # noqa: E402


def test_reads_the_compression_deck():
    options, points, step, ceiling = compression_deck()
    assert "reltol" in options and "klu" in options
    levels = {value for _, value in points if value > 0}
    assert len(levels) == 11
    assert points[0] == (0.0, 0.0)
    assert [time for time, _ in points] == sorted(time for time, _ in points)
    assert step == pytest.approx(5e-12) and ceiling == pytest.approx(5e-12)


@pytest.mark.parametrize("text, value", [("5p", 5e-12), ("0.5n", 0.5e-9), ("63n", 63e-9), ("2e-9", 2e-9)])
def test_times(text, value):
    assert seconds(text) == pytest.approx(value)


def garbled(tmp_path, old, new):
    text = COMPRESSION_DECK.read_text()
    assert old in text
    path = tmp_path / "compression.sp"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    (".options", "* .options", "0 lines match"),
    ("VENV env 0 pwl(0 0 ", "VENV env 0 pwl(0 0 0.1n ", "not time and value pairs"),
    ("VENV env 0 pwl(0 0 ", "VENV env 0 pwl(0 x ", "not a number"),
    ("tran 5p 63n 0 5p", "tran 5p 60n 0 5p", "does not run from 0"),
    ("tran 5p 63n 0 5p", "tran 5q 63n 0 5p", "not a time"),
    ("BSOURCE", "VENV env 0 pwl(0 0 1n 1)\nBSOURCE", "2 lines match"),
])
def test_a_changed_deck_fails(tmp_path, old, new, message):
    with pytest.raises(RunError, match=message):
        compression_deck(garbled(tmp_path, old, new))


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(RunError, match="cannot be read"):
        compression_deck(tmp_path / "compression.sp")
