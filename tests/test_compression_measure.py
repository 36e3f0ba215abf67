import numpy as np
import pytest

import compression
from waveform import WaveformError
from waveforms import FREQUENCY, printed, stepped_time, write

GAIN = 4.0
CUBIC = 9.17


def cubic_p1db(gain, cubic):
    """Output P1dB of v = gain x - cubic x^3 driven by a matched 50 ohm source."""
    amplitude = np.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * gain / cubic)
    return 10 * np.log10((gain * amplitude * 10 ** (-1 / 20)) ** 2 / 100 / 1e-3)


def sweep(folder, cubic=CUBIC, plain_cubic=2 * CUBIC, phase_per_volt2=0.0, square=0.0, icc_per_db=None):
    powers = np.concatenate([[-30.0, -20.0], np.arange(-10, 4.01, 0.5)])
    levels = np.sqrt(8 * 50 * 1e-3 * 10 ** (powers / 10))
    time, envelope = stepped_time(levels, 3e-9, step=4e-12)
    carrier = np.sin(2 * np.pi * FREQUENCY * time)
    port = envelope * carrier / 2
    shift = np.radians(phase_per_volt2) * (envelope / 2) ** 2
    lagged = envelope * np.sin(2 * np.pi * FREQUENCY * time - shift) / 2
    output = GAIN * lagged - cubic * lagged ** 3 + square * lagged ** 2
    plain = GAIN * port - plain_cubic * port ** 3
    supply = 8e-3 + 1e-3 * envelope if icc_per_db is None else 8e-3 + icc_per_db * available(envelope)
    write_columns(folder, time, envelope, carrier, output, plain, supply)
    return folder


def tone_sweep(folder, powers, dwell, second, third):
    """A compressing tone whose 2nd and 3rd harmonics sit fixed dB below it at every level, with their own phases."""
    levels = np.sqrt(8 * 50 * 1e-3 * 10 ** (np.asarray(powers) / 10))
    time, envelope = stepped_time(levels, dwell, step=4e-12)
    phase = 2 * np.pi * FREQUENCY * time
    carrier = np.sin(phase)
    amplitude = envelope / 2
    fundamental = GAIN * amplitude - 0.75 * CUBIC * amplitude ** 3
    output = fundamental * (np.sin(phase) + 10 ** (second / 20) * np.cos(2 * phase + 0.7)
                            + 10 ** (third / 20) * np.sin(3 * phase - 1.1))
    plain = GAIN * amplitude * carrier - CUBIC * (amplitude * carrier) ** 3
    write_columns(folder, time, envelope, carrier, output, plain, 8e-3 + 1e-3 * envelope)
    return folder


def available(envelope):
    """Available power in dBm of the open-circuit envelope, floored where the envelope is zero."""
    return 10 * np.log10(np.maximum(envelope, 1e-6) ** 2 / (8 * 50) / 1e-3)


def write_columns(folder, time, envelope, carrier, output, plain, supply):
    flat = np.ones_like(time)
    columns = [envelope, envelope * carrier, output, plain, 0.78 + 0.01 * envelope, 0.78 - 0.01 * envelope,
               1.5 + 0.6 * carrier, 0.5 * flat, 1.3 * flat, 0.9 * flat, 0.73 * flat,
               supply, 8e-3 * flat, 0.8e-3 * flat, 44e-6 * flat, 100e-6 * (1 + envelope)]
    write(folder / "compression.txt", time, columns)


def cubic_input_p1db(gain, cubic):
    """Available input power at P1dB of the same cubic."""
    amplitude = np.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * gain / cubic)
    return 10 * np.log10((2 * amplitude) ** 2 / (8 * 50) / 1e-3)


def figures(capsys, folder):
    return printed(capsys, compression.main, folder)


def test_p1db_of_a_known_cubic(tmp_path, capsys):
    found = figures(capsys, sweep(tmp_path))
    assert found["p1db_dbm"] == pytest.approx(cubic_p1db(GAIN, CUBIC), abs=0.1)
    assert found["p1db_plain_dbm"] == pytest.approx(cubic_p1db(GAIN, 2 * CUBIC), abs=0.1)
    assert found["p1db_gain_db"] == pytest.approx(10 * np.log10(2), abs=0.15)
    assert found["gain_ss_db"] == pytest.approx(20 * np.log10(GAIN), abs=0.05)


def test_levels_and_peaks(tmp_path, capsys):
    found = figures(capsys, sweep(tmp_path))
    assert found["vce_peak_v"] == pytest.approx(1.6, abs=0.01)
    assert found["vcb_peak_v"] == pytest.approx(0.8, abs=0.01)
    lowest, highest = np.sqrt(8 * 50 * 1e-3 * 10 ** np.array([-3.0, 0.4]))
    assert found["icc_low_drive_ma"] == pytest.approx(8 + lowest, rel=0.001)
    assert found["base_lift_mv"] > 0 > found["base_lift_plain_mv"]
    assert found["return_ratio_max"] == pytest.approx((1 + highest) / (1 + lowest), rel=0.001)


def test_am_pm_of_a_known_lag(tmp_path, capsys):
    found = figures(capsys, sweep(tmp_path, phase_per_volt2=20.0))
    amplitude = np.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * GAIN / CUBIC)
    lowest = np.sqrt(8 * 50 * 1e-3 * 1e-3) / 2
    assert found["ampm_deg"] == pytest.approx(20 * (amplitude ** 2 - lowest ** 2), abs=0.05)


def test_base_lift_at_six_dbm_output(tmp_path, capsys):
    found = figures(capsys, sweep(tmp_path))
    wanted = np.sqrt(2 * 50 * 1e-3 * 10 ** (6 / 10))
    lowest = np.sqrt(8 * 50 * 1e-3 * 1e-3)
    for cubic, sign, name in ((CUBIC, 1, "base_lift_mv"), (2 * CUBIC, -1, "base_lift_plain_mv")):
        port = min(root.real for root in np.roots([-0.75 * cubic, 0, GAIN, -wanted]) if abs(root.imag) < 1e-12 and root.real > 0)
        assert found[name] == pytest.approx(sign * 10 * (2 * port - lowest), abs=0.05)


def test_phase_spread_picks_the_worst_in_either_order():
    pin = np.array([-10.0, -8.0, -6.0, -4.0])
    assert compression.phase_spread(pin, [10.0, 12.0, 5.0, 40.0], -6) == pytest.approx(5.0)
    assert compression.phase_spread(pin, [10.0, 5.0, 12.0, 40.0], -6) == pytest.approx(5.0)
    assert compression.phase_spread(pin, [170.0, -175.0, 160.0, 0.0], -6) == pytest.approx(15.0)


def test_compression_point_interpolates():
    pin = np.array([-10.0, -5.0, 0.0, 5.0])
    pout = pin + np.array([15.0, 15.5, 14.5, 12.0])
    input_dbm, output_dbm = compression.compression_point(pin, pout)
    assert input_dbm == pytest.approx(0 + 5 * 0.5 / 2.5)
    assert output_dbm == pytest.approx(input_dbm + 14.0)


def test_expansion_alone_is_no_compression(tmp_path):
    with pytest.raises(WaveformError, match="never falls 1 dB"):
        compression.main(sweep(tmp_path, cubic=-CUBIC))


def test_harmonics_of_a_known_cubic(tmp_path, capsys):
    square = 3.0
    found = figures(capsys, sweep(tmp_path, square=square))
    powers = np.concatenate([[-30.0, -20.0], np.arange(-10, 4.01, 0.5)])
    nearest = powers[np.argmin(np.abs(powers - cubic_input_p1db(GAIN, CUBIC)))]
    amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (nearest / 10)) / 2
    fundamental = GAIN * amplitude - 0.75 * CUBIC * amplitude ** 3
    assert found["harmonic2_dbc"] == pytest.approx(20 * np.log10(square * amplitude ** 2 / 2 / fundamental), abs=0.05)
    assert found["harmonic3_dbc"] == pytest.approx(20 * np.log10(CUBIC * amplitude ** 3 / 4 / fundamental), abs=0.05)
    assert found["harmonic_pout_dbm"] == pytest.approx(10 * np.log10(fundamental ** 2 / 100 / 1e-3), abs=0.02)


@pytest.mark.parametrize("powers, dwell", [
    (np.concatenate([[-24.0, -12.0, -6.0], np.arange(-4, 4.01, 1.0)]), 7e-9),
    (np.arange(-20, 3.01, 2.5), 4e-9),
])
def test_tone_with_known_harmonics(tmp_path, capsys, powers, dwell):
    found = figures(capsys, tone_sweep(tmp_path, powers, dwell, second=-27.0, third=-41.0))
    assert found["harmonic2_dbc"] == pytest.approx(-27.0, abs=0.05)
    assert found["harmonic3_dbc"] == pytest.approx(-41.0, abs=0.05)
    assert found["p1db_input_dbm"] == pytest.approx(cubic_input_p1db(GAIN, CUBIC), abs=0.3)


def test_harmonic_amplitude_and_phase():
    time = np.arange(0, 4e-9, 2e-12)
    phase = 2 * np.pi * FREQUENCY * time
    signal = 0.3 * np.cos(phase + 0.4) + 0.02 * np.cos(2 * phase - 0.9) + 0.005 * np.cos(3 * phase + 2.0)
    start, stop = compression.window(3.9e-9, compression.CYCLES)
    assert compression.harmonic(time, signal, start, stop, 1) == pytest.approx(0.3 * np.exp(0.4j), abs=1e-4)
    assert compression.harmonic(time, signal, start, stop, 2) == pytest.approx(0.02 * np.exp(-0.9j), abs=1e-5)
    assert compression.harmonic(time, signal, start, stop, 3) == pytest.approx(0.005 * np.exp(2.0j), abs=1e-5)
    assert compression.harmonic(time, signal, start, stop, 1) == pytest.approx(compression.phasor(time, signal, start, stop))


def test_supply_current_at_backoff(tmp_path, capsys):
    found = figures(capsys, sweep(tmp_path, icc_per_db=0.1e-3))
    assert found["p1db_input_dbm"] == pytest.approx(cubic_input_p1db(GAIN, CUBIC), abs=0.1)
    assert found["icc_backoff_ma"] == pytest.approx(8 + 0.1 * (found["p1db_input_dbm"] - 3), abs=1e-4)


def test_backoff_interpolates_inside_the_sweep_only():
    pin = np.array([-10.0, -5.0, 0.0])
    assert compression.at_backoff(pin, [1.0, 2.0, 3.0], -4.0) == pytest.approx(1.6)
    with pytest.raises(WaveformError, match="outside"):
        compression.at_backoff(pin, [1.0, 2.0, 3.0], -8.0)


def test_nearest_level():
    pin = np.array([-4.0, -2.0, 0.0, 1.0])
    assert compression.nearest_level(pin, -1.2) == 1
    assert compression.nearest_level(pin, -0.8) == 2
    assert compression.nearest_level(pin, 7.0) == 3


def test_missing_file_fails(tmp_path):
    with pytest.raises(WaveformError):
        compression.main(tmp_path)


def test_garbled_file_fails(tmp_path):
    sweep(tmp_path)
    text = (tmp_path / "compression.txt").read_text().split("\n")
    text[100] = "1.0e-9 nan garbage"
    (tmp_path / "compression.txt").write_text("\n".join(text))
    with pytest.raises(WaveformError):
        compression.main(tmp_path)


def test_missing_column_fails(tmp_path):
    time = np.linspace(0, 1e-8, 100)
    write(tmp_path / "compression.txt", time, [time] * 15)
    with pytest.raises(WaveformError, match="columns"):
        compression.main(tmp_path)


def test_gain_expansion_up_to_p1db_only():
    pin = np.array([-24.0, -12.0, -6.0, 0.0, 2.0, 4.0])
    gain = np.array([15.0, 16.0, 17.5, 15.5, 13.0, 18.0])
    input_dbm, _ = compression.compression_point(pin, pin + gain)
    assert 0.0 < input_dbm < 2.0
    assert compression.gain_expansion(pin, pin + gain, input_dbm) == pytest.approx(2.5)


def test_a_gain_that_only_falls_has_no_expansion(tmp_path, capsys):
    found = figures(capsys, sweep(tmp_path))
    assert found["gain_expansion_db"] == pytest.approx(0.0, abs=0.01)


def test_largest_up_to_counts_the_interpolated_end():
    pin = np.array([-10.0, -5.0, 0.0, 5.0])
    assert compression.largest_up_to(pin, np.array([1.0, 2.0, 3.0, 9.0]), 2.5) == pytest.approx(6.0)
    assert compression.largest_up_to(pin, np.array([3.0, 2.0, 1.0, 0.0]), 2.5) == pytest.approx(3.0)
    assert compression.largest_up_to(pin, np.array([0.0, 3.0, 2.0, 1.0]), -2.5) == pytest.approx(3.0)


def test_largest_harmonics_of_a_known_tone(tmp_path, capsys):
    found = figures(capsys, tone_sweep(tmp_path, [-24.0, -16.0, -10.0, -6.0, -3.0, 0.0, 2.0, 4.0], 4e-9,
                                       second=-19.0, third=-33.0))
    assert found["harmonic2_max_dbc"] == pytest.approx(-19.0, abs=0.05)
    assert found["harmonic3_max_dbc"] == pytest.approx(-33.0, abs=0.05)
