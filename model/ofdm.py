from functools import lru_cache

import numpy as np
from scipy.optimize import brentq
from scipy.signal import welch

from .amplifier import IMPEDANCE

CHANNEL_HZ = 20e6
FFT_SIZE = 64
BASE_RATE_HZ = 20e6
SUBCARRIERS = np.concatenate([np.arange(-26, 0), np.arange(1, 27)])
CYCLIC_PREFIX = 16
OVERSAMPLING = 4
SAMPLE_RATE_HZ = OVERSAMPLING * BASE_RATE_HZ
SYMBOLS = 200
SEED = 2450
NOISE_SEED = 1

# symbol edges are tapered with a raised cosine over the whole cyclic prefix,
# which holds the unimpaired stream's adjacent channel near -64 dB (-49 dB with
# half the prefix) and leaves the FFT window of every symbol untouched
TAPER = 16
WELCH_SEGMENT = 1024


def _constellation():
    levels = np.arange(-7, 8, 2)
    points = (levels[:, None] + 1j * levels[None, :]).ravel()
    return points / np.sqrt(np.mean(np.abs(points) ** 2))


@lru_cache(maxsize=1)
def _stream():
    generator = np.random.default_rng(SEED)
    symbols = _constellation()[generator.integers(0, 64, size=(SYMBOLS, len(SUBCARRIERS)))]

    size = FFT_SIZE * OVERSAMPLING
    prefix = CYCLIC_PREFIX * OVERSAMPLING
    taper = TAPER * OVERSAMPLING
    spectrum = np.zeros((SYMBOLS, size), dtype=complex)
    spectrum[:, SUBCARRIERS % size] = symbols
    bodies = np.fft.ifft(spectrum, axis=1)

    # each symbol runs from the start of its prefix to one taper past its end
    index = np.arange(-prefix, size + taper)
    ramp = 0.5 - 0.5 * np.cos(np.pi * (np.arange(taper) + 0.5) / taper)
    window = np.ones(len(index))
    window[:taper] = ramp
    window[-taper:] = ramp[::-1]
    extended = bodies[:, index % size] * window

    length = prefix + size
    samples = np.zeros(SYMBOLS * length + taper, dtype=complex)
    for number in range(SYMBOLS):
        samples[number * length:number * length + len(index)] += extended[number]
    samples /= np.sqrt(np.mean(np.abs(samples) ** 2))
    samples.flags.writeable = False
    symbols.flags.writeable = False
    return samples, symbols


def stream():
    """(samples at unit mean power and the 4x sample rate, 64-QAM symbols of shape (SYMBOLS, 52))."""
    return _stream()


def crest_factor_db():
    """Peak-to-average power ratio (dB) of the stream."""
    samples, _ = _stream()
    power = np.abs(samples) ** 2
    return float(10 * np.log10(np.max(power) / np.mean(power)))


def _output(amplifier, average_input_dbm, output_noise_dbm_per_hz, seed):
    samples, _ = _stream()
    scale = np.sqrt(2 * IMPEDANCE * 1e-3 * 10 ** (average_input_dbm / 10))
    output = np.asarray(amplifier(scale * samples), dtype=complex)
    if output_noise_dbm_per_hz is not None:
        # complex white noise over the sampled bandwidth, in the same volts-peak unit
        power = 2 * IMPEDANCE * 1e-3 * 10 ** (output_noise_dbm_per_hz / 10) * SAMPLE_RATE_HZ
        generator = np.random.default_rng(seed)
        output = output + np.sqrt(power / 2) * (generator.standard_normal(len(output))
                                                + 1j * generator.standard_normal(len(output)))
    return output


def demodulate(output):
    """Used-subcarrier values of every symbol, shape (SYMBOLS, 52), from a stream at the 4x rate."""
    size = FFT_SIZE * OVERSAMPLING
    prefix = CYCLIC_PREFIX * OVERSAMPLING
    starts = prefix + (prefix + size) * np.arange(SYMBOLS)
    windows = output[starts[:, None] + np.arange(size)[None, :]]
    return np.fft.fft(windows, axis=1)[:, SUBCARRIERS % size]


def evm_pct(amplifier, average_input_dbm, output_noise_dbm_per_hz=None, seed=NOISE_SEED):
    """Rms EVM (percent) of the stream through any envelope callable, after the best complex linear gain is removed."""
    _, symbols = _stream()
    received = demodulate(_output(amplifier, average_input_dbm, output_noise_dbm_per_hz, seed))
    gain = np.vdot(symbols, received) / np.vdot(symbols, symbols)
    error = received - gain * symbols
    return float(100 * np.sqrt(np.sum(np.abs(error) ** 2) / np.sum(np.abs(gain * symbols) ** 2)))


def distortion_pct(amplifier, average_input_dbm):
    """(rms error of the whole sampled output, in band and out of band, after the best complex linear gain, in percent,
    and the magnitude of that gain) for the stream through any envelope callable, with no noise."""
    samples, _ = _stream()
    x = np.sqrt(2 * IMPEDANCE * 1e-3 * 10 ** (average_input_dbm / 10)) * samples
    y = np.asarray(amplifier(x), dtype=complex)
    gain = np.vdot(x, y) / np.vdot(x, x)
    error = y - gain * x
    return float(100 * np.sqrt(np.sum(np.abs(error) ** 2) / np.sum(np.abs(gain * x) ** 2))), float(abs(gain))


def acpr_db(amplifier, average_input_dbm, output_noise_dbm_per_hz=None, seed=NOISE_SEED):
    """Power in the worse adjacent 20 MHz channel (offset 20 MHz) against the main channel, in dB."""
    output = _output(amplifier, average_input_dbm, output_noise_dbm_per_hz, seed)
    frequency, density = welch(output, fs=SAMPLE_RATE_HZ, window="hann", nperseg=WELCH_SEGMENT,
                               detrend=False, return_onesided=False)
    half = CHANNEL_HZ / 2

    def band(centre):
        return np.sum(density[np.abs(frequency - centre) < half])

    adjacent = max(band(-CHANNEL_HZ), band(CHANNEL_HZ))
    return float(10 * np.log10(adjacent / band(0.0)))


def average_output_dbm(amplifier, average_input_dbm):
    """Average output power (dBm) of the stream through the amplifier."""
    output = _output(amplifier, average_input_dbm, None, None)
    return float(10 * np.log10(np.mean(np.abs(output) ** 2) / (2 * IMPEDANCE) / 1e-3))


def backoff_input_dbm(amplifier, backoff_db=3):
    """Average input (dBm) at which the stream's average output is backoff_db below the single-tone output P1dB."""
    pin_1db, pout_1db = amplifier.p1db()
    target = pout_1db - backoff_db

    def short(level):
        return average_output_dbm(amplifier, level) - target

    # step up from well below until the average output passes the target
    low = pin_1db - backoff_db - 20
    if short(low) >= 0:
        raise ValueError(f"the output is already above {target:.2f} dBm at {low:.2f} dBm of input")
    high = low
    while short(high) < 0:
        low, high = high, high + 1
        if high > pin_1db + 10:
            raise ValueError(f"the average output never reaches {target:.2f} dBm")
    return float(brentq(short, low, high, xtol=1e-6))


def backoff_for_evm_db(amplifier, target_pct, output_noise_dbm_per_hz=None, low_db=0.0, high_db=30.0):
    """Back-off (dB) from the single-tone output P1dB at which the stream's EVM falls to target_pct."""
    def excess(backoff_db):
        return evm_pct(amplifier, backoff_input_dbm(amplifier, backoff_db), output_noise_dbm_per_hz) - target_pct

    if excess(low_db) <= 0:
        raise ValueError(f"the EVM is already at most {target_pct:g}% at {low_db:g} dB back-off")
    if excess(high_db) > 0:
        raise ValueError(f"the EVM is still above {target_pct:g}% at {high_db:g} dB back-off")
    return float(brentq(excess, low_db, high_db, xtol=1e-3))
