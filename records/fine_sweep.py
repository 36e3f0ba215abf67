import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from record import RUNS, CONFIG, DOC, RecordError, literal, log, revision, run_folders, simulate, table, title, write  # noqa: E402
from sweep_levels import WAVEFORM, levels, summary  # noqa: E402
from waveform import WaveformError  # noqa: E402

OUT = RUNS / "records-sweep"
PICTURE_BYTES = 60_000


def waveform_path(out=OUT):
    """The fine sweep's waveform file in its single run folder."""
    folders = run_folders(out, "fine_sweep")
    if len(folders) != 1:
        raise RecordError(f"{out}/spec/fine_sweep holds {len(folders)} run folders, one expected")
    path = folders[0] / WAVEFORM
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    return path


def picture(rows, figures, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    pin = np.array([row["pin"] for row in rows])
    phase = np.degrees(np.unwrap(np.radians([row["phase"] for row in rows])))
    fig, (left, right) = plt.subplots(1, 2, figsize=(7.5, 3), dpi=90)
    left.plot(pin, [row["pout"] for row in rows], "o-", markersize=3, label="Pout")
    left.axvline(figures["p1db_input_dbm"], color="grey", linestyle=":", linewidth=1)
    left.set_xlabel("available input (dBm)")
    left.set_ylabel("output (dBm)")
    gain = left.twinx()
    gain.plot(pin, [row["gain"] for row in rows], "s-", color="tab:red", markersize=3)
    gain.set_ylabel("gain (dB)", color="tab:red")
    right.plot(pin, phase - phase[0], "o-", markersize=3)
    right.axvline(figures["p1db_input_dbm"], color="grey", linestyle=":", linewidth=1)
    right.set_xlabel("available input (dBm)")
    right.set_ylabel("phase change (deg)")
    for axes in (left, right):
        axes.grid(alpha=0.3)
    fig.suptitle("extracted core, tt, 27 C, run records-sweep", fontsize=9)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    if path.stat().st_size > PICTURE_BYTES:
        raise RecordError(f"{path.name} is {path.stat().st_size} bytes, more than {PICTURE_BYTES}")


def document(rows, figures, seconds, commit):
    phase = np.degrees(np.unwrap(np.radians([row["phase"] for row in rows])))
    body = [[f"{row['pin']:.2f}", f"{row['pout']:.2f}", f"{row['gain']:.2f}", f"{value - phase[0]:.2f}",
             f"{row['h2']:.1f}", f"{row['h3']:.1f}", f"{row['icc']:.2f}"] for row, value in zip(rows, phase)]
    results = [
        ["small-signal gain (lowest level)", f"{figures['gain_ss_db']:.2f} dB"],
        ["largest gain", f"{figures['gain_peak_db']:.2f} dB at {figures['gain_peak_input_dbm']:.0f} dBm in"],
        ["output P1dB", f"{figures['p1db_dbm']:.2f} dBm"],
        ["input P1dB (available)", f"{figures['p1db_input_dbm']:.2f} dBm"],
        ["Psat (highest output in the sweep)", f"{figures['psat_dbm']:.2f} dBm at {figures['psat_input_dbm']:.0f} dBm in"],
        ["AM-PM up to P1dB", f"{figures['ampm_deg']:.2f} deg"],
        ["second harmonic at P1dB", f"{figures['harmonic2_dbc']:.1f} dBc"],
        ["third harmonic at P1dB", f"{figures['harmonic3_dbc']:.1f} dBc"],
        ["supply current, lowest level", f"{figures['icc_low_drive_ma']:.2f} mA"],
        ["supply current at P1dB", f"{figures['icc_p1db_ma']:.2f} mA"],
    ]
    return "\n\n".join([
        title("Fine power sweep"),
        "The sweep drives scoutpa with the extracted layout of pa_core (schematics of pa_bias_ref, pa_opamp, "
        "pa_detector and the coils) at the tt corner, 1.5 V and 27 C, with VBC at 0.25 V. "
        "A 2.45 GHz tone behind 50 ohm steps in 1 dB from -24 to 8 dBm of available input power into a 50 ohm load. "
        "Each level below -4 dBm is held 7 ns and every other level 5 ns, because the bias settles slowest at low drive. "
        "The transient uses Gear integration, KLU, reltol 5e-5 and a 16 ps largest step.",
        f"The record comes from run folder build/run/records-sweep at commit {commit}, "
        f"made by ``make record-sweep`` (deck records/fine_sweep.sp, {seconds / 60:.0f} min of wall time).",
        title("Results", "-"),
        table(["Quantity", "Value"], results),
        "Every level is read over its last five carrier cycles. "
        "P1dB is where the gain first falls 1 dB below its value at the lowest level, interpolated linearly between levels, "
        "and the harmonics at P1dB are interpolated there in the same way. "
        "AM-PM is the largest phase change from the lowest level up to the P1dB input.",
        f"Note that the gain of the class-AB stage first rises with drive, by {figures['gain_peak_db'] - figures['gain_ss_db']:.2f} dB "
        f"up to {figures['gain_peak_input_dbm']:.0f} dBm of input, before it compresses. "
        "P1dB is still taken against the gain at the lowest level.",
        ".. image:: fine_sweep.png\n   :alt: output power, gain and phase change against available input power",
        title("Levels", "-"),
        "Phase is the output's phase against the source, relative to the lowest level.",
        table(["Pin (dBm)", "Pout (dBm)", "Gain (dB)", "Phase (deg)", "H2 (dBc)", "H3 (dBc)", "ICC (mA)"], body),
    ])


def failure(error, command, console):
    return "\n\n".join([
        title("Fine power sweep"),
        "The sweep of the extracted core at tt, 1.5 V and 27 C, -24 to 8 dBm of available input in 1 dB steps, "
        f"failed, so this record holds no result. It was run at commit {revision()} into build/run/records-sweep "
        "by ``make record-sweep``.",
        title("Failure", "-"),
        f"Command: ``{command}``",
        f"Error: {error}",
        literal(console),
    ])


def earlier_commit():
    """The commit that the last run's log names."""
    return re.search(r"^commit: (.*)$", (DOC / "fine_sweep.log").read_text(), re.M)[1]


def earlier_run():
    """Status, console, wall seconds and command of the last run, from its log, to write the record again."""
    text = (DOC / "fine_sweep.log").read_text()
    command = re.search(r"^command: (.*)$", text, re.M)[1]
    status = int(re.search(r"^exit status: (\d+)$", text, re.M)[1])
    seconds = float(re.search(r"^wall time: ([0-9.]+) s$", text, re.M)[1])
    console = text.split("\n\n", 1)[1] if "\n\n" in text else ""
    return status, console, seconds, command


def main():
    # --reread writes the record again from the last run without simulating
    reread = sys.argv[1:] == ["--reread"]
    (DOC / "fine_sweep.png").unlink(missing_ok=True)
    if reread:
        status, console, seconds, command = earlier_run()
    else:
        status, console, seconds, command = simulate([CONFIG, "fine_sweep", "--corner", "tt", "--at", "temp=27"], OUT)
    post = ""
    try:
        path = waveform_path()
        post_log = path.parent / "post.log"
        post = post_log.read_text(errors="replace") if post_log.exists() else "no post.log"
        if status != 0:
            raise RecordError(f"signoff sim exited with status {status}")
        rows = levels(path)
        figures = summary(rows)
        picture(rows, figures, DOC / "fine_sweep.png")
        commit = earlier_commit() if reread else revision()
        write("fine_sweep.rst", document(rows, figures, seconds, commit))
    except (RecordError, WaveformError, OSError, ValueError) as error:
        write("fine_sweep.rst", failure(error, command, console + "\n" + post))
        if not reread:
            log("fine_sweep", command, status, seconds, console, post)
        sys.exit(f"record-sweep: {error}")
    if not reread:
        log("fine_sweep", command, status, seconds, console, post)


if __name__ == "__main__":
    main()
