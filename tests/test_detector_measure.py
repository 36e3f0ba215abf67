import numpy as np
import pytest

import detector
from waveform import WaveformError
from waveforms import FREQUENCY, printed, stepped_time, write

DWELL = 12e-9
LEVELS_DBM = -7 + 3 * np.arange(7)
OFFSETS = {-40: -0.010, 27: 0.002, 125: 0.020}


def write_waveforms(path, offset, bump_dbm=None, bump=0.0, levels_dbm=LEVELS_DBM, tau=0.0):
    """One run at one temperature: a stepped tone at the output and a VPD that rises 15 mV a dB."""
    amplitudes = np.sqrt(2 * 50 * 1e-3 * 10 ** (np.asarray(levels_dbm) / 10))
    time, envelope = stepped_time(amplitudes, DWELL, step=8e-12)
    rfout = envelope * np.sin(2 * np.pi * FREQUENCY * time + 0.3) + 0.01
    # vpd follows the envelope, whose level holds through the sample at the end of its dwell
    index = np.clip(((time - 1e-12) // DWELL).astype(int), 0, len(levels_dbm) - 1)
    target = 0.1 + 0.015 * (np.asarray(levels_dbm)[index] + 4) + offset
    if bump_dbm is not None:
        target = target + bump * (np.asarray(levels_dbm)[index] == bump_dbm)
    vpd = target.copy()
    if tau:
        # each level approaches its value from the one before
        previous = np.concatenate([[target[0] - 0.045], target[:-1]])
        start = np.concatenate([[0], np.nonzero(np.diff(index))[0] + 1])
        for first in start:
            span = index == index[first]
            vpd[span] = target[span] - (target[span] - previous[first]) * np.exp(-(time[span] - time[first]) / tau)
    vpd = vpd + 0.002 * np.sin(2 * np.pi * FREQUENCY * time)
    write(path, time, [envelope, rfout, vpd])


def write_sweep(folder, offsets=OFFSETS, bump_celsius=None, bump_dbm=None, bump=0.0, tau=0.0):
    for celsius, offset in offsets.items():
        extra = bump if celsius == bump_celsius else 0.0
        write_waveforms(folder / f"detector_{celsius}.txt", offset, bump_dbm, extra, tau=tau)
    return folder


def test_known_answer(tmp_path):
    figures = detector.measure(write_sweep(tmp_path, bump_celsius=-40, bump_dbm=2, bump=-0.020))
    assert figures["vpd_drift_mv"] == pytest.approx(50.0, abs=0.5)
    assert figures["vpd_min_v"] == pytest.approx(0.102, abs=0.001)
    assert figures["vpd_max_v"] == pytest.approx(0.252, abs=0.001)
    assert figures["vpd_slope_mv_per_db"] == pytest.approx(15.0, abs=0.2)
    assert figures["vpd_settle_mv"] < 0.05


def test_settling_of_a_known_time_constant(tmp_path):
    tau = 3e-9
    figures = detector.measure(write_sweep(tmp_path, tau=tau))
    # the largest step is 45 mV; its mean over two cycles moves this much between 4 ns before the end and the end
    cycle = 1 / FREQUENCY
    def settled_mean(end):
        t = np.linspace(end - 2 * cycle, end, 2000)
        return np.mean(0.045 * np.exp(-t / tau))
    expected = 1e3 * (settled_mean(DWELL - 4e-9) - settled_mean(DWELL))
    assert figures["vpd_settle_mv"] == pytest.approx(expected, rel=0.05)
    assert figures["vpd_settle_mv"] > 0.5


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_spread_either_order(tmp_path, sign):
    offsets = {celsius: sign * offset for celsius, offset in OFFSETS.items()}
    write_sweep(tmp_path, offsets, bump_celsius=27, bump_dbm=2, bump=sign * 0.045)
    assert detector.measure(tmp_path)["vpd_drift_mv"] == pytest.approx(57.0, abs=0.5)


def test_prints_figures(tmp_path, capsys):
    found = printed(capsys, detector.main, write_sweep(tmp_path))
    assert list(found) == ["vpd_drift_mv", "vpd_settle_mv", "vpd_min_v", "vpd_max_v", "vpd_slope_mv_per_db"]
    assert found["vpd_drift_mv"] == pytest.approx(30.0, abs=0.5)


def test_missing_file_fails(tmp_path):
    write_sweep(tmp_path)
    (tmp_path / "detector_125.txt").unlink()
    with pytest.raises(WaveformError):
        detector.measure(tmp_path)


@pytest.mark.parametrize("text", ["", "1.0e-9 0.1 0.2\n2.0e-9 0.1 0.2\n", "1.0e-9 0.1 1.0e-9 0.2 1.0e-9 abc\n"])
def test_garbled_file_fails(tmp_path, text):
    write_sweep(tmp_path)
    (tmp_path / "detector_27.txt").write_text(text)
    with pytest.raises(WaveformError):
        detector.measure(tmp_path)


def test_truncated_waveform_fails(tmp_path):
    write_sweep(tmp_path)
    path = tmp_path / "detector_27.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(WaveformError):
        detector.measure(tmp_path)


def test_level_outside_sweep_fails(tmp_path):
    write_sweep(tmp_path)
    write_waveforms(tmp_path / "detector_125.txt", 0.0, levels_dbm=LEVELS_DBM - 5)
    with pytest.raises(WaveformError, match="outside"):
        detector.measure(tmp_path)


def test_run_stopped_inside_its_last_level_fails(tmp_path):
    write_sweep(tmp_path)
    path = tmp_path / "detector_27.txt"
    data = np.loadtxt(path)
    # the last level is still longer than the reading window, but a quarter shorter than the others
    np.savetxt(path, data[data[:, 0] < (len(LEVELS_DBM) - 1 / 4) * DWELL])
    with pytest.raises(WaveformError, match="stopped inside"):
        detector.measure(tmp_path)
