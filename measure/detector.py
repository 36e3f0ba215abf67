import sys
from pathlib import Path

import numpy as np

from waveform import WaveformError, command, figure, mean, phasor, plateaus, power_dbm, read, window

NAMES = ["env", "rfout", "vpd"]
TEMPERATURES = (-40, 27, 125)
OUTPUT_LEVELS_DBM = (-4, -2, 0, 2, 4, 6)
CYCLES = 10
SETTLE_WINDOW = 4e-9
SETTLE_CYCLES = 2
HELD_TOLERANCE = 0.01


def level_points(columns):
    """Output power, mean VPD and VPD's last movement of every held level of the tone."""
    time = columns["time"]
    powers, detector, movement = [], [], []
    levels = plateaus(time, columns["env"])

    # a run that stopped early still ends on a plateau, only a shorter one
    held = [stop - start for start, stop, _ in levels]
    if min(held) < (1 - HELD_TOLERANCE) * max(held):
        raise WaveformError(f"the levels are held from {min(held):.4g} to {max(held):.4g} s, so the run stopped inside one")

    for start, stop, _ in levels:
        begin, end = window(stop, CYCLES)
        if begin - SETTLE_WINDOW < start:
            raise WaveformError(f"the level from {start:.4g} to {stop:.4g} s is too short to judge its settling")
        powers.append(power_dbm(phasor(time, columns["rfout"], begin, end)))
        detector.append(mean(time, columns["vpd"], begin, end))
        last = mean(time, columns["vpd"], *window(stop, SETTLE_CYCLES))
        earlier = mean(time, columns["vpd"], *window(stop - SETTLE_WINDOW, SETTLE_CYCLES))
        movement.append(abs(last - earlier))
    return np.array(powers), np.array(detector), np.array(movement)


def vpd_at_levels(powers, detector, celsius):
    if np.any(np.diff(powers) <= 0):
        raise WaveformError(f"{celsius} C: output power does not rise with every input level")
    for level in OUTPUT_LEVELS_DBM:
        if not powers[0] <= level <= powers[-1]:
            raise WaveformError(
                f"{celsius} C: output level {level} dBm outside the swept {powers[0]:.2f} to {powers[-1]:.2f} dBm")
    return np.interp(OUTPUT_LEVELS_DBM, powers, detector)


def measure(folder):
    table, settle = {}, 0.0
    for celsius in TEMPERATURES:
        powers, detector, movement = level_points(read(Path(folder) / f"detector_{celsius}.txt", NAMES))
        table[celsius] = vpd_at_levels(powers, detector, celsius)
        settle = max(settle, movement.max())

    # worst spread over temperature at any one output level
    grid = np.array([table[celsius] for celsius in TEMPERATURES])
    drift = np.max(grid.max(axis=0) - grid.min(axis=0))
    room = table[27]
    span_db = OUTPUT_LEVELS_DBM[-1] - OUTPUT_LEVELS_DBM[0]
    return {
        "vpd_drift_mv": 1e3 * drift,
        "vpd_settle_mv": 1e3 * settle,
        "vpd_min_v": room[0],
        "vpd_max_v": room[-1],
        "vpd_slope_mv_per_db": 1e3 * (room[-1] - room[0]) / span_db,
    }


def main(folder):
    for name, value in measure(folder).items():
        figure(name, value)


if __name__ == "__main__":
    command(main, "detector")
