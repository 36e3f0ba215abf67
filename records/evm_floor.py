"""EVM floor of ideal memoryless limiters with the model bench's OFDM stream; writes doc/records/evm_floor.rst."""
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from model import ofdm  # noqa: E402
from model.amplifier import amplitude_from_dbm  # noqa: E402
from model.limiter import Clipper, Rapp, Shaped, clipped_gaussian  # noqa: E402
from record import log, revision, table, title, write  # noqa: E402

SMOOTHNESS = [1, 2, 3, 5, 10]
BACKOFF_DB = 3
EVM_LIMIT_PCT = 4
REVIEW_PCT = {1: "5.0", 10: "13"}
# other streams: the bench's seed and length, two more seeds, and a ten times longer record
STREAMS = [(ofdm.SEED, ofdm.SYMBOLS), (1, ofdm.SYMBOLS), (2, ofdm.SYMBOLS), (ofdm.SEED, 10 * ofdm.SYMBOLS)]
# curves whose gain steps down to a plateau, as (step dB, smoothness); the knee sits KNEE_BELOW_DB under the
# P1dB drive and the plateau is read from PLATEAU_BELOW_DB under it up to P1dB
SHAPES = [(0.8, 2), (0.9, 2), (0.95, 2), (0.8, 3), (0.9, 3), (0.95, 3)]
KNEE_BELOW_DB = 28
PLATEAU_BELOW_DB = 20
KNEE_WIDTH_DB = 1.5


def use_stream(seed, symbols):
    ofdm.SEED, ofdm.SYMBOLS = seed, symbols
    ofdm._stream.cache_clear()


def input_reference_evm_pct(limiter):
    """EVM with the average input 3 dB below the input P1dB, instead of the average output below the output P1dB."""
    return ofdm.evm_pct(limiter, limiter.p1db()[0] - BACKOFF_DB)


def small_signal_reference_evm_pct(limiter, average_input_dbm):
    """EVM against the small-signal gain instead of the best linear gain."""
    _, symbols = ofdm.stream()
    received = ofdm.demodulate(ofdm._output(limiter, average_input_dbm, None, None))
    ideal = ofdm.demodulate(ofdm._output(lambda x: x, average_input_dbm, None, None))
    error = received - ideal
    return float(100 * np.sqrt(np.sum(np.abs(error) ** 2) / np.sum(np.abs(ideal) ** 2)))


def rows():
    use_stream(*STREAMS[0])
    found = []
    for smoothness in SMOOTHNESS:
        limiter = Rapp(smoothness)
        pin_1db, pout_1db = limiter.p1db()
        average_input = ofdm.backoff_input_dbm(limiter, BACKOFF_DB)
        total, _ = ofdm.distortion_pct(limiter, average_input)
        found.append({"p": smoothness, "pin": pin_1db, "pout": pout_1db, "input": average_input,
                      "evm": ofdm.evm_pct(limiter, average_input), "total": total,
                      "input_ref": input_reference_evm_pct(limiter),
                      "small_ref": small_signal_reference_evm_pct(limiter, average_input)})
    return found


def shaped_rows():
    use_stream(*STREAMS[0])
    found = []
    for step, smoothness in SHAPES:
        # the knee follows the P1dB drive, which the step itself moves
        knee = 0.0
        for _ in range(3):
            curve = Shaped(step, knee, smoothness, width_db=KNEE_WIDTH_DB)
            knee = curve.p1db()[0] - KNEE_BELOW_DB
        curve = Shaped(step, knee, smoothness, width_db=KNEE_WIDTH_DB)
        pin_1db, pout_1db = curve.p1db()
        plateau = [curve.gain_db(level) for level in np.arange(pin_1db - PLATEAU_BELOW_DB, pin_1db, 0.05)]
        small = curve.gain_db(knee - 20)
        average_input = ofdm.backoff_input_dbm(curve, BACKOFF_DB)
        found.append({"step": step, "p": smoothness, "pin": pin_1db, "pout": pout_1db,
                      "spread": max(plateau) - min(plateau), "plateau": small - max(plateau),
                      "evm": ofdm.evm_pct(curve, average_input)})
    return found


def clipper_check():
    """The ideal clipper on the stream against Bussgang's closed form for a complex Gaussian envelope."""
    use_stream(*STREAMS[0])
    clipper = Clipper()
    average_input = ofdm.backoff_input_dbm(clipper, BACKOFF_DB)
    total, gain = ofdm.distortion_pct(clipper, average_input)
    ratio = float(amplitude_from_dbm(20.0) / np.sqrt(2 * 50 * 1e-3 * 10 ** (average_input / 10)))
    alpha, distortion = clipped_gaussian(ratio)
    return {"ratio": ratio, "gain": gain, "alpha": alpha, "total": total, "closed": 100 * np.sqrt(distortion),
            "evm": ofdm.evm_pct(clipper, average_input)}


def stream_rows():
    found = []
    for seed, symbols in STREAMS:
        use_stream(seed, symbols)
        evm = [ofdm.evm_pct(Rapp(p), ofdm.backoff_input_dbm(Rapp(p), BACKOFF_DB)) for p in (SMOOTHNESS[0], SMOOTHNESS[-1])]
        found.append({"seed": seed, "symbols": symbols, "crest": ofdm.crest_factor_db(), "evm": evm})
    use_stream(*STREAMS[0])
    return found


def document(limiters, clipper, streams, shaped, seconds):
    low, high = limiters[0], limiters[-1]
    body = [[f"{row['p']:g}", f"{row['pin']:.2f}", f"{row['pout']:.2f}", f"{row['input']:.2f}", f"{row['evm']:.2f}",
             f"{row['total']:.2f}", f"{row['input_ref']:.2f}", f"{row['small_ref']:.2f}"] for row in limiters]
    variants = [[str(row["seed"]), str(row["symbols"]), f"{row['crest']:.2f}", f"{row['evm'][0]:.2f}",
                 f"{row['evm'][1]:.2f}"] for row in streams]
    spread = [max(row["evm"][k] for row in streams) - min(row["evm"][k] for row in streams) for k in (0, 1)]
    shift = max(abs(row["input_ref"] - row["evm"]) for row in limiters)
    above = all(row["evm"] > EVM_LIMIT_PCT for row in limiters)
    return "\n\n".join([
        title("EVM floor of ideal limiters"),
        f"The model bench's 64-QAM OFDM stream ({ofdm.SYMBOLS} symbols, seed {ofdm.SEED}, crest factor "
        f"{streams[0]['crest']:.2f} dB) is passed through ideal memoryless limiters of Rapp's form with no AM-PM, "
        f"smoothness {', '.join(str(p) for p in SMOOTHNESS)}, with the model bench's own code (model/ofdm.py). "
        f"Each is read at {BACKOFF_DB} dB back-off from its own output P1dB, as the evm row is: the average output "
        f"{BACKOFF_DB} dB below the single-tone output P1dB, and EVM over the used subcarriers after the best complex "
        "linear gain is removed. No noise is added.",
        f"The EVM at {BACKOFF_DB} dB back-off is {low['evm']:.2f} % for smoothness {low['p']:g} and {high['evm']:.2f} % "
        f"for smoothness {high['p']:g}. "
        + (f"Every limiter is above the evm row's {EVM_LIMIT_PCT:g} %, so no curve that is flat from small signal up "
           "to compression meets the row with this stream." if above else
           f"Not every limiter is above the evm row's {EVM_LIMIT_PCT:g} %."),
        "That holds for Rapp's family alone. A curve whose gain steps down by most of a dB to a plateau well below "
        f"compression can meet it ({sum(row['evm'] <= EVM_LIMIT_PCT for row in shaped)} of the {len(shaped)} curves "
        f"in the section below, from {min(row['evm'] for row in shaped):.2f} %), because the 1 dB criterion then "
        "places P1dB only a tenth of a dB into the compression.",
        title("Limiters", "-"),
        "Input and output P1dB are those of the limiter with a saturated output of 20 dBm and unity gain. "
        "Total is the error of the whole sampled output, in band and out of band, after the best linear gain. "
        f"Input reference puts the average input {BACKOFF_DB} dB below the input P1dB instead. "
        "Small-signal reference takes the error against the limiter's small-signal gain instead of the best linear gain.",
        table(["Smoothness", "Input P1dB (dBm)", "Output P1dB (dBm)", "Average input (dBm)", "EVM (%)", "Total (%)",
               "Input reference (%)", "Small-signal reference (%)"], body),
        title("Curves with a plateau", "-"),
        f"Each curve is the product of a Rapp limiter (saturated output 20 dBm) and a gain step of the given size, "
        f"a logistic in dB against input power {KNEE_WIDTH_DB:g} dB wide, centred {KNEE_BELOW_DB} dB under the "
        f"curve's own input P1dB, with no AM-PM. Plateau spread is the range of the gain from {PLATEAU_BELOW_DB} dB "
        "under the P1dB input up to it, and plateau drop the small-signal gain less the plateau's highest gain. "
        "Such a curve meets the evm row only by where its 1 dB point falls. Its plateau lies within a tenth or two "
        "of a dB of the 1 dB criterion, so a plateau that wanders by 0.2 dB sets P1dB at its first dip, up to 14 dB "
        "early, and the plateau takes 0.8 to 0.95 dB from the gain that the main row reads at -10 dBm, where the design "
        "review table (DR22) gives scoutpa 0.63 dB of margin at slow, 125 C. The shape would break the p1db and main rows, so the evm row is out "
        "of reach within the locked rows, and the shape is not a design target.",
        table(["Step (dB)", "Smoothness", "Input P1dB (dBm)", "Output P1dB (dBm)", "Plateau drop (dB)",
               "Plateau spread (dB)", "EVM (%)"],
              [[f"{row['step']:g}", f"{row['p']:g}", f"{row['pin']:.2f}", f"{row['pout']:.2f}",
                f"{row['plateau']:.2f}", f"{row['spread']:.2f}", f"{row['evm']:.2f}"] for row in shaped]),
        title("Check against a closed form", "-"),
        "An ideal envelope clipper, the limit of large smoothness, on a complex Gaussian envelope has Bussgang's "
        "closed form: with the clip amplitude r times the rms envelope, the output power is 1 - exp(-r^2) of the "
        "input's, the gain of the correlated part is 1 - exp(-r^2) + sqrt(pi)/2 r erfc(r), and the rest is distortion. "
        f"At {BACKOFF_DB} dB back-off the stream sits at r = {clipper['ratio']:.3f}. "
        f"The closed form gives a gain of {clipper['alpha']:.4f} and a total distortion of {clipper['closed']:.2f} %; "
        f"the stream through the clipper gives {clipper['gain']:.4f} and {clipper['total']:.2f} %, and an EVM over the "
        f"used subcarriers of {clipper['evm']:.2f} %. "
        "The remaining difference is the stream's envelope, which is close to but not exactly Gaussian over "
        f"{ofdm.SYMBOLS} symbols.",
        title("Against the architecture's figures", "-"),
        f"The paragraph EVM floor of the section Linearity: flat gain to P1dB of scoutpa architecture gives "
        f"{REVIEW_PCT[1]} to {REVIEW_PCT[10]} % for smoothness 1 to 10 with a 10 dB crest-factor stream. "
        f"The project's code gives {low['evm']:.2f} to {high['evm']:.2f} %, higher by "
        f"{low['evm'] - float(REVIEW_PCT[1]):.1f} and {high['evm'] - float(REVIEW_PCT[10]):.1f} points. "
        "Three causes were tried and none explains the difference:",
        f"- the crest factor: the streams below, from {min(r['crest'] for r in streams):.2f} to "
        f"{max(r['crest'] for r in streams):.2f} dB, move the EVM by at most {max(spread):.2f} points, since the "
        "distortion comes from the body of the envelope's distribution, not from its rare peaks;\n"
        f"- the back-off: taken at the input instead of the output, the EVM moves by at most {shift:.2f} points;\n"
        "- the reference gain: against the small-signal gain the EVM is higher still, "
        f"{low['small_ref']:.2f} to {high['small_ref']:.2f} %.",
        table(["Seed", "Symbols", "Crest factor (dB)", f"EVM, smoothness {low['p']:g} (%)",
               f"EVM, smoothness {high['p']:g} (%)"], variants),
        "That paragraph gives neither its stream nor its EVM definition, so the difference stays unexplained. "
        "It does not change the conclusion: the floor of Rapp's family lies above the row at every smoothness.",
        title("Run", "-"),
        f"The record was made by ``make record-evm-floor`` at commit {revision()} in {seconds:.0f} s. "
        "It runs no simulation; every figure is from the model bench's OFDM code and the limiters alone.",
    ])


def main():
    start = time.monotonic()
    revision()
    command = "build/venv/bin/python records/evm_floor.py"
    try:
        limiters, clipper, streams, shaped = rows(), clipper_check(), stream_rows(), shaped_rows()
    except (OSError, ValueError) as error:
        write("evm_floor.rst", "\n\n".join([title("EVM floor of ideal limiters"),
                                           f"The record failed at commit {revision()}, so it holds no result.",
                                           f"Error: {error}"]))
        log("evm_floor", command, 1, time.monotonic() - start, f"record-evm-floor: {error}")
        sys.exit(f"record-evm-floor: {error}")
    seconds = time.monotonic() - start
    write("evm_floor.rst", document(limiters, clipper, streams, shaped, seconds))
    lines = [f"smoothness {row['p']:g}: evm {row['evm']:.4f} %, total {row['total']:.4f} %" for row in limiters]
    lines += [f"step {row['step']:g} dB, smoothness {row['p']:g}: evm {row['evm']:.4f} %, plateau spread "
              f"{row['spread']:.4f} dB" for row in shaped]
    lines.append(f"clipper: gain {clipper['gain']:.5f} against {clipper['alpha']:.5f}, total {clipper['total']:.4f} % "
                 f"against {clipper['closed']:.4f} %")
    log("evm_floor", command, 0, seconds, "\n".join(lines))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
