import numpy as np
import pytest

import whole
from waveform import WaveformError
from waveforms import FREQUENCY, printed, write

SUPPLY = 1.5
SETTLED_NORMAL = 8e-3
SETTLED_TEST = 15e-3
TAU = 0.2e-6
GAIN = 3.0


def run(folder, tau=TAU, gain=GAIN, end=10e-6):
    folder.mkdir(exist_ok=True)
    slow = np.arange(0, end, 1e-9)
    burst = np.arange(5e-6, 5.07e-6, 4e-12)
    time = np.union1d(slow, burst)
    vcc = np.clip((time - 0.1e-6) / 1e-6, 0, 1) * SUPPLY
    envelope = 0.2 * np.clip((time - 5e-6) / 1e-9, 0, 1) * np.clip((5.061e-6 - time) / 1e-9, 0, 1)
    source = envelope * np.sin(2 * np.pi * FREQUENCY * (time - 5e-6))
    rfout = gain * source / 2
    test = SUPPLY * np.clip((time - 6e-6) / 2e-9, 0, 1) * np.clip((8e-6 + 2e-9 - time) / 2e-9, 0, 1)
    powered = 0.1e-6 + 0.9e-6
    current = SETTLED_NORMAL * (1 + 0.5 * np.exp(-np.clip(time - powered, 0, None) / tau)) * (time > 0.1e-6)
    current += (SETTLED_TEST - SETTLED_NORMAL) * (1 - np.exp(-np.clip(time - 6e-6, 0, None) / tau)) * (time > 6e-6) * (time < 8e-6)
    current += (SETTLED_TEST - SETTLED_NORMAL) * np.exp(-np.clip(time - 8e-6, 0, None) / tau) * (time >= 8e-6)
    write(folder / "whole.txt", time, [vcc, envelope, source, rfout, test, current])
    return folder


def figures(capsys, folder):
    return printed(capsys, whole.main, folder)


def test_known_settling_and_gain(tmp_path, capsys):
    found = figures(capsys, run(tmp_path))
    assert found["startup_us"] == pytest.approx(1e6 * TAU * np.log(25), abs=0.005)
    assert found["gain_db"] == pytest.approx(20 * np.log10(GAIN), abs=0.05)
    assert found["iq_ma"] == pytest.approx(8.0, rel=1e-3)
    assert found["iq_test_ma"] == pytest.approx(15.0, rel=1e-3)
    recovery = 1e6 * TAU * np.log((SETTLED_TEST - SETTLED_NORMAL) / (0.02 * SETTLED_TEST))
    assert found["recovery_test_us"] == pytest.approx(recovery, abs=0.005)
    assert found["recovery_normal_us"] == pytest.approx(1e6 * TAU * np.log((SETTLED_TEST - SETTLED_NORMAL) / (0.02 * SETTLED_NORMAL)), abs=0.005)
    assert found["recovery_rf_us"] == 0


def test_slower_settling_reads_longer(tmp_path, capsys):
    fast = figures(capsys, run(tmp_path / "fast", tau=0.1e-6))
    slow = figures(capsys, run(tmp_path / "slow", tau=0.3e-6))
    assert slow["startup_us"] == pytest.approx(3 * fast["startup_us"], rel=0.02)


def test_unsettled_current_fails(tmp_path):
    with pytest.raises(WaveformError, match="not settled"):
        whole.main(run(tmp_path, tau=2e-6))


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        whole.main(tmp_path)


def test_garbled_file_fails(tmp_path):
    run(tmp_path)
    lines = (tmp_path / "whole.txt").read_text().split("\n")
    (tmp_path / "whole.txt").write_text("\n".join(lines[:50] + ["0.1 0.2 oops"] + lines[51:]))
    with pytest.raises(WaveformError):
        whole.main(tmp_path)
