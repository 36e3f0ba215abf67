import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "measure" / "detector.py"
spec = importlib.util.spec_from_file_location("detector_measure", SCRIPT)
detector = importlib.util.module_from_spec(spec)
spec.loader.exec_module(detector)

# one level every 3 dB at the output, as in the testbench
LEVELS_DBM = -7 + 3 * np.arange(len(detector.LEVEL_ENDS))


def write_waveforms(path, offset, bump_dbm=None, bump=0.0, levels_dbm=LEVELS_DBM):
    """Only the last 12 cycles of each level are written, which covers the measurement window."""
    frequency = detector.FREQUENCY
    rows = []
    for end, level in zip(detector.LEVEL_ENDS, levels_dbm):
        time = end - np.arange(12 * 64, -1, -1) / (64 * frequency)
        amplitude = np.sqrt(2 * detector.LOAD_OHM * 1e-3 * 10 ** (level / 10))
        phase = 2 * np.pi * frequency * time
        rfout = amplitude * np.sin(phase + 0.3) + 0.2 * amplitude * np.sin(2 * phase) + 0.01
        vpd = 0.1 + 0.015 * (level + 4) + offset + 0.002 * np.sin(phase)
        if level == bump_dbm:
            vpd += bump
        rows.append(np.column_stack([time, rfout, vpd]))
    with open(path, "w") as file:
        file.write(" time            v(rfout)        v(vpd)         \n")
        np.savetxt(file, np.vstack(rows), fmt="%.10e")


def write_sweep(folder, offsets, bump_celsius=None, bump_dbm=None, bump=0.0):
    for celsius, offset in offsets.items():
        extra = bump if celsius == bump_celsius else 0.0
        write_waveforms(folder / f"detector_{celsius}.txt", offset, bump_dbm, extra)


OFFSETS = {-40: -0.010, 0: 0.0, 27: 0.002, 85: 0.012, 125: 0.020}


def test_known_answer(tmp_path):
    write_sweep(tmp_path, OFFSETS, bump_celsius=-40, bump_dbm=2, bump=-0.020)
    figures = detector.measure(tmp_path)
    assert figures["vpd_drift_mv"] == pytest.approx(50.0, abs=0.5)
    assert figures["vpd_min_v"] == pytest.approx(0.102, abs=0.001)
    assert figures["vpd_max_v"] == pytest.approx(0.252, abs=0.001)
    assert figures["vpd_slope_mv_per_db"] == pytest.approx(15.0, abs=0.2)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_spread_either_order(tmp_path, sign):
    offsets = {celsius: sign * offset for celsius, offset in OFFSETS.items()}
    write_sweep(tmp_path, offsets, bump_celsius=0, bump_dbm=2, bump=sign * 0.045)
    assert detector.measure(tmp_path)["vpd_drift_mv"] == pytest.approx(55.0, abs=0.5)


def test_prints_figures(tmp_path, capsys):
    write_sweep(tmp_path, OFFSETS)
    assert detector.main(["detector.py", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "vpd_drift_mv", "vpd_min_v", "vpd_max_v", "vpd_slope_mv_per_db"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(30.0, abs=0.5)


def fails(folder, capsys):
    code = detector.main(["detector.py", str(folder)])
    return code != 0 and "detector:" in capsys.readouterr().err


def test_missing_file_fails(tmp_path, capsys):
    write_sweep(tmp_path, OFFSETS)
    (tmp_path / "detector_85.txt").unlink()
    assert fails(tmp_path, capsys)


@pytest.mark.parametrize("text", [
    "",
    " time            v(rfout)        v(vpd)         \n",
    " time            v(rfout)        v(vpd)         \n 1.0e-9 0.1 0.2\n 2.0e-9 0.1\n",
    " time            v(rfout)        v(vpd)         \n 1.0e-9 0.1 0.2\n 2.0e-9 abc 0.2\n",
    " time            v(rfout)        v(vpd)         \n 1.0e-9 0.1 nan\n 2.0e-9 0.1 0.2\n",
    "1.0e-9 0.1 0.2\n2.0e-9 0.1 0.2\n",
])
def test_garbled_file_fails(tmp_path, capsys, text):
    write_sweep(tmp_path, OFFSETS)
    (tmp_path / "detector_0.txt").write_text(text)
    assert fails(tmp_path, capsys)


def test_short_waveform_fails(tmp_path, capsys):
    write_sweep(tmp_path, OFFSETS)
    path = tmp_path / "detector_27.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    assert fails(tmp_path, capsys)


def test_level_outside_sweep_fails(tmp_path, capsys):
    write_sweep(tmp_path, OFFSETS)
    write_waveforms(tmp_path / "detector_125.txt", 0.0, levels_dbm=LEVELS_DBM - 5)
    assert fails(tmp_path, capsys)
