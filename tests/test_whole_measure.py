import numpy as np
import pytest

import whole
from waveform import WaveformError
from waveforms import FREQUENCY, printed, write

SUPPLY = 1.5
NORMAL = 8e-3
TEST = 15e-3
TAU = 0.2e-6
GAIN = 3.0


def power_run(folder, tau=TAU, end=8e-6):
    time = np.arange(0, end, 1e-9)
    vcc = np.clip((time - 0.1e-6) / 1e-6, 0, 1) * SUPPLY
    test = SUPPLY * np.clip((time - 4e-6) / 2e-9, 0, 1) * np.clip((6e-6 + 2e-9 - time) / 2e-9, 0, 1)
    powered = 1.0e-6
    current = NORMAL * (1 + 0.5 * np.exp(-np.clip(time - powered, 0, None) / tau)) * (time > 0.1e-6)
    current += (TEST - NORMAL) * (1 - np.exp(-np.clip(time - 4e-6, 0, None) / tau)) * (time > 4e-6) * (time < 6e-6)
    current += (TEST - NORMAL) * np.exp(-np.clip(time - 6e-6, 0, None) / tau) * (time >= 6e-6)
    write(folder / "whole_power.txt", time, [vcc, test, current])


def rf_run(folder, gain=GAIN, start_current=NORMAL, tau=10e-9):
    time = np.arange(0, 200e-9, 2e-12)
    envelope = 0.2 * np.clip((time - 5e-9) / 1e-9, 0, 1) * np.clip((46e-9 - time) / 1e-9, 0, 1)
    source = envelope * np.sin(2 * np.pi * FREQUENCY * (time - 5e-9))
    current = start_current + 4e-3 * (envelope > 0) + 4e-3 * np.exp(-np.clip(time - 45.5e-9, 0, None) / tau) * (time > 45.5e-9)
    write(folder / "whole_rf.txt", time, [envelope, source, gain * source / 2, current])


def run(folder, **changes):
    folder.mkdir(exist_ok=True)
    power_run(folder, **{key: value for key, value in changes.items() if key in ("tau", "end")})
    rf_run(folder, **{key: value for key, value in changes.items() if key in ("gain", "start_current")})
    return folder


def figures(capsys, folder):
    return printed(capsys, whole.main, folder)


def test_known_settling_and_gain(tmp_path, capsys):
    found = figures(capsys, run(tmp_path))
    assert found["startup_us"] == pytest.approx(1e6 * TAU * np.log(25), abs=0.005)
    assert found["gain_db"] == pytest.approx(20 * np.log10(GAIN), abs=0.05)
    assert found["iq_ma"] == pytest.approx(8.0, rel=1e-3)
    assert found["iq_test_ma"] == pytest.approx(15.0, rel=1e-3)
    assert found["recovery_test_us"] == pytest.approx(1e6 * TAU * np.log((TEST - NORMAL) / (0.02 * TEST)), abs=0.005)
    assert found["recovery_normal_us"] == pytest.approx(1e6 * TAU * np.log((TEST - NORMAL) / (0.02 * NORMAL)), abs=0.005)
    assert found["recovery_rf_us"] == pytest.approx(1e-2 * np.log(4 / (0.02 * 8)) + 0.0005, abs=0.002)


def test_slower_settling_reads_longer(tmp_path, capsys):
    fast = figures(capsys, run(tmp_path / "fast", tau=0.1e-6))
    slow = figures(capsys, run(tmp_path / "slow", tau=0.3e-6))
    assert slow["startup_us"] == pytest.approx(3 * fast["startup_us"], rel=0.02)


def test_burst_from_another_state_fails(tmp_path):
    with pytest.raises(WaveformError, match="starts from"):
        whole.main(run(tmp_path, start_current=1.02 * NORMAL))


def test_unsettled_current_fails(tmp_path):
    with pytest.raises(WaveformError, match="not settled"):
        whole.main(run(tmp_path, tau=2e-6))


def test_missing_file_fails(tmp_path):
    power_run(tmp_path)
    with pytest.raises(WaveformError):
        whole.main(tmp_path)


def test_garbled_file_fails(tmp_path):
    run(tmp_path)
    lines = (tmp_path / "whole_rf.txt").read_text().split("\n")
    (tmp_path / "whole_rf.txt").write_text("\n".join(lines[:50] + ["0.1 0.2 oops"] + lines[51:]))
    with pytest.raises(WaveformError):
        whole.main(tmp_path)
