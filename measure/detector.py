#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

FREQUENCY = 2.45e9
LOAD_OHM = 50.0
TEMPERATURES = (-40, 0, 27, 85, 125)
OUTPUT_LEVELS_DBM = (-4, -2, 0, 2, 4, 6)
CYCLES = 10
SAMPLES_PER_CYCLE = 64

# end of every input level in the testbench source
LEVEL_ENDS = tuple(28e-9 * (level + 1) for level in range(7))


class MeasureError(Exception):
    pass


def read_waveforms(path):
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", "v(rfout)", "v(vpd)"]:
        raise MeasureError(f"{path}: empty or not time, v(rfout), v(vpd)")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != 3:
        raise MeasureError(f"{path}: expected rows of three numbers")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: non-finite value or time not rising")
    return data.T


def level_points(time, rfout, vpd):
    """Output power (dBm) and mean VPD over the last whole cycles of every level."""
    powers, detector = [], []
    for end in LEVEL_ENDS:
        if end > time[-1] + 1e-12:
            raise MeasureError(f"waveform ends at {time[-1]:.3g} s, before the level ending at {end:.3g} s")
        grid = end - (np.arange(CYCLES * SAMPLES_PER_CYCLE) + 0.5) / (SAMPLES_PER_CYCLE * FREQUENCY)
        output = np.interp(grid, time, rfout)
        amplitude = 2 * abs(np.mean(output * np.exp(-2j * np.pi * FREQUENCY * grid)))
        powers.append(10 * np.log10(amplitude**2 / (2 * LOAD_OHM) / 1e-3))
        detector.append(np.mean(np.interp(grid, time, vpd)))
    return np.array(powers), np.array(detector)


def vpd_at_levels(powers, detector, celsius):
    if np.any(np.diff(powers) <= 0):
        raise MeasureError(f"{celsius} C: output power does not rise with every input level")
    for level in OUTPUT_LEVELS_DBM:
        if not powers[0] <= level <= powers[-1]:
            raise MeasureError(
                f"{celsius} C: output level {level} dBm outside the swept {powers[0]:.2f} to {powers[-1]:.2f} dBm")
    return np.interp(OUTPUT_LEVELS_DBM, powers, detector)


def measure(folder):
    table = {}
    for celsius in TEMPERATURES:
        waveforms = read_waveforms(Path(folder) / f"detector_{celsius}.txt")
        table[celsius] = vpd_at_levels(*level_points(*waveforms), celsius)

    # worst spread over temperature at any one output level
    grid = np.array([table[celsius] for celsius in TEMPERATURES])
    drift = np.max(grid.max(axis=0) - grid.min(axis=0))
    room = table[27]
    span_db = OUTPUT_LEVELS_DBM[-1] - OUTPUT_LEVELS_DBM[0]
    return {
        "vpd_drift_mv": 1e3 * drift,
        "vpd_min_v": room[0],
        "vpd_max_v": room[-1],
        "vpd_slope_mv_per_db": 1e3 * (room[-1] - room[0]) / span_db,
    }


def main(argv):
    if len(argv) != 2:
        print("usage: detector.py RUNDIR", file=sys.stderr)
        return 2
    try:
        figures = measure(argv[1])
    except MeasureError as error:
        print(f"detector: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
