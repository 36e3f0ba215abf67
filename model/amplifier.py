import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

IMPEDANCE = 50.0
GRID_STEP_DB = 0.01


def amplitude_from_dbm(power_dbm):
    """Peak envelope amplitude in volts that carries this power in 50 ohm."""
    return np.sqrt(2 * IMPEDANCE * 1e-3 * 10 ** (np.asarray(power_dbm, dtype=float) / 10))


def dbm_from_amplitude(amplitude):
    """Power in dBm that a peak envelope amplitude in volts carries in 50 ohm."""
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.abs(amplitude) ** 2 / (2 * IMPEDANCE) / 1e-3)


class Amplifier:
    """Memoryless AM-AM and AM-PM model on envelopes in volts peak across 50 ohm (|x|^2 / 100 W)."""

    def __init__(self, pin_dbm, gain_db, phase_deg, hold_above=False):
        self.levels_dbm = np.asarray(pin_dbm, dtype=float)
        self.level_gain_db = np.asarray(gain_db, dtype=float)
        self.level_phase_deg = np.asarray(phase_deg, dtype=float)
        self.hold_above = hold_above

        # gain and phase are splines against input dBm with zero slope at the lowest
        # level, where a real stage is flat. On coarse sweeps this keeps the error
        # between levels near a third of that of pchip or a free spline.
        ends = ((1, 0.0), "not-a-knot")
        self._gain = CubicSpline(self.levels_dbm, self.level_gain_db, bc_type=ends)
        self._phase = CubicSpline(self.levels_dbm, self.level_phase_deg, bc_type=ends)

    @classmethod
    def fit(cls, pin_dbm, pout_dbm, phase_deg):
        """Model from available input power (dBm), output power into 50 ohm (dBm) and output phase (deg)."""
        pin = np.asarray(pin_dbm, dtype=float).ravel()
        pout = np.asarray(pout_dbm, dtype=float).ravel()
        phase = np.asarray(phase_deg, dtype=float).ravel()
        if not len(pin) == len(pout) == len(phase):
            raise ValueError(f"sweep columns differ in length ({len(pin)}, {len(pout)}, {len(phase)})")
        if len(pin) < 5:
            raise ValueError(f"a sweep of {len(pin)} levels is too short to fit, at least 5 are needed")
        if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout)) and np.all(np.isfinite(phase))):
            raise ValueError("the sweep holds a value that is not finite")

        order = np.argsort(pin)
        pin, pout, phase = pin[order], pout[order], phase[order]
        if np.any(np.diff(pin) <= 0):
            raise ValueError("the sweep repeats an input level")

        # the phase can cross +-180 deg between levels
        phase = np.degrees(np.unwrap(np.radians(phase)))
        return cls(pin, pout - pin, phase)

    def limited(self):
        """Copy whose envelope path holds the top level's output amplitude and phase above the fitted range."""
        return Amplifier(self.levels_dbm, self.level_gain_db, self.level_phase_deg, hold_above=True)

    @property
    def lowest_dbm(self):
        return float(self.levels_dbm[0])

    @property
    def top_dbm(self):
        return float(self.levels_dbm[-1])

    def _inside(self, pin_dbm):
        pin = np.asarray(pin_dbm, dtype=float)
        if np.any(np.isnan(pin)):
            raise ValueError("input power is not a number")
        above = pin > self.top_dbm
        if np.any(above):
            raise ValueError(f"input {np.max(pin):.2f} dBm is above the fitted range, "
                             f"which ends at {self.top_dbm:.2f} dBm")
        return np.maximum(pin, self.lowest_dbm)

    def gain_db(self, pin_dbm):
        """Gain (dB) at an available input power (dBm)."""
        gain = self._gain(self._inside(pin_dbm))
        return float(gain) if np.ndim(gain) == 0 else gain

    def phase_deg(self, pin_dbm):
        """Output phase (deg) against the source at an available input power (dBm)."""
        phase = self._phase(self._inside(pin_dbm))
        return float(phase) if np.ndim(phase) == 0 else phase

    def small_signal_gain_db(self):
        return float(self.level_gain_db[0])

    def _grid(self, stop_dbm):
        self._inside(stop_dbm)
        count = max(int(np.ceil((stop_dbm - self.lowest_dbm) / GRID_STEP_DB)), 1) + 1
        return np.linspace(self.lowest_dbm, stop_dbm, count)

    def p1db(self):
        """(input dBm, output dBm) where the gain first falls 1 dB below its value at the lowest level."""
        target = self.small_signal_gain_db() - 1
        grid = self._grid(self.top_dbm)
        below = np.nonzero(self._gain(grid) <= target)[0]
        if len(below) == 0:
            raise ValueError(f"the gain never falls 1 dB below small signal up to {self.top_dbm:.2f} dBm")
        index = below[0]
        pin = brentq(lambda level: self._gain(level) - target, grid[index - 1], grid[index], xtol=1e-9)
        return float(pin), float(pin + self._gain(pin))

    def am_pm_deg(self, up_to_input_dbm):
        """Largest phase departure (deg, magnitude) from small signal up to this input (dBm)."""
        if up_to_input_dbm <= self.lowest_dbm:
            return 0.0
        grid = self._grid(up_to_input_dbm)
        return float(np.max(np.abs(self._phase(grid) - self.level_phase_deg[0])))

    def __call__(self, x):
        """Output envelope for an input envelope, both in volts peak across 50 ohm."""
        x = np.asarray(x, dtype=complex)
        magnitude = np.abs(x)
        pin = dbm_from_amplitude(magnitude)
        above = pin > self.top_dbm
        if self.hold_above:
            pin = np.where(above, self.top_dbm, pin)
        pin = self._inside(pin)

        gain = 10 ** (self._gain(pin) / 20) * np.exp(1j * np.radians(self._phase(pin)))
        output = x * gain
        if self.hold_above and np.any(above):
            unit = x[above] / magnitude[above]
            output[above] = unit * amplitude_from_dbm(self.top_dbm) * gain[above]
        return output
