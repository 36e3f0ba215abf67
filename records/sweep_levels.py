import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

from compression import at_drive, compression_point, harmonic, phase_spread  # noqa: E402
from waveform import (WaveformError, available_dbm, command, figure, mean, phasor, plateaus,  # noqa: E402
                      power_dbm, read, window)

NAMES = ["env", "src", "rfout", "base", "icc"]
WAVEFORM = "fine_sweep.txt"
LEVELS = 33
CYCLES = 5


def levels(path):
    """One row per held level: available input, output power, gain, phase, harmonics, supply current and base voltage."""
    columns = read(path, NAMES)
    time = columns["time"]
    rows = []
    for _, stop, amplitude in plateaus(time, columns["env"]):
        begin, end = window(stop, CYCLES)
        source = phasor(time, columns["src"], begin, end)
        output = phasor(time, columns["rfout"], begin, end)
        row = {"pin": available_dbm(amplitude), "pout": power_dbm(output),
               "phase": float(np.degrees(np.angle(output / source)))}
        row["gain"] = row["pout"] - row["pin"]
        for order in (2, 3):
            row[f"h{order}"] = 20 * np.log10(abs(harmonic(time, columns["rfout"], begin, end, order)) / abs(output))
        row["icc"] = 1e3 * mean(time, columns["icc"], begin, end)
        row["base"] = mean(time, columns["base"], begin, end)
        rows.append(row)
    if len(rows) != LEVELS:
        raise WaveformError(f"{path.name}: {len(rows)} levels found, {LEVELS} driven")
    return rows


def summary(rows):
    """P1dB and the figures at and up to it, from the held levels."""
    column = {name: np.array([row[name] for row in rows]) for name in rows[0]}
    pin = column["pin"]
    input_dbm, p1db = compression_point(pin, column["pout"])
    phase = np.degrees(np.unwrap(np.radians(column["phase"])))
    return {
        "gain_ss_db": column["gain"][0],
        "p1db_dbm": p1db,
        "p1db_input_dbm": input_dbm,
        "psat_dbm": column["pout"].max(),
        "psat_input_dbm": pin[np.argmax(column["pout"])],
        "gain_peak_db": column["gain"].max(),
        "gain_peak_input_dbm": pin[np.argmax(column["gain"])],
        "ampm_deg": phase_spread(pin, phase, input_dbm),
        "harmonic2_dbc": at_drive(pin, column["h2"], input_dbm),
        "harmonic3_dbc": at_drive(pin, column["h3"], input_dbm),
        "icc_low_drive_ma": column["icc"][0],
        "icc_p1db_ma": at_drive(pin, column["icc"], input_dbm),
    }


def main(folder):
    for name, value in summary(levels(Path(folder) / WAVEFORM)).items():
        figure(name, value)


if __name__ == "__main__":
    command(main, "sweep_levels")
