from dataclasses import dataclass

import numpy as np

from .columns import read_pairs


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

    return worst_signed(100 * (values - reference) / abs(reference))


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float).ravel()
    if len(values) == 0:
        raise ValueError("no value to pick from")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value is not finite")
    largest = np.max(np.abs(values))
    # a +x and -x tie resolves to +x whatever the order
    return float(np.max(values[np.abs(values) == largest]))


def fitted_drift_pct(temps_c, values, low_c=-40, high_c=125, reference_temp=27):
    """Signed largest deviation (percent) of the quadratic fit over [low_c, high_c] from its value at the reference."""
    if not low_c <= reference_temp <= high_c:
        raise ValueError(f"the reference {reference_temp} C is outside {low_c} to {high_c} C")
    coefficients, curve = fit_drift(temps_c, values)
    reference = curve(reference_temp)
    if abs(reference) <= 1e-12 * np.max(np.abs(values)):
        raise ValueError(f"the fit is zero at {reference_temp} C, so no relative drift exists")

    # a quadratic's extremes lie at the ends or at its vertex
    candidates = [low_c, high_c]
    if coefficients[0] != 0:
        vertex = -coefficients[1] / (2 * coefficients[0])
        if low_c < vertex < high_c:
            candidates.append(vertex)
    return worst_signed(100 * (curve(np.array(candidates, dtype=float)) - reference) / abs(reference))


def read_points(path):
    """(temperatures in C, values) from a file of "temperature value" lines, one temperature each."""
    path, rows = read_pairs(path, ValueError, "temperature, value")
    temps, values = rows.T
    if len(np.unique(temps)) != len(temps):
        raise ValueError(f"{path.name}: a temperature appears twice")
    return temps, values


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
