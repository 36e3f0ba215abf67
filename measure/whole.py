from pathlib import Path

import numpy as np

from waveform import WaveformError, command, available_dbm, figure, mean, phasor, plateaus, power_dbm, read, window

NAMES = ["vcc", "env", "src", "rfout", "test", "icc"]
BAND = 0.02
SETTLED = 0.3e-6
CYCLES = 5
EDGE = 0.02


def crossing(time, signal, level, after, rising=True):
    """First time after `after` that the signal passes the level in the given direction."""
    above = signal >= level if rising else signal <= level
    for k in np.nonzero(above & (time > after))[0]:
        if k > 0 and not above[k - 1]:
            share = (level - signal[k - 1]) / (signal[k] - signal[k - 1])
            return time[k - 1] + share * (time[k] - time[k - 1])
    raise WaveformError(f"the signal never {'rises' if rising else 'falls'} through {level:.4g} after {after:.4g} s")


def settling(time, current, start, stop, target):
    """Time from start until the current stays within the band around target, up to stop."""
    inside = (time >= start) & (time < stop)
    outside = inside & (np.abs(current - target) > BAND * abs(target))
    if not np.any(outside):
        return 0.0
    last = time[np.nonzero(outside)[0][-1]]
    if last > stop - SETTLED:
        raise WaveformError(f"the supply current has not settled by {stop:.4g} s")
    return last - start


def main(folder):
    columns = read(Path(folder) / "whole.txt", NAMES)
    time, current = columns["time"], columns["icc"]
    supply = columns["vcc"][-1]

    # an event's window closes where its edge leaves the old level, and recovery runs from mid-edge
    powered = crossing(time, columns["vcc"], 0.9 * supply, 0)
    burst_start, burst_stop, level = plateaus(time, columns["env"], least=10e-9)[0]
    rf_on = crossing(time, columns["env"], EDGE * level, 0)
    rf_off = crossing(time, columns["env"], 0.5 * level, burst_stop, rising=False)
    test_on = crossing(time, columns["test"], EDGE * supply, rf_off)
    test_rise = crossing(time, columns["test"], 0.5 * supply, rf_off)
    test_off = crossing(time, columns["test"], (1 - EDGE) * supply, test_rise, rising=False)
    test_fall = crossing(time, columns["test"], 0.5 * supply, test_rise, rising=False)

    normal = mean(time, current, rf_on - SETTLED, rf_on)
    tested = mean(time, current, test_off - SETTLED, test_off)

    begin, end = window(burst_stop, CYCLES)
    output = phasor(time, columns["rfout"], begin, end)
    figure("gain_db", power_dbm(output) - available_dbm(level))
    figure("pout_dbm", power_dbm(output))
    figure("startup_us", 1e6 * settling(time, current, powered, rf_on, normal))
    figure("recovery_rf_us", 1e6 * settling(time, current, rf_off, test_on, normal))
    figure("recovery_test_us", 1e6 * settling(time, current, test_rise, test_off, tested))
    figure("recovery_normal_us", 1e6 * settling(time, current, test_fall, time[-1], normal))
    figure("iq_ma", 1e3 * normal)
    figure("iq_test_ma", 1e3 * tested)


if __name__ == "__main__":
    command(main, "whole")
