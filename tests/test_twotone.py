import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "records"))

from twotone import (FREQUENCY, SETTLE_S, WaveformError, dbc, load, model_output, products,  # noqa: E402
                     transistor)
from model.amplifier import Amplifier, amplitude_from_dbm, dbm_from_amplitude  # noqa: E402

CASES = ROOT / "tests" / "cases"
TONE = 0.3


def uneven_grid(span, seed=7):
    """Time points 1 to 6 ps apart, like ngspice's under a 5 ps ceiling."""
    steps = np.random.default_rng(seed).uniform(1e-12, 6e-12, int(span / 3e-12) + 100)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < span], span)


def two_tones(time, spacing, levels, harmonics=True):
    """Tones and products at the given dB against TONE, with harmonics and baseband that the read must ignore."""
    lower, upper = FREQUENCY - spacing / 2, FREQUENCY + spacing / 2
    frequencies = {"lower": lower, "upper": upper, "im3_lower": 2 * lower - upper, "im3_upper": 2 * upper - lower,
                   "im5_lower": 3 * lower - 2 * upper, "im5_upper": 3 * upper - 2 * lower}
    signal = np.zeros_like(time)
    for k, (name, frequency) in enumerate(frequencies.items()):
        amplitude = TONE * 10 ** (levels.get(name, 0.0) / 20)
        signal += amplitude * np.cos(2 * np.pi * frequency * time + 0.7 * k)
    if harmonics:
        signal += 0.1 * TONE * np.cos(2 * np.pi * 2 * lower * time) + 0.1 * TONE * np.cos(2 * np.pi * (lower + upper) * time)
        signal += 0.05 * TONE * np.cos(2 * np.pi * 3 * upper * time + 1.0)
        signal += 0.02 + 0.05 * TONE * np.cos(2 * np.pi * spacing * time)
    return signal


LOWER_LARGER = {"lower": -1.5, "im3_lower": -22.0, "im3_upper": -31.5, "im5_lower": -38.0, "im5_upper": -47.0}
UPPER_LARGER = {"upper": -1.0, "im3_lower": -34.6, "im3_upper": -23.8, "im5_lower": -49.0, "im5_upper": -40.5}


def expected(levels):
    """The products in dB against the tone on their own side."""
    return {name: levels[name] - levels.get(name.split("_")[1], 0.0) for name in levels if name.startswith("im")}


@pytest.mark.parametrize("spacing", [10e6, 40e6])
@pytest.mark.parametrize("levels", [LOWER_LARGER, UPPER_LARGER], ids=["lower larger", "upper larger"])
def test_reads_known_products(spacing, levels):
    time = uneven_grid(SETTLE_S + 1 / spacing)
    found = products(time, two_tones(time, spacing, levels), spacing)
    for side in ("lower", "upper"):
        assert 20 * np.log10(abs(found[side]) / TONE) == pytest.approx(levels.get(side, 0.0), abs=0.01)
    for name, value in dbc(found).items():
        assert value == pytest.approx(expected(levels)[name], abs=0.1), name


def test_sides_follow_the_signal():
    spacing = 10e6
    time = uneven_grid(SETTLE_S + 1 / spacing)
    first = dbc(products(time, two_tones(time, spacing, LOWER_LARGER), spacing))
    second = dbc(products(time, two_tones(time, spacing, UPPER_LARGER), spacing))
    assert first["im3_lower"] > first["im3_upper"] + 9
    assert second["im3_upper"] > second["im3_lower"] + 10


def test_too_short_a_waveform_fails():
    spacing = 10e6
    time = uneven_grid(0.5 / spacing)
    with pytest.raises(WaveformError, match="needs"):
        products(time, two_tones(time, spacing, LOWER_LARGER), spacing)


def test_time_must_rise():
    time = uneven_grid(SETTLE_S + 1e-7)
    time[100] = time[99]
    with pytest.raises(WaveformError, match="does not rise"):
        products(time, np.zeros_like(time), 10e6)


@pytest.mark.parametrize("name, message", [
    ("twotone_missing.txt", "not found"),
    ("twotone_empty.txt", "found 0"),
    ("twotone_cut_row.txt", "twotone_cut_row.txt"),
    ("twotone_garbled.txt", "twotone_garbled.txt"),
    ("twotone_early.txt", r"ends at 0.095 ns, not at \d+.000 ns"),
])
def test_bad_waveform_files_fail(name, message):
    with pytest.raises(WaveformError, match=message):
        load(CASES / name, 10e6)


def written(tmp_path, spacing, level, outputs, driven=None, rise=1e-3):
    """A waveform file as the deck writes it, with the source's two tones, `driven` apart, and Q1's base."""
    time = uneven_grid(SETTLE_S + 1 / spacing)
    lower, upper = FREQUENCY - (driven or spacing) / 2, FREQUENCY + (driven or spacing) / 2
    amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
    source = amplitude * (np.sin(2 * np.pi * lower * time) + np.sin(2 * np.pi * upper * time))
    output = two_tones(time, spacing, outputs)
    base = 0.85 + rise * np.cos(np.pi * spacing * time) ** 2
    path = tmp_path / "twotone.txt"
    np.savetxt(path, np.column_stack([time, source, time, output, time, base]), fmt="%.12e")
    return path


@pytest.mark.parametrize("rise", [1e-3, -1e-3], ids=["base rises", "base falls"])
def test_reads_a_written_run(tmp_path, rise):
    spacing, level = 40e6, -13.0
    path = written(tmp_path, spacing, level, UPPER_LARGER, rise=rise)
    found, settling, swing = transistor(load(path, spacing), spacing, level)
    for name, value in dbc(found).items():
        assert value == pytest.approx(expected(UPPER_LARGER)[name], abs=0.1), name
    assert abs(settling) < 0.01
    assert swing == pytest.approx(1.0, abs=0.01)


def test_a_run_at_another_level_fails(tmp_path):
    path = written(tmp_path, 10e6, -7.0, LOWER_LARGER)
    with pytest.raises(WaveformError, match="not -13 dBm"):
        transistor(load(path, 10e6), 10e6, -13.0)


def cubic(first, third):
    """The model fitted to the envelope gain of y = first*x - third*x^3, from -40 to -5 dBm."""
    pin = np.arange(-40.0, -4.0, 1.0)
    amplitude = amplitude_from_dbm(pin)
    output = first * amplitude - 0.75 * third * amplitude ** 3
    return Amplifier.fit(pin, dbm_from_amplitude(output), np.zeros_like(pin)).limited()


@pytest.mark.parametrize("spacing", [10e6, 40e6])
@pytest.mark.parametrize("level", [-23.0, -17.0])
def test_memoryless_cubic(spacing, level):
    first, third = 4.0, 17.0
    amplifier = cubic(first, third)
    found = dbc(products(*model_output(amplifier, level, spacing), spacing))
    tone = amplitude_from_dbm(level)
    exact = 0.75 * third * tone ** 3 / (first * tone - 2.25 * third * tone ** 3)
    small = 3 * third * tone ** 2 / (4 * first)
    assert exact == pytest.approx(small, rel=0.1)
    assert found["im3_lower"] == pytest.approx(found["im3_upper"], abs=0.01)
    assert found["im3_lower"] == pytest.approx(20 * np.log10(exact), abs=0.1)
    assert max(found["im5_lower"], found["im5_upper"]) < found["im3_lower"] - 40


def test_a_run_at_another_spacing_fails(tmp_path):
    path = written(tmp_path, 10e6, -13.0, LOWER_LARGER, driven=20e6)
    with pytest.raises(WaveformError, match="not -13 dBm"):
        transistor(load(path, 10e6), 10e6, -13.0)
