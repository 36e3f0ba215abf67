import numpy as np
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
