import os
from pathlib import Path

import numpy as np

from waveform import (FREQUENCY, SAMPLES_PER_CYCLE, WaveformError, command, available_dbm, figure, mean, peak, phasor,
                      plateaus, power_dbm, read, window)

NAMES = ["env", "src", "rfout", "rfoutplain", "base", "baseplain", "out", "mid", "cbb", "iref", "y",
         "icc", "iccplain", "i2", "iy", "iret"]
CYCLES = 5
BOLTZMANN_OVER_Q = 8.617333e-5
LIFT_OUTPUT_DBM = 6.0
BACKOFF_DB = 3.0


def compression_point(pin, pout):
    """Input and output power where the gain first falls 1 dB below its value at the lowest drive."""
    gain = np.asarray(pout) - np.asarray(pin)
    target = gain[0] - 1
    below = np.nonzero(gain < target)[0]
    if len(below) == 0:
        raise WaveformError("the gain never falls 1 dB below its small-signal value in the sweep")
    k = below[0]
    share = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
    input_dbm = pin[k - 1] + share * (pin[k] - pin[k - 1])
    return input_dbm, input_dbm + target


def at_drive(pin, values, input_dbm):
    """A level quantity interpolated at an input power inside the sweep."""
    return float(np.interp(input_dbm, pin, values))


def at_output(pout, values, output_dbm, input_limit, pin):
    """A level quantity interpolated at an output power, over the drives up to input_limit."""
    inside = [k for k, drive in enumerate(pin) if drive <= input_limit]
    levels = np.asarray(pout)[inside]
    if not levels[0] <= output_dbm <= levels[-1] or np.any(np.diff(levels) <= 0):
        raise WaveformError(f"{output_dbm} dBm of output is not inside the rising part of the sweep")
    return float(np.interp(output_dbm, levels, np.asarray(values)[inside]))


def at_backoff(pin, values, input_dbm, backoff=BACKOFF_DB):
    """A level quantity interpolated against input power, backoff dB below input_dbm."""
    drive = input_dbm - backoff
    if not pin[0] <= drive <= pin[-1]:
        raise WaveformError(f"{drive:.2f} dBm of input, {backoff} dB below P1dB, is outside the swept "
                            f"{pin[0]:.2f} to {pin[-1]:.2f} dBm")
    return at_drive(pin, values, drive)


def harmonic(time, signal, start, stop, order):
    """Complex amplitude of harmonic `order` of the tone over [start, stop], a whole number of cycles."""
    count = int(round((stop - start) * FREQUENCY))
    if count < 1 or start < time[0] or stop > time[-1]:
        raise WaveformError(f"window {start:.4g} to {stop:.4g} s is not inside the run")
    grid = np.linspace(start, stop, count * SAMPLES_PER_CYCLE, endpoint=False)
    values = np.interp(grid, time, signal)
    return 2 * np.mean(values * np.exp(-2j * np.pi * order * FREQUENCY * grid))


def nearest_level(pin, input_dbm):
    """Index of the held level whose input power lies nearest input_dbm."""
    return int(np.argmin(np.abs(np.asarray(pin) - input_dbm)))


def largest_up_to(pin, values, input_dbm):
    """Largest of a level quantity over the drives up to input_dbm, the value interpolated there included."""
    inside = [value for drive, value in zip(pin, values) if drive <= input_dbm]
    inside.append(at_drive(pin, values, input_dbm))
    return max(inside)


def gain_expansion(pin, pout, input_dbm):
    """Largest rise of the gain above its value at the lowest drive, over the drives up to input_dbm."""
    gain = np.asarray(pout) - np.asarray(pin)
    return largest_up_to(pin, gain - gain[0], input_dbm)


def phase_spread(pin, phase, input_dbm):
    """Largest phase departure from the lowest drive, over the drives up to input_dbm."""
    relative = (np.asarray(phase) - phase[0] + 180) % 360 - 180
    inside = [abs(value) for drive, value in zip(pin, relative) if drive <= input_dbm]
    inside.append(abs(at_drive(pin, relative, input_dbm)))
    return max(inside)


def levels(columns):
    """Per held level of the source: its available power and the quantities the figures need."""
    time = columns["time"]
    rows = []
    for start, stop, amplitude in plateaus(time, columns["env"]):
        begin, end = window(stop, CYCLES)
        source = phasor(time, columns["src"], begin, end)
        output = phasor(time, columns["rfout"], begin, end)
        plain = phasor(time, columns["rfoutplain"], begin, end)
        row = {"pin": available_dbm(amplitude), "pout": power_dbm(output), "pout_plain": power_dbm(plain),
               "phase": np.degrees(np.angle(output / source))}
        for order in (2, 3):
            row[f"harmonic{order}_dbc"] = 20 * np.log10(abs(harmonic(time, columns["rfout"], begin, end, order)) / abs(output))
        for name in ("base", "baseplain", "icc", "iccplain", "i2", "iy", "iret", "iref", "y"):
            row[name] = mean(time, columns[name], begin, end)
        for name, high, low in (("vce", "out", "mid"), ("vcb", "out", "cbb")):
            row[name] = peak(time, columns[high] - columns[low], start, stop)
        rows.append(row)
    if len(rows) < 4:
        raise WaveformError(f"only {len(rows)} levels found in the sweep")
    return rows


def loop_gain(row, temperature):
    """Return ratio of the share loop: q3 feed into the return, over the x diode and the share resistor."""
    thermal = BOLTZMANN_OVER_Q * (temperature + 273.15)
    share = (row["iref"] - row["y"]) / row["iy"]
    return row["iret"] / row["iy"] * (thermal / row["i2"]) / (share + thermal / row["iy"])


def main(folder):
    rows = levels(read(Path(folder) / "compression.txt", NAMES))
    column = {name: np.array([row[name] for row in rows]) for name in rows[0]}
    pin = column["pin"]
    temperature = float(os.environ.get("SIGNOFF_TEMP", 27))

    input_dbm, p1db = compression_point(pin, column["pout"])
    plain_input_dbm, p1db_plain = compression_point(pin, column["pout_plain"])
    figure("gain_ss_db", column["pout"][0] - pin[0])
    figure("p1db_dbm", p1db)
    figure("p1db_input_dbm", input_dbm)
    figure("psat_dbm", column["pout"].max())
    figure("ampm_deg", phase_spread(pin, column["phase"], input_dbm))
    figure("gain_expansion_db", gain_expansion(pin, column["pout"], input_dbm))
    figure("p1db_plain_dbm", p1db_plain)
    figure("p1db_gain_db", p1db - p1db_plain)
    figure("base_lift_mv", 1e3 * (at_output(column["pout"], column["base"], LIFT_OUTPUT_DBM, input_dbm, pin) - column["base"][0]))
    figure("base_lift_plain_mv", 1e3 * (at_output(column["pout_plain"], column["baseplain"], LIFT_OUTPUT_DBM, plain_input_dbm, pin)
                                         - column["baseplain"][0]))
    nearest = nearest_level(pin, input_dbm)
    figure("harmonic_pout_dbm", column["pout"][nearest])
    figure("harmonic2_dbc", column["harmonic2_dbc"][nearest])
    figure("harmonic3_dbc", column["harmonic3_dbc"][nearest])
    figure("harmonic2_max_dbc", largest_up_to(pin, column["harmonic2_dbc"], input_dbm))
    figure("harmonic3_max_dbc", largest_up_to(pin, column["harmonic3_dbc"], input_dbm))
    figure("icc_backoff_ma", 1e3 * at_backoff(pin, column["icc"], input_dbm))
    figure("vce_peak_v", column["vce"].max())
    figure("vcb_peak_v", column["vcb"].max())
    figure("icc_low_drive_ma", 1e3 * column["icc"][0])
    figure("icc_low_drive_plain_ma", 1e3 * column["iccplain"][0])
    figure("return_ratio_max", column["iret"].max() / column["iret"][0])
    figure("loop_gain_max", max(loop_gain(row, temperature) for row in rows))


if __name__ == "__main__":
    command(main, "compression")
