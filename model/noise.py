from pathlib import Path

import numpy as np

from .columns import read_pairs


class NoiseFileError(Exception):
    pass


def read_noise(path):
    """(frequency in Hz, output noise density in V/sqrt(Hz)) from an ngspice wrdata file of one noise vector."""
    path, data = read_pairs(path, NoiseFileError, "frequency, density",
                            ", so the file is truncated or not a noise file", word="columns")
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


def read_noise_parts(path):
    """(frequency in Hz, {vector name: density in V/sqrt(Hz)}) from an ngspice ASCII raw file of a noise plot."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise NoiseFileError(f"{path.name}: no such file ({path})") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NoiseFileError(f"{path.name}: cannot be read ({error})") from None

    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:") or line.startswith("Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise NoiseFileError(f"{path.name}: no variable list, so the file is truncated or not a raw file")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise NoiseFileError(f"{path.name}: the header gives no count of variables and points") from None
    if header.get("Flags") != "real":
        raise NoiseFileError(f"{path.name}: flags {header.get('Flags')!r}, where a real noise plot is expected")
    if count < 2 or points < 1:
        raise NoiseFileError(f"{path.name}: {count} variables and {points} points hold no noise")

    # names may hold spaces, so the fields are split at tabs
    names = []
    for line in lines[number + 1:number + 1 + count]:
        fields = line.strip("\t").split("\t")
        if len(fields) != 3 or fields[0] != str(len(names)):
            raise NoiseFileError(f"{path.name}: variable line {line.strip()!r} is garbled")
        names.append(fields[1])
    if len(names) != count or names[0] != "frequency":
        raise NoiseFileError(f"{path.name}: the variable list is short or does not start with frequency")

    start = number + 1 + count
    if start >= len(lines) or lines[start].strip() != "Values:":
        raise NoiseFileError(f"{path.name}: no values follow the variable list")
    tokens = " ".join(lines[start + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise NoiseFileError(f"{path.name}: {len(tokens)} numbers where {points} points of {count} variables "
                             f"need {points * (count + 1)}, so the file is truncated")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise NoiseFileError(f"{path.name}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)):
        raise NoiseFileError(f"{path.name}: the points are not numbered 0 to {points - 1}")
    if not np.all(np.isfinite(table)):
        raise NoiseFileError(f"{path.name}: a value is not finite")

    frequency = table[:, 1]
    if points > 1 and np.any(np.diff(frequency) <= 0):
        raise NoiseFileError(f"{path.name}: frequency must rise")
    if np.any(table[:, 2:] < 0):
        raise NoiseFileError(f"{path.name}: a noise density is negative")

    # PSP names both of its flicker sources alike, so a repeated name holds the power sum of its vectors
    power = {}
    for k, name in enumerate(names[1:]):
        power[name] = power.get(name, 0) + table[:, 2 + k] ** 2
    return frequency, {name: np.sqrt(value) for name, value in power.items()}


def noise_share_pct(frequency_hz, parts, names, total, at_hz):
    """Share (percent) of the output noise power at one frequency that the named parts make together."""
    if not names:
        raise ValueError("no part is named")
    missing = [name for name in names if name not in parts]
    if missing or total not in parts:
        raise ValueError(f"no vector {(missing or [total])[0]!r} in the noise plot")
    whole = density_at(frequency_hz, parts[total], at_hz) ** 2
    if whole <= 0:
        raise ValueError(f"the total {total!r} is zero at {at_hz:.4g} Hz")
    return float(100 * sum(density_at(frequency_hz, parts[name], at_hz) ** 2 for name in names) / whole)
