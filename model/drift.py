from dataclasses import dataclass

import numpy as np


def _pairs(x, y, least):
    x = np.asarray(x, dtype=float).ravel()
    y = np.asarray(y, dtype=float).ravel()
    if len(x) != len(y):
        raise ValueError(f"{len(x)} abscissae against {len(y)} values")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("a value is not finite")
    if len(np.unique(x)) < least:
        raise ValueError(f"at least {least} distinct points are needed, found {len(np.unique(x))}")
    return x, y


def fit_drift(temps_c, values):
    """Quadratic against temperature: (coefficients, highest power first, and the fitted callable)."""
    temps, values = _pairs(temps_c, values, 3)
    coefficients = np.polyfit(temps, values, 2)
    return coefficients, np.poly1d(coefficients)


def drift_pct(temps_c, values, reference_temp=27):
    """Signed largest deviation (percent) from the value at the reference temperature."""
    temps, values = _pairs(temps_c, values, 2)
    at_reference = np.nonzero(temps == reference_temp)[0]
    if len(at_reference) != 1:
        raise ValueError(f"exactly one value at {reference_temp} C is needed, found {len(at_reference)}")
    reference = values[at_reference[0]]
    if reference == 0:
        raise ValueError(f"the value at {reference_temp} C is zero, so no relative drift exists")

    deviations = 100 * (values - reference) / abs(reference)
    largest = np.max(np.abs(deviations))
    # a +x and -x tie resolves to +x whatever the order
    return float(np.max(deviations[np.abs(deviations) == largest]))


@dataclass(frozen=True)
class DetectorLine:
    slope_mv_per_db: float
    intercept_v: float
    worst_residual_mv: float
    low_dbm: float
    high_dbm: float

    def vpd_v(self, pout_dbm):
        """VPD (V) that the line gives at an output power (dBm)."""
        return self.intercept_v + 1e-3 * self.slope_mv_per_db * np.asarray(pout_dbm, dtype=float)

    def pout_dbm(self, vpd_v):
        """Output power (dBm) that the line reads from a VPD (V)."""
        return (np.asarray(vpd_v, dtype=float) - self.intercept_v) / (1e-3 * self.slope_mv_per_db)


def fit_detector(pout_dbm, vpd_v, low_dbm=None, high_dbm=None):
    """VPD as a straight line in output dBm over [low_dbm, high_dbm] (default every point); intercept is VPD at 0 dBm."""
    pout, vpd = _pairs(pout_dbm, vpd_v, 2)
    low = np.min(pout) if low_dbm is None else low_dbm
    high = np.max(pout) if high_dbm is None else high_dbm
    inside = (pout >= low) & (pout <= high)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than 2 points between {low} and {high} dBm")

    slope, intercept = np.polyfit(pout[inside], vpd[inside], 1)
    if slope <= 0:
        raise ValueError(f"VPD falls with output power ({1e3 * slope:.3g} mV/dB)")
    residual = vpd[inside] - (intercept + slope * pout[inside])
    return DetectorLine(float(1e3 * slope), float(intercept), float(1e3 * np.max(np.abs(residual))),
                        float(low), float(high))


def detector_error_db(line, pout_dbm, vpd_v):
    """Output-power error (dB, read minus true) of each VPD read with the reference line."""
    pout, vpd = _pairs(pout_dbm, vpd_v, 1)
    outside = (pout < line.low_dbm) | (pout > line.high_dbm)
    if np.any(outside):
        raise ValueError(f"output {pout[outside][0]:.2f} dBm is outside the line's range, "
                         f"{line.low_dbm:.2f} to {line.high_dbm:.2f} dBm")
    return line.pout_dbm(vpd) - pout
