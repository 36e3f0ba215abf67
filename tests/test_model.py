import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import ofdm
from model.amplifier import Amplifier, amplitude_from_dbm, dbm_from_amplitude
from model.corners import worst
from model.limiter import Clipper, Rapp, Shaped, clipped_gaussian
from model.drift import (detector_error_db, drift_pct, fit_detector, fit_drift, fitted_drift_pct, read_points,
                         worst_signed)
from model.noise import (NoiseFileError, density_at, noise_share_pct, output_noise_dbm_per_hz, read_noise,
                         read_noise_parts)

CASES = Path(__file__).resolve().parent / "cases"
GAIN = 4.0
CUBIC = 5.8
LEVELS = np.array([-30.0, -20, -12, -6, -3, -1, 1, 3])


def cubic_sweep(levels=LEVELS, gain=GAIN, cubic=CUBIC, slip=1.0):
    """Single-tone sweep of y = gain x - cubic x^3, whose fundamental is gain A - 3/4 cubic A^3."""
    amplitude = slip * amplitude_from_dbm(levels)
    fundamental = gain * amplitude - 0.75 * cubic * amplitude ** 3
    return levels, dbm_from_amplitude(fundamental), np.full(len(levels), -150.0)


def cubic_p1db(gain=GAIN, cubic=CUBIC):
    """Analytic (input dBm, output dBm) at 1 dB compression."""
    amplitude = np.sqrt((1 - 10 ** (-1 / 20)) * 4 * gain / (3 * cubic))
    pin = dbm_from_amplitude(amplitude)
    return pin, pin + 20 * np.log10(gain) - 1


def class_ab(pin_dbm):
    """Gain (dB) and phase (deg) of a stage whose gain rises about 2 dB before a Rapp compression."""
    amplitude = amplitude_from_dbm(pin_dbm)
    rise = 3.2 / (1 + np.exp(-(np.asarray(pin_dbm) + 14) / 4.34))
    linear = 10 ** ((14.9 + rise) / 20) * amplitude
    saturation = amplitude_from_dbm(14.5)
    output = linear / (1 + (linear / saturation) ** 3) ** (1 / 3)
    phase = -150 + 12 * (output / saturation) ** 2 - 2 * rise
    return 20 * np.log10(output / amplitude), phase


def class_ab_amplifier(levels=LEVELS):
    gain, phase = class_ab(levels)
    return Amplifier.fit(levels, levels + gain, phase)


def window_power():
    """Mean power of the stream over the symbols' FFT windows, where EVM is taken."""
    samples, _ = ofdm.stream()
    size = ofdm.FFT_SIZE * ofdm.OVERSAMPLING
    prefix = ofdm.CYCLIC_PREFIX * ofdm.OVERSAMPLING
    starts = prefix + (prefix + size) * np.arange(ofdm.SYMBOLS)
    return np.mean(np.abs(samples[starts[:, None] + np.arange(size)]) ** 2)


# amplifier

def test_p1db_of_a_known_cubic():
    pin, pout = Amplifier.fit(*cubic_sweep()).p1db()
    expected_pin, expected_pout = cubic_p1db()
    assert pin == pytest.approx(expected_pin, abs=0.05)
    assert pout == pytest.approx(expected_pout, abs=0.05)


def test_amplitude_slip_moves_p1db():
    amplifier = Amplifier.fit(*cubic_sweep(slip=2.0))
    pin, _ = amplifier.p1db()
    expected_pin, _ = cubic_p1db()
    assert pin - expected_pin == pytest.approx(-20 * np.log10(2), abs=0.05)
    assert amplifier.small_signal_gain_db() - 20 * np.log10(GAIN) == pytest.approx(20 * np.log10(2), abs=0.05)


def test_sign_slip_never_compresses():
    with pytest.raises(ValueError, match="never falls 1 dB"):
        Amplifier.fit(*cubic_sweep(cubic=-CUBIC)).p1db()


def test_gain_between_levels():
    amplifier = class_ab_amplifier()
    between = (LEVELS[:-1] + LEVELS[1:]) / 2
    gain, phase = class_ab(between)
    assert np.max(np.abs(amplifier.gain_db(between) - gain)) < 0.1
    assert np.max(np.abs(amplifier.phase_deg(between) - phase)) < 0.3


def test_small_signal_holds_below_the_lowest_level():
    amplifier = class_ab_amplifier()
    gain, phase = class_ab(LEVELS[:1])
    assert amplifier.gain_db(-60) == pytest.approx(gain[0], abs=1e-9)
    assert amplifier.phase_deg(-60) == pytest.approx(phase[0], abs=1e-9)
    assert amplifier(np.array([0j]))[0] == 0


def test_am_pm_against_the_curve():
    amplifier = class_ab_amplifier()
    pin, _ = amplifier.p1db()
    grid = np.linspace(LEVELS[0], pin, 2001)
    _, phase = class_ab(grid)
    _, start = class_ab(LEVELS[:1])
    assert amplifier.am_pm_deg(pin) == pytest.approx(np.max(np.abs(phase - start[0])), abs=0.3)


def test_phase_unwraps_across_180_degrees():
    levels = np.linspace(-20, 0, 6)
    phase = 175 + 2 * np.arange(6)
    amplifier = Amplifier.fit(levels, levels + 10, (phase + 180) % 360 - 180)
    assert amplifier.am_pm_deg(0) == pytest.approx(10, abs=1e-6)


def test_envelope_matches_single_tone_gain():
    amplifier = class_ab_amplifier()
    pin = np.array([-25.0, -9.0, 0.0, 2.5])
    source = amplitude_from_dbm(pin) * np.exp(0.3j)
    gain = 10 ** (amplifier.gain_db(pin) / 20) * np.exp(1j * np.radians(amplifier.phase_deg(pin)))
    assert np.allclose(amplifier(source), gain * source)


@pytest.mark.parametrize("query", [
    lambda amplifier: amplifier.gain_db(3.5),
    lambda amplifier: amplifier.phase_deg(np.array([0.0, 4.0])),
    lambda amplifier: amplifier.am_pm_deg(5.0),
    lambda amplifier: amplifier(amplitude_from_dbm(np.array([0.0, 3.01]))),
])
def test_out_of_range_queries_raise(query):
    with pytest.raises(ValueError, match="above the fitted range"):
        query(class_ab_amplifier())


def test_limited_holds_the_top_level():
    amplifier = class_ab_amplifier().limited()
    top = amplitude_from_dbm(LEVELS[-1])
    output = amplifier(np.array([top, 3 * top, 10j * top]))
    assert np.allclose(np.abs(output), np.abs(output[0]))
    assert np.angle(output[2] / output[1]) == pytest.approx(np.pi / 2)
    with pytest.raises(ValueError):
        amplifier.gain_db(LEVELS[-1] + 1)


@pytest.mark.parametrize("sweep", [
    (LEVELS[:4], LEVELS[:4] + 10, np.zeros(4)),
    (LEVELS, LEVELS[:-1] + 10, np.zeros(8)),
    (np.r_[LEVELS[:-1], LEVELS[-2]], LEVELS + 10, np.zeros(8)),
    (LEVELS, np.r_[LEVELS[:-1] + 10, np.nan], np.zeros(8)),
])
def test_bad_sweeps_raise(sweep):
    with pytest.raises(ValueError):
        Amplifier.fit(*sweep)


# ofdm

def test_stream_parameters():
    samples, symbols = ofdm.stream()
    assert symbols.shape == (ofdm.SYMBOLS, 52)
    assert 0 not in ofdm.SUBCARRIERS
    assert np.mean(np.abs(samples) ** 2) == pytest.approx(1.0)
    assert 8 < ofdm.crest_factor_db() < 12


def test_ideal_amplifier_has_no_evm():
    assert ofdm.evm_pct(lambda x: 3 * np.exp(0.7j) * x, 0.0) < 0.01


def test_evm_of_a_cubic_against_closed_form():
    gain, cubic, average_dbm = 4.0, 0.2, 0.0
    power = 2 * 50 * 1e-3 * 10 ** (average_dbm / 10) * window_power()

    # only the third-order products that land on a used subcarrier count
    used = set(ofdm.SUBCARRIERS.tolist())
    landing = sum(1 for first in used for second in used for third in used if first + second - third in used)
    share = landing / len(used) ** 3
    expected = 100 * np.sqrt(share * 2 * cubic ** 2 * power ** 2 / (gain - 2 * cubic * power) ** 2)

    found = ofdm.evm_pct(lambda x: gain * x - cubic * x * np.abs(x) ** 2, average_dbm)
    assert found == pytest.approx(expected, rel=0.05)


def test_evm_of_added_noise():
    gain, average_dbm, noise_dbm_per_hz = 5.0, -10.0, -120.0
    signal_mw = gain ** 2 * 10 ** (average_dbm / 10) * window_power()
    noise_mw = 10 ** (noise_dbm_per_hz / 10) * 52 * ofdm.BASE_RATE_HZ / ofdm.FFT_SIZE
    expected = 100 * np.sqrt(noise_mw / signal_mw)
    found = ofdm.evm_pct(lambda x: gain * x, average_dbm, output_noise_dbm_per_hz=noise_dbm_per_hz)
    assert found == pytest.approx(expected, rel=0.03)


def test_acpr_of_ideal_and_compressing_amplifiers():
    amplifier = Amplifier.fit(*cubic_sweep()).limited()
    pin, _ = amplifier.p1db()
    assert ofdm.acpr_db(lambda x: GAIN * x, pin) < -45
    assert ofdm.acpr_db(amplifier, pin - 3) > -35


def test_backoff_input():
    amplifier = Amplifier.fit(*cubic_sweep()).limited()
    _, pout = amplifier.p1db()
    average = ofdm.backoff_input_dbm(amplifier, 3)
    assert ofdm.average_output_dbm(amplifier, average) == pytest.approx(pout - 3, abs=0.01)


def test_stream_peaks_beyond_the_sweep_raise():
    amplifier = Amplifier.fit(*cubic_sweep())
    with pytest.raises(ValueError, match="above the fitted range"):
        ofdm.evm_pct(amplifier, LEVELS[-1] - 3)


def test_backoff_for_evm():
    limiter = Rapp(2)
    backoff = ofdm.backoff_for_evm_db(limiter, 4)
    assert ofdm.evm_pct(limiter, ofdm.backoff_input_dbm(limiter, backoff)) == pytest.approx(4, abs=0.01)
    assert backoff > 3


def test_backoff_for_evm_refuses_an_unreached_target():
    with pytest.raises(ValueError, match="already at most"):
        ofdm.backoff_for_evm_db(Rapp(2), 50)
    with pytest.raises(ValueError, match="still above"):
        ofdm.backoff_for_evm_db(Rapp(2), 1e-6, high_db=3)


# the EVM floor of ideal limiters

@pytest.mark.parametrize("smoothness", [1, 2, 3, 5, 10])
def test_rapp_p1db_is_one_db_down(smoothness):
    limiter = Rapp(smoothness)
    pin, pout = limiter.p1db()
    assert dbm_from_amplitude(abs(limiter(amplitude_from_dbm(pin)))) == pytest.approx(pout, abs=1e-9)
    small = amplitude_from_dbm(pin - 40)
    assert abs(limiter(small)) == pytest.approx(small, rel=1e-4)
    assert limiter(1j * small) == pytest.approx(1j * small, rel=1e-4)


def test_clipper_p1db_is_one_db_down():
    clipper = Clipper(10.0)
    pin, pout = clipper.p1db()
    assert pout == pytest.approx(10.0)
    assert dbm_from_amplitude(abs(clipper(amplitude_from_dbm(pin)))) - pin == pytest.approx(-1)


def test_bussgang_limits():
    # far above the envelope nothing is clipped; far below, the hard limiter's distortion is 4/pi - 1 of the signal
    assert clipped_gaussian(6.0) == pytest.approx((1.0, 0.0), abs=1e-9)
    alpha, distortion = clipped_gaussian(1e-3)
    assert alpha == pytest.approx(np.sqrt(np.pi) / 2 * 1e-3, rel=1e-3)
    assert distortion == pytest.approx(4 / np.pi - 1, rel=1e-3)


def test_clipper_on_the_stream_against_bussgang():
    clipper = Clipper()
    average = ofdm.backoff_input_dbm(clipper, 3)
    total, gain = ofdm.distortion_pct(clipper, average)
    ratio = amplitude_from_dbm(20.0) / amplitude_from_dbm(average)
    alpha, distortion = clipped_gaussian(ratio)
    assert gain == pytest.approx(alpha, abs=0.005)
    assert total == pytest.approx(100 * np.sqrt(distortion), abs=0.5)


def test_limiter_floor_lies_above_the_evm_row():
    evm = [ofdm.evm_pct(Rapp(p), ofdm.backoff_input_dbm(Rapp(p), 3)) for p in (1, 2, 3, 5, 10)]
    assert min(evm) > 4
    assert evm == sorted(evm)


def test_shaped_curve_p1db_and_plateau():
    curve = Shaped(0.9, -10, 2)
    pin, pout = curve.p1db()
    small = curve.gain_db(-60)
    assert small == pytest.approx(0, abs=1e-6)
    assert curve.gain_db(pin) == pytest.approx(small - 1, abs=1e-6)
    assert pout == pytest.approx(pin - 1, abs=1e-6)
    # on the plateau the step is done and the limiter has not yet compressed
    assert curve.gain_db(5) == pytest.approx(-0.9, abs=0.01)
    assert pin > 10
    with pytest.raises(ValueError):
        Shaped(1.2, -10, 2)


def test_a_plateau_can_meet_the_evm_row_where_rapp_cannot():
    curve = Shaped(0.9, -20, 2, width_db=1.5)
    knee = curve.p1db()[0] - 28
    curve = Shaped(0.9, knee, 2, width_db=1.5)
    assert ofdm.evm_pct(curve, ofdm.backoff_input_dbm(curve, 3)) < 4
    flat = Shaped(0.0, knee, 2, width_db=1.5)
    assert ofdm.evm_pct(flat, ofdm.backoff_input_dbm(flat, 3)) == pytest.approx(
        ofdm.evm_pct(Rapp(2), ofdm.backoff_input_dbm(Rapp(2), 3)), abs=1e-6)


# corners and drift

CORNERS = [("tt", -3.0), ("slow", 5.0), ("fast", -7.0), ("ff_hot", 2.0)]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("sense, expected", [("max", ("slow", 5.0)), ("min", ("fast", -7.0))])
def test_worst_ignores_order(order, sense, expected):
    assert worst(dict(CORNERS[::order]), sense) == expected


@pytest.mark.parametrize("order", [1, -1])
def test_worst_tie_ignores_order(order):
    assert worst(dict([("b", 2.0), ("a", 2.0), ("c", -1.0)][::order]), "max") == ("a", 2.0)


def test_worst_refuses_a_missing_value():
    with pytest.raises(ValueError, match="slow"):
        worst({"tt": 1.0, "slow": float("nan")}, "max")


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("values, expected", [
    ([0.9, 1.0, 1.05], -10.0),
    ([1.02, 1.0, 1.08], 8.0),
    ([-2.2, -2.0, -1.9], -10.0),
    ([0.95, 1.0, 1.05], 5.0),
])
def test_drift_ignores_order(order, values, expected):
    temps = [-40, 27, 125]
    assert drift_pct(temps[::order], values[::order]) == pytest.approx(expected)


def test_drift_needs_the_reference_temperature():
    with pytest.raises(ValueError, match="27 C"):
        drift_pct([-40, 125], [1.0, 1.1])


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("values, expected", [
    ([0.5, -2.0, 1.5], -2.0),
    ([3.0, -3.0, 1.0], 3.0),
    ([-0.25], -0.25),
])
def test_worst_signed_ignores_order(order, values, expected):
    assert worst_signed(values[::order]) == expected


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf")]])
def test_worst_signed_refuses_garbage(values):
    with pytest.raises(ValueError):
        worst_signed(values)


def test_quadratic_drift_fit():
    temps = np.array([-40.0, 0, 27, 85, 125])
    coefficients, curve = fit_drift(temps, 2e-5 * temps ** 2 - 3e-3 * temps + 9.0)
    assert np.allclose(coefficients, [2e-5, -3e-3, 9.0])
    assert curve(60) == pytest.approx(2e-5 * 3600 - 0.18 + 9.0)


@pytest.mark.parametrize("order", [1, -1])
def test_fitted_drift_of_a_known_quadratic(order):
    temps = np.array([-40.0, 27, 125])
    values = 100 + 0.01 * (temps - 27) * (temps - 125)
    assert fitted_drift_pct(temps[::order], values[::order]) == pytest.approx(110.55)
    # between 27 and 125 C the worst lies at the vertex, 76 C
    assert fitted_drift_pct(temps[::order], values[::order], low_c=27) == pytest.approx(-24.01)


def test_fitted_drift_of_a_straight_line():
    temps = np.array([-40.0, 27, 125])
    assert fitted_drift_pct(temps, 9 * (1 + 2e-4 * (temps - 27))) == pytest.approx(1.96)


@pytest.mark.parametrize("temps, values, keywords", [
    ([-40, 125], [1.0, 1.1], {}),
    ([-40, 27, 125], [1.0, float("nan"), 1.1], {}),
    ([-40, 27, 125], [1.0, 1.0, 1.1], {"low_c": 30}),
    ([-40, 27, 125], [-1.0, 0.0, 1.0], {}),
])
def test_fitted_drift_refuses_garbage(temps, values, keywords):
    with pytest.raises(ValueError):
        fitted_drift_pct(temps, values, **keywords)


def test_points_file_reads():
    temps, values = read_points(CASES / "model_quiescent_good.txt")
    assert list(temps) == [-40, 27, 125]
    assert values[1] == pytest.approx(9.03937)


@pytest.mark.parametrize("name, message", [
    ("model_quiescent_missing.txt", "no such file"),
    ("model_quiescent_empty.txt", "empty"),
    ("model_quiescent_columns.txt", "1 fields"),
    ("model_quiescent_garbled.txt", "not two numbers"),
    ("model_quiescent_cut.txt", "truncated"),
    ("model_quiescent_repeat.txt", "twice"),
])
def test_bad_points_files_raise(name, message):
    with pytest.raises(ValueError, match=message) as error:
        read_points(CASES / name)
    assert name in str(error.value)


def test_detector_line_and_error():
    pout = np.arange(-4.0, 6.1, 1.0)
    wiggle = 0.5e-3 * np.cos(np.pi * np.arange(len(pout)))
    line = fit_detector(pout, 0.0606 + 6.4e-3 * pout + wiggle)
    assert line.slope_mv_per_db == pytest.approx(6.4, abs=0.05)
    assert line.intercept_v == pytest.approx(0.0606, abs=0.5e-3)
    assert line.worst_residual_mv == pytest.approx(0.5, abs=0.1)

    hot = line.vpd_v(pout) + 3.2e-3
    assert np.allclose(detector_error_db(line, pout, hot), 0.5)
    with pytest.raises(ValueError, match="outside"):
        detector_error_db(line, [8.0], [0.12])


# noise

def test_noise_file_reads():
    frequency, density = read_noise(CASES / "noise_good.txt")
    assert len(frequency) == 4
    assert density_at(frequency, density, 2.45e9) == pytest.approx(4.05e-9)
    with pytest.raises(ValueError):
        density_at(frequency, density, 5e9)


def test_noise_power_density():
    assert output_noise_dbm_per_hz(1e-9) == pytest.approx(10 * np.log10(1e-18 / 50 / 1e-3))
    assert output_noise_dbm_per_hz(1e-9) == pytest.approx(-166.99, abs=0.01)


@pytest.mark.parametrize("name, message", [
    ("noise_missing.txt", "no such file"),
    ("noise_empty.txt", "empty"),
    ("noise_odd_columns.txt", "3 columns"),
    ("noise_half_line.txt", "1 columns"),
    ("noise_cut_number.txt", "truncated"),
    ("noise_garbled.txt", "not two numbers"),
])
def test_bad_noise_files_raise(name, message):
    with pytest.raises(NoiseFileError, match=message) as error:
        read_noise(CASES / name)
    assert name in str(error.value)


def test_noise_parts_read():
    frequency, parts = read_noise_parts(CASES / "noise_parts_good.txt")
    assert list(frequency) == [2.44e9, 2.45e9, 2.46e9]
    assert "onoise_n.xdut.xshell.xdetector.xrl.nr1_body thermal noise" in parts
    assert parts["onoise_rload"][1] == pytest.approx(4e-9)
    assert parts["onoise_n.xm1.nsg13_hv_pmos_flicker"][1] == pytest.approx(5e-12)


def test_noise_share():
    frequency, parts = read_noise_parts(CASES / "noise_parts_good.txt")
    resistor = ["onoise_n.xdut.xshell.xdetector.xrl.nr1"]
    assert noise_share_pct(frequency, parts, resistor, "onoise_spectrum", 2.45e9) == pytest.approx(36.0)
    assert noise_share_pct(frequency, parts, resistor + ["onoise_rload"], "onoise_spectrum",
                           2.45e9) == pytest.approx(100.0)
    with pytest.raises(ValueError, match="onoise_r1"):
        noise_share_pct(frequency, parts, ["onoise_r1"], "onoise_spectrum", 2.45e9)
    with pytest.raises(ValueError, match="no part"):
        noise_share_pct(frequency, parts, [], "onoise_spectrum", 2.45e9)
    with pytest.raises(ValueError, match="outside"):
        noise_share_pct(frequency, parts, resistor, "onoise_spectrum", 2.5e9)


@pytest.mark.parametrize("name, message", [
    ("noise_parts_missing.txt", "no such file"),
    ("noise_empty.txt", "no variable list"),
    ("noise_good.txt", "no variable list"),
    ("noise_parts_cut.txt", "truncated"),
    ("noise_parts_complex.txt", "complex"),
    ("noise_parts_garbled.txt", "not a number"),
    ("noise_parts_names.txt", "garbled"),
])
def test_bad_noise_parts_raise(name, message):
    with pytest.raises(NoiseFileError, match=message) as error:
        read_noise_parts(CASES / name)
    assert name in str(error.value)
