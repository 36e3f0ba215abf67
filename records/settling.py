import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from record import CONFIG, RUNS, RecordError, literal, log, revision, run_folders, simulate, table, title, write  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))

from compression import compression_point, gain_expansion, phase_spread  # noqa: E402
from waveform import FREQUENCY, WaveformError, available_dbm, mean, phasor, plateaus, power_dbm, read  # noqa: E402

NAMES = ["env", "src", "rfout", "base", "x", "d4", "y", "icc"]
WAVEFORM = "settling.txt"
LEVELS = 29
CYCLES = 5
# read times into each level, ns; 5 and 7 are the compression bench's dwells before this record
READS = [3.0, 5.0, 7.0, 10.0, 14.0]
POINTS = [("tt", 27.0), ("fast", 125.0)]


def out_folder(corner, temperature):
    return RUNS / f"records-settling-{corner}{temperature:g}"


def ngspice_seconds(out):
    """Time from the deck's writing to the waveform's last write, for a run folder made earlier."""
    folders = run_folders(out, "settling")
    if len(folders) != 1 or not (folders[0] / WAVEFORM).is_file():
        raise RecordError(f"{out} holds no single finished settling run")
    return (folders[0] / WAVEFORM).stat().st_mtime - (folders[0] / "run.sp").stat().st_mtime


def levels(path):
    """Per held level: available input, and gain, phase and the mean base and return-gate voltages at each of READS."""
    columns = read(path, NAMES)
    time = columns["time"]
    rows = []
    for start, stop, amplitude in plateaus(time, columns["env"]):
        row = {"pin": available_dbm(amplitude), "gain": [], "phase": [], "base": [], "d4": []}
        for into in READS:
            end = min(start + into * 1e-9, stop)
            begin = end - CYCLES / FREQUENCY
            source = phasor(time, columns["src"], begin, end)
            output = phasor(time, columns["rfout"], begin, end)
            row["gain"].append(power_dbm(output) - row["pin"])
            row["phase"].append(float(np.degrees(np.angle(output / source))))
            row["base"].append(1e3 * mean(time, columns["base"], begin, end))
            row["d4"].append(1e3 * mean(time, columns["d4"], begin, end))
        rows.append(row)
    if len(rows) != LEVELS:
        raise WaveformError(f"{path.name}: {len(rows)} levels found, {LEVELS} driven")
    return rows


def figures(rows, read_index):
    """P1dB, gain expansion and AM-PM from the levels read at one of READS."""
    pin = np.array([row["pin"] for row in rows])
    gain = np.array([row["gain"][read_index] for row in rows])
    phase = np.degrees(np.unwrap(np.radians([row["phase"][read_index] for row in rows])))
    input_dbm, p1db = compression_point(pin, pin + gain)
    return {"p1db_dbm": p1db, "p1db_input_dbm": input_dbm, "gain_expansion_db": gain_expansion(pin, pin + gain, input_dbm),
            "ampm_deg": phase_spread(pin, phase, input_dbm)}


def document(results, commit, reread):
    sections = [
        title("Bias settling under a stepped tone"),
        "The compression bench reads every level over its last five carrier cycles, so a level that is still "
        "moving at its end reads the gain expansion short. This record holds each level of a 1 dB grid from "
        "-24 to 4 dBm of available input 14 ns, twice the compression bench's longest level, and reads gain, "
        "phase and Q1's mean base voltage at several times into each level. It drives scoutpa with the extracted "
        "pa_core at the corner's supply and VBC 0.25 V, with the compression bench's integration (trap, reltol 5e-5, 5 ps "
        "largest step), at the points where the sign-off run showed the largest residual slope (tt, 27 C) and "
        "the largest expansion (fast, 125 C).",
        "The last two columns of each level table give how far Q1's mean base and the return's gate D4 still move "
        "between 7 and 14 ns into the level. "
        + " ".join(f"At {corner}, {temperature:g} C the expansion read at 10 ns lies within "
                   f"{abs(figures(rows, 4)['gain_expansion_db'] - figures(rows, 3)['gain_expansion_db']):.3f} dB of the "
                   f"read at 14 ns." for (corner, temperature), (rows, _) in results.items()),
        f"The record comes from run folders build/run/records-settling-* at commit {commit} (deck records/settling.sp), "
        + ("written again by ``records/settling.py --reread`` from those folders, and doc/records/settling.log "
           "says how the runs were made." if reread else "made by ``make record-settling``."),
    ]
    for (corner, temperature), (rows, seconds) in results.items():
        summary = [[f"{into:g}"] + [f"{value:.3f}" for value in figures(rows, k).values()]
                   for k, into in enumerate(READS)]
        body = [[f"{row['pin']:.0f}"] + [f"{gain:.3f}" for gain in row["gain"]]
                + [f"{row['base'][-1] - row['base'][2]:+.2f}", f"{row['d4'][-1] - row['d4'][2]:+.2f}"] for row in rows]
        sections += [
            title(f"{corner}, {temperature:g} C", "-"),
            f"The run took {seconds / 60:.0f} min of wall time.",
            table(["Read at (ns)", "P1dB (dBm)", "Input P1dB (dBm)", "Expansion (dB)", "AM-PM (deg)"], summary),
            table(["Pin (dBm)"] + [f"Gain at {into:g} ns (dB)" for into in READS] + ["Base, 14 - 7 ns (mV)", "D4, 14 - 7 ns (mV)"], body),
        ]
    return "\n\n".join(sections)


def main():
    reread = sys.argv[1:] == ["--reread"]
    results = {}
    console_all = []
    status_all = 0
    start = time.monotonic()
    # the points run side by side, one core each
    if not reread:
        with ThreadPoolExecutor(max_workers=len(POINTS)) as pool:
            runs = list(pool.map(lambda point: simulate(
                [CONFIG, "settling", "--corner", point[0], "--at", f"temp={point[1]:g}"], out_folder(*point)), POINTS))
    for k, (corner, temperature) in enumerate(POINTS):
        out = out_folder(corner, temperature)
        try:
            if reread:
                status, console, command = 0, "", f"reread of {out.relative_to(RUNS.parent.parent)}"
                seconds = ngspice_seconds(out)
            else:
                status, console, seconds, command = runs[k]
            console_all.append(f"{command}\nexit status {status}, {seconds:.0f} s\n{console}")
            if status != 0:
                raise RecordError(f"signoff sim exited with status {status}")
            folders = run_folders(out, "settling")
            if len(folders) != 1:
                raise RecordError(f"{out}/spec/settling holds {len(folders)} run folders, one expected")
            results[(corner, temperature)] = (levels(folders[0] / WAVEFORM), seconds)
        except (RecordError, WaveformError, OSError, ValueError) as error:
            status_all = 1
            console_all.append(f"{corner}, {temperature:g} C: {error}")
    text = "\n".join(console_all)
    # --reread writes the record again from the run folders and keeps the log of the runs
    if not reread:
        log("settling", "make record-settling", status_all, time.monotonic() - start, text)
    if status_all:
        write("settling.rst", "\n\n".join([title("Bias settling under a stepped tone"),
                                           f"The record failed at commit {revision()}, so it holds no result.",
                                           literal(text)]))
        sys.exit("record-settling: failed, see doc/records/settling.log")
    write("settling.rst", document(results, revision(), reread))


if __name__ == "__main__":
    main()
