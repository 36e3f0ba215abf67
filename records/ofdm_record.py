import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import ofdm  # noqa: E402
from model.amplifier import Amplifier  # noqa: E402
from fine_sweep import OUT as SWEEP_OUT, waveform_path  # noqa: E402
from record import DOC, RecordError, log, revision, table, title, write  # noqa: E402
from sweep_levels import levels  # noqa: E402
from waveform import WaveformError  # noqa: E402

SYMBOLS = 2000
BACKOFFS_DB = [0, 1, 2, 3, 4, 6, 8]
REFERENCE_DB = 3
EVM_LIMIT_PCT = 4


def use_symbols(count):
    """Set the stream length of model.ofdm and drop its cached stream, which is built from that length."""
    ofdm.SYMBOLS = count
    ofdm._stream.cache_clear()


def points(amplifier):
    """One row per back-off: average input and output, peak margin, EVM and ACPR of the stream."""
    crest = ofdm.crest_factor_db()
    rows = []
    for backoff in BACKOFFS_DB:
        average_input = ofdm.backoff_input_dbm(amplifier, backoff)
        rows.append({"backoff": backoff, "input": average_input,
                     "output": ofdm.average_output_dbm(amplifier, average_input),
                     "margin": amplifier.top_dbm - (average_input + crest),
                     "evm": ofdm.evm_pct(amplifier, average_input),
                     "acpr": ofdm.acpr_db(amplifier, average_input)})
    return rows, crest


def reference(amplifier, count):
    """EVM and ACPR at the reference back-off with a stream of count symbols."""
    use_symbols(count)
    average_input = ofdm.backoff_input_dbm(amplifier, REFERENCE_DB)
    return ofdm.evm_pct(amplifier, average_input), ofdm.acpr_db(amplifier, average_input), ofdm.crest_factor_db()


def spoken(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def parameters(crest):
    used = len(ofdm.SUBCARRIERS)
    return [
        ["Modulation", "64-QAM on every used subcarrier"],
        ["Channel", f"{ofdm.CHANNEL_HZ / 1e6:g} MHz, sampled at {ofdm.BASE_RATE_HZ / 1e6:g} MHz"],
        ["FFT", f"{ofdm.FFT_SIZE} points, {used} used subcarriers, no DC"],
        ["Cyclic prefix", f"{ofdm.CYCLIC_PREFIX} samples, symbol edges tapered over {ofdm.TAPER} samples"],
        ["Oversampling", f"{ofdm.OVERSAMPLING} times ({ofdm.SAMPLE_RATE_HZ / 1e6:g} MHz)"],
        ["Record", f"{SYMBOLS} symbols, seed {ofdm.SEED}"],
        ["Crest factor", f"{crest:.2f} dB (peak to average of the {SYMBOLS}-symbol stream)"],
        ["ACPR", f"worse adjacent {ofdm.CHANNEL_HZ / 1e6:g} MHz channel at {ofdm.CHANNEL_HZ / 1e6:g} MHz offset, "
                 f"Welch, Hann, {ofdm.WELCH_SEGMENT} points"],
        ["Back-off", "average output below the single-tone output P1dB of the model"],
    ]


def document(amplifier, rows, crest, short, long, path, seconds):
    pin_1db, pout_1db = amplifier.p1db()
    body = [[f"{row['backoff']:g}", f"{row['input']:.2f}", f"{row['output']:.2f}", f"{row['margin']:.2f}",
             f"{row['evm']:.2f}", f"{row['acpr']:.1f}"] for row in rows]
    at_reference = next(row for row in rows if row["backoff"] == REFERENCE_DB)
    clipped = [f"{row['backoff']:g}" for row in rows if row["margin"] < 0]
    clip_text = ("The stream's peaks stay inside the fitted range at every back-off."
                 if not clipped else
                 f"At {spoken(clipped)} dB of back-off the stream's peaks pass the top level of the sweep "
                 f"({amplifier.top_dbm:.2f} dBm), where the model holds the top level's output amplitude and phase, "
                 "so those rows rest on that clip rather than on simulated levels.")
    return "\n\n".join([
        title("OFDM record"),
        "The behavioural model (a memoryless AM-AM and AM-PM spline against available input power) is fitted to the "
        f"{len(amplifier.levels_dbm)} levels of the fine power sweep of the extracted core at tt, 1.5 V and 27 C. "
        f"A 64-QAM OFDM stream of {SYMBOLS} symbols is passed through it at several back-off levels, and EVM and ACPR are "
        "read from the output envelope. "
        f"The fitted model has its output P1dB at {pout_1db:.2f} dBm ({pin_1db:.2f} dBm of available input) and "
        f"a small-signal gain of {amplifier.small_signal_gain_db():.2f} dB.",
        f"EVM at {REFERENCE_DB} dB back-off is {at_reference['evm']:.2f} % and ACPR is {at_reference['acpr']:.1f} dB. "
        f"The stretch row evm asks for at most {EVM_LIMIT_PCT:g} %, which the model "
        + ("meets." if at_reference["evm"] <= EVM_LIMIT_PCT else "misses by a wide margin."
           if at_reference["evm"] > 2 * EVM_LIMIT_PCT else "misses."),
        title("Results", "-"),
        "Back-off is that of the average output below the single-tone output P1dB. "
        "Peak margin is the top level of the sweep less the stream's peak input, and a negative margin means that "
        "the peaks reach the model's clip.",
        table(["Back-off (dB)", "Average input (dBm)", "Average output (dBm)", "Peak margin (dB)", "EVM (%)",
               "ACPR (dB)"], body),
        clip_text,
        f"The fitted gain rises by {np.max(amplifier.level_gain_db) - amplifier.small_signal_gain_db():.2f} dB above "
        f"its small-signal value up to {amplifier.levels_dbm[np.argmax(amplifier.level_gain_db)]:.0f} dBm of input "
        "before it compresses, so the stream meets AM-AM and AM-PM distortion at every back-off in the table, "
        "not only near P1dB.",
        f"The same model with the {short[3]}-symbol stream of the model testbench gives {short[0]:.2f} % and "
        f"{short[1]:.1f} dB at {REFERENCE_DB} dB back-off (crest factor {short[2]:.2f} dB), against "
        f"{long[0]:.2f} % and {long[1]:.1f} dB with {SYMBOLS} symbols.",
        "EVM is the rms error over all used subcarriers after the best complex linear gain is removed. "
        "The output noise floor is not added, so the figures hold distortion alone. "
        "At the noise floor of about -154 dBm/Hz that the model testbench reports at tt, the noise in the used band "
        "lies more than 85 dB below the average output at every back-off in the table and would not change the EVM in the second decimal.",
        title("Stream", "-"),
        table(["Parameter", "Value"], parameters(crest)),
        title("Run", "-"),
        f"The record was made by ``make record-ofdm`` at commit {revision()} in {seconds:.0f} s. "
        f"It read {path.relative_to(ROOT)}, the waveform of run folder build/run/{SWEEP_OUT.name} "
        f"that ``make record-sweep`` left at commit {sweep_commit()}. No simulation is run here.",
    ])


def sweep_commit():
    found = re.search(r"^commit: (.*)$", (DOC / "fine_sweep.log").read_text(), re.M) if (DOC / "fine_sweep.log").exists() else None
    return found[1] if found else "unknown (no fine_sweep.log)"


def failure(error):
    return "\n\n".join([
        title("OFDM record"),
        "The OFDM record of the model fitted to the fine power sweep failed, so this record holds no result. "
        f"It was run at commit {revision()} by ``make record-ofdm``.",
        title("Failure", "-"),
        f"Error: {error}",
    ])


def main():
    start = time.monotonic()
    command = "build/venv/bin/python records/ofdm_record.py"
    try:
        path = waveform_path()
        sweep = np.array([[row["pin"], row["pout"], row["phase"]] for row in levels(path)])
        amplifier = Amplifier.fit(sweep[:, 0], sweep[:, 1], sweep[:, 2]).limited()

        bench_symbols = ofdm.SYMBOLS
        short = (*reference(amplifier, bench_symbols), bench_symbols)
        use_symbols(SYMBOLS)
        rows, crest = points(amplifier)
        long = reference(amplifier, SYMBOLS)
        seconds = time.monotonic() - start
        text = document(amplifier, rows, crest, short, long, path, seconds)
    except (RecordError, WaveformError, OSError, ValueError) as error:
        seconds = time.monotonic() - start
        write("ofdm.rst", failure(error))
        log("ofdm", command, 1, seconds, f"record-ofdm: {error}")
        sys.exit(f"record-ofdm: {error}")

    write("ofdm.rst", text)
    lines = [f"{row['backoff']:g} dB: input {row['input']:.3f} dBm, output {row['output']:.3f} dBm, "
             f"peak margin {row['margin']:.3f} dB, evm {row['evm']:.4f} %, acpr {row['acpr']:.3f} dB" for row in rows]
    lines.append(f"{short[3]} symbols at {REFERENCE_DB} dB: evm {short[0]:.4f} %, acpr {short[1]:.3f} dB")
    log("ofdm", command, 0, seconds, "\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
