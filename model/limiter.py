import numpy as np
from scipy.optimize import brentq
from scipy.special import erfc

from .amplifier import amplitude_from_dbm, dbm_from_amplitude


class Rapp:
    """Ideal memoryless limiter of Rapp's form, unity small-signal gain and no AM-PM.

    |y| = |x| / (1 + (|x| / A)^(2p))^(1/(2p)), with A the saturated output amplitude and p the smoothness;
    envelopes are in volts peak across 50 ohm, as in Amplifier.
    """

    def __init__(self, smoothness, saturation_dbm=20.0):
        if not smoothness > 0:
            raise ValueError(f"the smoothness must be positive, not {smoothness}")
        self.smoothness = float(smoothness)
        self.saturation = float(amplitude_from_dbm(saturation_dbm))

    def __call__(self, x):
        x = np.asarray(x, dtype=complex)
        ratio = np.abs(x) / self.saturation
        return x / (1 + ratio ** (2 * self.smoothness)) ** (1 / (2 * self.smoothness))

    def p1db(self):
        """(input dBm, output dBm) where the gain is 1 dB down: (|x| / A)^(2p) = 10^(p/10) - 1."""
        ratio = (10 ** (self.smoothness / 10) - 1) ** (1 / (2 * self.smoothness))
        input_dbm = float(dbm_from_amplitude(ratio * self.saturation))
        return input_dbm, input_dbm - 1


class Clipper:
    """Ideal envelope clipper, the limit of Rapp's limiter for large smoothness: |y| = min(|x|, A)."""

    def __init__(self, saturation_dbm=20.0):
        self.saturation = float(amplitude_from_dbm(saturation_dbm))

    def __call__(self, x):
        x = np.asarray(x, dtype=complex)
        magnitude = np.abs(x)
        return np.where(magnitude > self.saturation, x * self.saturation / np.maximum(magnitude, 1e-300), x)

    def p1db(self):
        """(input dBm, output dBm) where the gain A/|x| is 1 dB down."""
        output_dbm = float(dbm_from_amplitude(self.saturation))
        return output_dbm + 1, output_dbm


def clipped_gaussian(ratio):
    """Bussgang gain and distortion-to-signal power ratio of a complex Gaussian envelope through Clipper.

    ratio is the clip amplitude over the rms envelope, A / sqrt(E|x|^2). The output power is
    E|y|^2 = E|x|^2 (1 - exp(-ratio^2)), the gain of the part correlated with the input is
    alpha = 1 - exp(-ratio^2) + sqrt(pi)/2 ratio erfc(ratio), and the rest, E|y|^2 - alpha^2 E|x|^2,
    is distortion.
    """
    power = 1 - np.exp(-ratio ** 2)
    alpha = power + np.sqrt(np.pi) / 2 * ratio * erfc(ratio)
    return float(alpha), float((power - alpha ** 2) / alpha ** 2)


class Shaped:
    """Memoryless curve whose small-signal gain steps down to a plateau well below compression, no AM-PM.

    The gain in dB is -step_db / (1 + exp(-(Pin - knee_dbm) / width_db)) plus Rapp's compression of the given
    smoothness and saturated output. With step_db near 0.9 dB the 1 dB criterion is met only 0.05 to 0.1 dB
    into the compression, so P1dB lands early on the curve and the stream at 3 dB back-off from it stays
    nearly linear, though the gain near P1dB is 0.9 dB under the small-signal gain.
    """

    def __init__(self, step_db, knee_dbm, smoothness, saturation_dbm=20.0, width_db=2.0):
        if not 0 <= step_db < 1:
            raise ValueError(f"the step must lie in [0, 1) dB to leave a 1 dB point, not {step_db}")
        self.step_db = float(step_db)
        self.knee_dbm = float(knee_dbm)
        self.width_db = float(width_db)
        self.limiter = Rapp(smoothness, saturation_dbm)

    def step_gain(self, input_dbm):
        """Linear gain factor of the step alone at this input (dBm)."""
        argument = np.clip(-(np.asarray(input_dbm, dtype=float) - self.knee_dbm) / self.width_db, -700, 700)
        return 10 ** (-self.step_db / (1 + np.exp(argument)) / 20)

    def gain_db(self, input_dbm):
        amplitude = amplitude_from_dbm(input_dbm)
        return float(20 * np.log10(np.abs(self(np.array([amplitude]))[0]) / amplitude))

    def __call__(self, x):
        x = np.asarray(x, dtype=complex)
        with np.errstate(divide="ignore"):
            level = dbm_from_amplitude(np.maximum(np.abs(x), 1e-300))
        return self.limiter(x) * self.step_gain(level)

    def p1db(self):
        """(input dBm, output dBm) where the gain first falls 1 dB below its small-signal value."""
        small = self.gain_db(self.knee_dbm - 40)
        grid = np.arange(self.knee_dbm - 40, self.knee_dbm + 60, 0.01)
        gains = np.array([self.gain_db(level) for level in grid])
        below = np.nonzero(gains <= small - 1)[0]
        if len(below) == 0:
            raise ValueError("the curve never falls 1 dB below its small-signal gain")
        index = below[0]
        input_dbm = brentq(lambda level: self.gain_db(level) - small + 1, grid[index - 1], grid[index], xtol=1e-9)
        return float(input_dbm), float(input_dbm + self.gain_db(input_dbm))
