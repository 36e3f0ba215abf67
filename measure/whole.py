from pathlib import Path

import numpy as np

from waveform import WaveformError, available_dbm, command, figure, mean, phasor, plateaus, power_dbm, read, window

POWER = ["vcc", "test", "icc"]
RF = ["env", "src", "rfout", "icc"]
BAND = 0.02
SETTLED = 0.3e-6
SETTLED_RF = 50e-9
SAME_STATE = 0.005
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


def settling(time, current, start, stop, target, settled=SETTLED):
    """Time from start until the current stays within the band around target, up to stop."""
    inside = (time >= start) & (time < stop)
    outside = inside & (np.abs(current - target) > BAND * abs(target))
    if not np.any(outside):
        return 0.0
    last = time[np.nonzero(outside)[0][-1]]
    if last > stop - settled:
        raise WaveformError(f"the supply current has not settled by {stop:.4g} s")
    return last - start


def power_up(folder):
    """Start-up and the test-mode cycle, from the run that ramps the supply."""
    columns = read(Path(folder) / "whole_power.txt", POWER)
    time, current = columns["time"], columns["icc"]
    supply = columns["vcc"][-1]

    # an event's window closes where its edge leaves the old level, and recovery runs from mid-edge
    powered = crossing(time, columns["vcc"], 0.9 * supply, 0)
    test_on = crossing(time, columns["test"], EDGE * supply, powered)
    test_rise = crossing(time, columns["test"], 0.5 * supply, powered)
    test_off = crossing(time, columns["test"], (1 - EDGE) * supply, test_rise, rising=False)
    test_fall = crossing(time, columns["test"], 0.5 * supply, test_rise, rising=False)

    normal = mean(time, current, test_on - SETTLED, test_on)
    tested = mean(time, current, test_off - SETTLED, test_off)
    figure("startup_us", 1e6 * settling(time, current, powered, test_on, normal))
    figure("recovery_test_us", 1e6 * settling(time, current, test_rise, test_off, tested))
    figure("recovery_normal_us", 1e6 * settling(time, current, test_fall, time[-1], normal))
    figure("iq_ma", 1e3 * normal)
    figure("iq_test_ma", 1e3 * tested)
    return mean(time, current, time[-1] - SETTLED, time[-1])


def burst(folder, settled_current):
    """Gain and recovery from the run that starts from the operating point."""
    columns = read(Path(folder) / "whole_rf.txt", RF)
    time, current = columns["time"], columns["icc"]
    burst_start, burst_stop, level = plateaus(time, columns["env"], least=10e-9)[0]
    rf_on = crossing(time, columns["env"], EDGE * level, 0)
    rf_off = crossing(time, columns["env"], 0.5 * level, burst_stop, rising=False)

    before = mean(time, current, 0, rf_on)
    if abs(before / settled_current - 1) > SAME_STATE:
        raise WaveformError(f"the burst starts from {1e3 * before:.4g} mA, not the {1e3 * settled_current:.4g} mA that power-up settled to")

    begin, end = window(burst_stop, CYCLES)
    output = phasor(time, columns["rfout"], begin, end)
    figure("gain_db", power_dbm(output) - available_dbm(level))
    figure("pout_dbm", power_dbm(output))
    figure("recovery_rf_us", 1e6 * settling(time, current, rf_off, time[-1], before, SETTLED_RF))


def main(folder):
    burst(folder, power_up(folder))


if __name__ == "__main__":
    command(main, "whole")
