import math
from pathlib import Path

import numpy as np


class NoiseFileError(Exception):
    pass


def read_noise(path):
    """(frequency in Hz, output noise density in V/sqrt(Hz)) from an ngspice wrdata file of one noise vector."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise NoiseFileError(f"{path.name}: no such file ({path})") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseFileError(f"{path.name}: cannot be read ({error})") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise NoiseFileError(f"{path.name}, line {number}: {len(fields)} columns where 2 "
                                 "(frequency, density) are expected, so the file is truncated or not a noise file")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise NoiseFileError(f"{path.name}, line {number}: {line.strip()!r} is not two numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise NoiseFileError(f"{path.name}, line {number}: a value is not finite")
        rows.append(row)

    if not rows:
        raise NoiseFileError(f"{path.name}: the file is empty")
    if not text.endswith("\n"):
        raise NoiseFileError(f"{path.name}: the last line is cut short (no line end), so the file is truncated")
    data = np.array(rows)
    frequency, density = data[:, 0], data[:, 1]
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise NoiseFileError(f"{path.name}: frequency must rise over at least two points")
    if np.any(density < 0):
        raise NoiseFileError(f"{path.name}: a noise density is negative")
    return frequency, density


def density_at(frequency_hz, density_v_rthz, at_hz):
    """Noise density (V/sqrt(Hz)) at one frequency, interpolated inside the swept range."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    if not frequency_hz[0] <= at_hz <= frequency_hz[-1]:
        raise ValueError(f"{at_hz:.4g} Hz is outside the swept range, "
                         f"{frequency_hz[0]:.4g} to {frequency_hz[-1]:.4g} Hz")
    return float(np.interp(at_hz, frequency_hz, density_v_rthz))


def output_noise_dbm_per_hz(density_v_rthz, load_ohm=50):
    """Noise power density (dBm/Hz) delivered to the load by an rms voltage density across it."""
    density = np.asarray(density_v_rthz, dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ValueError("a noise density must be finite and above zero")
    power = 10 * np.log10(density ** 2 / load_ohm / 1e-3)
    return float(power) if np.ndim(power) == 0 else power
