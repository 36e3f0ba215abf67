import sys

import numpy as np

FREQUENCY = 2.45e9
IMPEDANCE = 50.0
SAMPLES_PER_CYCLE = 64


class WaveformError(Exception):
    pass


def read(path, names):
    """Columns of an ngspice wrdata file, one (time, value) pair per vector, as {name: array} plus 'time'."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError(f"{path}: {error}") from None
    if data.size == 0 or data.shape[1] != 2 * len(names):
        raise WaveformError(f"{path}: expected {2 * len(names)} columns for {', '.join(names)}, found {data.shape[1] if data.size else 0}")
    if len(data) < 16 or not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: too few rows or a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0) or any(not np.array_equal(time, data[:, 2 * k]) for k in range(len(names))):
        raise WaveformError(f"{path}: time runs backwards, or differs between vectors")
    # ngspice writes a breakpoint twice; keep the later sample
    keep = np.append(np.diff(time) > 0, True)
    data, time = data[keep], time[keep]
    columns = {name: data[:, 2 * k + 1] for k, name in enumerate(names)}
    columns["time"] = time
    return columns


def plateaus(time, envelope, least=2e-9):
    """(start, stop, level) of each stretch where a stepped envelope holds still for at least `least` seconds."""
    found = []
    start = 0
    for k in range(1, len(envelope) + 1):
        if k == len(envelope) or abs(envelope[k] - envelope[start]) > 1e-6 * max(abs(envelope[start]), 1e-9):
            if time[k - 1] - time[start] >= least and envelope[start] > 0:
                found.append((time[start], time[k - 1], envelope[start]))
            start = k
    if not found:
        raise WaveformError("the envelope holds no level")
    return found


def window(stop, cycles):
    """The last whole cycles before stop."""
    return stop - cycles / FREQUENCY, stop


def phasor(time, signal, start, stop):
    """Complex amplitude of the fundamental over [start, stop], a whole number of cycles."""
    count = int(round((stop - start) * FREQUENCY))
    if count < 1 or start < time[0] or stop > time[-1]:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s is not inside the run")
    grid = np.linspace(start, stop, count * SAMPLES_PER_CYCLE, endpoint=False)
    values = np.interp(grid, time, signal)
    return 2 * np.mean(values * np.exp(-2j * np.pi * FREQUENCY * grid))


def mean(time, signal, start, stop):
    grid = np.linspace(start, stop, 512)
    return float(np.mean(np.interp(grid, time, signal)))


def peak(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.max(signal[inside]))


def power_dbm(amplitude):
    """Power of a sine of this peak amplitude across the 50 ohm load."""
    return 10 * np.log10(abs(amplitude) ** 2 / (2 * IMPEDANCE) / 1e-3)


def available_dbm(open_amplitude):
    """Available power of a 50 ohm source whose open-circuit peak amplitude is given."""
    return 10 * np.log10(open_amplitude ** 2 / (8 * IMPEDANCE) / 1e-3)


def figure(name, value):
    if not np.isfinite(value):
        raise WaveformError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def command(main, name):
    """Run a measurement on the run folder named on the command line; a failed measurement exits non-zero."""
    if len(sys.argv) != 2:
        sys.exit(f"usage: {name}.py RUN_FOLDER")
    try:
        main(sys.argv[1])
    except WaveformError as error:
        sys.exit(f"{name}: {error}")
