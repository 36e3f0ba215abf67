import hashlib
import re
import resource
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.signal import firwin, freqz, kaiserord

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT))

from record import CONFIG, RUNS, RecordError, literal, log, revision, run_folders, simulate, table, title, write  # noqa: E402
from waveform import FREQUENCY, WaveformError, available_dbm, phasor, plateaus, power_dbm, read, window  # noqa: E402
from compression import NAMES as COMPRESSION_NAMES  # noqa: E402
from model.amplifier import Amplifier, amplitude_from_dbm  # noqa: E402
from model.bench import COMPRESSION_DECK, RunError, compression_deck  # noqa: E402
from model.ofdm import CHANNEL_HZ  # noqa: E402

BENCH = "twotone"
DECK = ROOT / "records" / "twotone.sp"
LAYOUT = ROOT / "build" / "gds" / "pa_core.gds"
WAVEFORM = "twotone.txt"
NAMES = ["src", "rfout", "base"]
SWEEP_CONFIG = "signoff/scoutpa.toml"
SWEEP_BENCH = "compression"
SWEEP_WAVEFORM = "compression.txt"
SWEEP_CYCLES = 5

POINTS = [("tt", 27.0), ("slow", -40.0), ("fast", 125.0)]
SPACINGS_HZ = (10e6, 40e6)
LEVELS_DBM = (-13.0, -7.0)
TARGET_DBM = -13.0
TARGET_DB = 1.0
# the deck's comment gives the reason for the settling time
SETTLE_S = 60e-9
BEATS = 1

# reading
SAMPLES_PER_CYCLE = 64
STOP_DB = 120
PASS_EDGE = 0.2
STOP_EDGE = 0.6
PRODUCTS = {"lower": 0, "upper": 1, "im3_lower": -1, "im3_upper": 2, "im5_lower": -2, "im5_upper": 3}
SIDES = {"im3_lower": "lower", "im3_upper": "upper", "im5_lower": "lower", "im5_upper": "upper"}


def lowpass(rate, carrier):
    """Kaiser low pass for the demodulated signal: flat to PASS_EDGE of the carrier, STOP_DB down from STOP_EDGE."""
    taps, beta = kaiserord(STOP_DB, (STOP_EDGE - PASS_EDGE) * carrier / (rate / 2))
    return firwin(taps | 1, (PASS_EDGE + STOP_EDGE) / 2 * carrier, window=("kaiser", beta), fs=rate)


def checked(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or len(time) < 16:
        raise WaveformError("the waveform holds too few samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise WaveformError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("the waveform's time does not rise")
    return time, signal


def baseband(time, signal, shift, start, count, step, carrier=FREQUENCY):
    """The signal shifted down by `shift` and low-passed, at start + n step for n below count, and the filter.

    The signal is resampled onto the uniform grid with a cubic spline. The filter strips the carrier's harmonics
    and the baseband; it reaches back before start, and its output lags by half its length."""
    taps = lowpass(1 / step, carrier)
    earliest = start - (len(taps) - 1) * step
    latest = start + (count - 1) * step
    if earliest < time[0] or latest > time[-1] * (1 + 1e-12):
        raise WaveformError(f"the waveform spans {time[0] * 1e9:.2f} to {time[-1] * 1e9:.2f} ns, and the read needs "
                            f"{earliest * 1e9:.2f} to {latest * 1e9:.2f} ns")
    grid = start + step * np.arange(-(len(taps) - 1), count)
    shifted = CubicSpline(time, signal)(np.minimum(grid, time[-1])) * np.exp(-2j * np.pi * shift * (grid - start))
    return np.convolve(shifted, taps, mode="valid"), taps


def products(time, signal, spacing, carrier=FREQUENCY, beats=BEATS):
    """Complex amplitudes of both tones and of the third- and fifth-order products over the last whole beats.

    The tones lie at carrier -+ spacing/2. The signal is shifted so that the lower tone falls on bin 0 and
    low-passed before the FFT, because a window of a single beat would otherwise spread the carrier's harmonics
    and the baseband over the products."""
    time, signal = checked(time, signal)
    if not (np.isfinite(spacing) and 0 < spacing < carrier / 10):
        raise WaveformError(f"a spacing of {spacing:g} Hz cannot be read about {carrier:g} Hz")
    length = beats / spacing
    count = int(round(length * SAMPLES_PER_CYCLE * carrier))
    step = length / count
    filtered, taps = baseband(time, signal, carrier - spacing / 2, time[-1] - length, count, step, carrier)
    spectrum = np.fft.fft(filtered) / count

    found = {}
    for name, order in PRODUCTS.items():
        _, response = freqz(taps, worN=[order * spacing], fs=1 / step)
        found[name] = 2 * spectrum[(order * beats) % count] / abs(response[0])
    return found


def dbc(found):
    """Each product in dB against the tone on its own side."""
    return {name: float(20 * np.log10(abs(found[name]) / abs(found[side]))) for name, side in SIDES.items()}


def load(path, spacing, settle=SETTLE_S):
    """The run's columns, checked to reach the end of the read."""
    columns = read(path, NAMES)
    stop = settle + BEATS / spacing
    if abs(columns["time"][-1] - stop) > 1e-12:
        raise WaveformError(f"{path}: ends at {columns['time'][-1] * 1e9:.3f} ns, not at {stop * 1e9:.3f} ns")
    return columns


def transistor(columns, spacing, level):
    """Products at the output, with the drive checked at the source, what is left of the settling, and the bias swing.

    The settling is the change of the output's envelope between the start and the end of the read, where the
    envelope stands at the same phase. The swing is the range of Q1's base voltage, averaged over a carrier
    cycle, across the read."""
    time = columns["time"]
    drive = products(time, columns["src"], spacing)
    for name in ("lower", "upper"):
        if abs(available_dbm(abs(drive[name])) - level) > 0.01:
            raise WaveformError(f"the source's {name} tone carries {available_dbm(abs(drive[name])):.3f} dBm "
                                f"available, not {level:g} dBm")
    strongest = max(abs(value) for name, value in drive.items() if name in SIDES)
    if strongest > 1e-4 * abs(drive["lower"]):
        raise WaveformError("the source holds more than the two tones")
    found = products(time, columns["rfout"], spacing)

    end = time[-1]
    begin = end - BEATS / spacing
    count = int(round(BEATS / spacing * SAMPLES_PER_CYCLE * FREQUENCY))
    envelope, _ = baseband(time, columns["rfout"], FREQUENCY, begin, count + 1, (end - begin) / count)
    settling = float(20 * np.log10(abs(envelope[-1]) / abs(envelope[0])))
    grid = begin + (end - begin) / count * np.arange(-SAMPLES_PER_CYCLE + 1, count)
    base = np.convolve(np.interp(grid, time, columns["base"]), np.ones(SAMPLES_PER_CYCLE) / SAMPLES_PER_CYCLE, "valid")
    return found, settling, 1e3 * float(np.ptp(base))


def model_output(amplifier, level, spacing, carrier=FREQUENCY):
    """The model's output for the two tones, as a carrier waveform that products() reads like a run's."""
    rate = SAMPLES_PER_CYCLE * carrier
    span = SETTLE_S + BEATS / spacing
    time = np.arange(int(round(span * rate)) + 1) / rate
    envelope = 2 * amplitude_from_dbm(level) * np.cos(np.pi * spacing * time)
    output = amplifier(envelope.astype(complex))
    return time, np.real(output * np.exp(2j * np.pi * carrier * time))


def held_levels(path):
    """Available input, output power and phase of each held level of a compression run, as model/bench.py reads them."""
    columns = read(path, COMPRESSION_NAMES)
    _, points, _, _ = compression_deck()
    driven = len(plateaus(np.array([time for time, _ in points]), np.array([value for _, value in points])))
    time = columns["time"]
    rows = []
    for _, stop, level in plateaus(time, columns["env"]):
        begin, end = window(stop, SWEEP_CYCLES)
        source = phasor(time, columns["src"], begin, end)
        output = phasor(time, columns["rfout"], begin, end)
        rows.append([available_dbm(level), power_dbm(output), np.degrees(np.angle(output / source))])
    if len(rows) != driven:
        raise WaveformError(f"{path.name}: {len(rows)} levels found, {driven} driven")
    return np.array(rows)


def fitted(path):
    rows = held_levels(path)
    return Amplifier.fit(rows[:, 0], rows[:, 1], rows[:, 2]).limited(), rows


def options(path):
    """The .options line of a deck, without the keyword."""
    found = re.findall(r"(?im)^\.options\s+(.+)$", path.read_text())
    if len(found) != 1:
        raise RecordError(f"{path.name} holds {len(found)} .options lines, one expected")
    return found[0].split()


def parameters(run_deck):
    """The level, spacing and settling time that signoff set in a run's deck; the last definition of each holds."""
    text = run_deck.read_text()
    values = {}
    for name in ("level", "spacing", "settle"):
        found = re.findall(rf"(?im)^\.param\b.*?\b{name}\s*=\s*(\S+)", text)
        if not found:
            raise RecordError(f"{run_deck} sets no {name}")
        values[name] = float(found[-1])
    return values["level"], values["spacing"], values["settle"]


def ngspice_seconds(folder, waveform=WAVEFORM):
    """Time from the run's deck to its waveform, which ngspice writes last; one thread, so near its CPU time."""
    return (folder / waveform).stat().st_mtime - (folder / "run.sp").stat().st_mtime


def out_folder(kind, corner, temperature):
    return RUNS / f"records-twotone-{kind}-{corner}{temperature:g}"


def fingerprint(path):
    """The first digits of a file's SHA-256, so that the log shows whether every call saw the same layout."""
    try:
        return hashlib.sha256(path.read_bytes()).hexdigest()[:12]
    except OSError as error:
        return f"unreadable ({error})"


def netlists(folder):
    """{subcircuit: digest} of the cells that signoff gave a run, the extracted pa_core among them."""
    blocks = re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b", (folder / "cells.spice").read_text())
    found = [(block[1].lower(), hashlib.sha256(block[0].encode()).hexdigest()[:10]) for block in blocks]
    if [name for name, _ in found].count("pa_core") != 1:
        raise RecordError(f"{folder.relative_to(ROOT)}/cells.spice holds no single pa_core")
    return dict(found)


def differing(first, second):
    """The subcircuits that two runs both hold with different netlists."""
    return sorted(name for name in set(first) & set(second) if first[name] != second[name])


def calls(corner, temperature):
    """(config, bench, out folder, more arguments) of one corner's compression sweep and two-tone runs."""
    tones = ["--at", f"spacing={','.join(f'{value:.0f}' for value in SPACINGS_HZ)}",
             "--at", f"level={','.join(f'{value:g}' for value in LEVELS_DBM)}", "--at", f"settle={SETTLE_S:g}"]
    return [(SWEEP_CONFIG, SWEEP_BENCH, out_folder("sweep", corner, temperature), []),
            (CONFIG, BENCH, out_folder("tones", corner, temperature), tones)]


def run_corner(corner, temperature, console, walls):
    """Both signoff sim calls of one corner; {bench: failure} of those that failed."""
    failed = {}
    for config, bench, out, extra in calls(corner, temperature):
        console.append(f"pa_core layout before the call: {fingerprint(LAYOUT)}")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        status, text, seconds, command = simulate([config, bench, "--corner", corner, "--at", f"temp={temperature:g}",
                                                   *extra], out)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        walls.append(seconds)
        console.append(f"{command}\nexit status {status}, {seconds:.0f} s of wall time, {cpu:.0f} s of CPU time "
                       f"in signoff and its simulations\n{text.rstrip()}")
        if status != 0:
            failed[bench] = f"signoff sim of {bench} exited with status {status}"
    return failed


def read_sweep(out):
    folders = run_folders(out, SWEEP_BENCH)
    if len(folders) != 1:
        raise RecordError(f"{out.relative_to(ROOT)}/spec/{SWEEP_BENCH} holds {len(folders)} run folders, one expected")
    amplifier, levels = fitted(folders[0] / SWEEP_WAVEFORM)
    return amplifier, {"folder": folders[0], "levels": levels, "seconds": ngspice_seconds(folders[0], SWEEP_WAVEFORM)}


def read_corner(corner, temperature, failed):
    """The sweep's fit and the two-tone runs of one corner, and what failed in them.

    Without a sweep the transistor figures still stand, and the model's are left out."""
    (_, _, sweep_out, _), (_, _, tones_out, _) = calls(corner, temperature)
    if BENCH in failed:
        raise RecordError(failed[BENCH])
    problems = []
    amplifier, sweep = None, None
    try:
        if SWEEP_BENCH in failed:
            raise RecordError(failed[SWEEP_BENCH])
        amplifier, sweep = read_sweep(sweep_out)
    except (RecordError, RunError, WaveformError, OSError, ValueError) as error:
        problems.append(f"the compression sweep gave no model ({error})")

    runs, cells = {}, None
    for folder in run_folders(tones_out, BENCH):
        found = netlists(folder)
        if cells is None:
            cells = found
        elif differing(cells, found):
            raise RecordError(f"the two-tone runs simulated different netlists of {', '.join(differing(cells, found))}")
    if sweep and differing(cells or {}, netlists(sweep["folder"])):
        problems.append("the compression sweep simulated other netlists of "
                        f"{', '.join(differing(cells, netlists(sweep['folder'])))} than the two-tone runs, so the "
                        "model is left out")
        amplifier, sweep = None, None

    for folder in run_folders(tones_out, BENCH):
        level, spacing, settle = parameters(folder / "run.sp")
        if settle != SETTLE_S:
            raise RecordError(f"{folder.relative_to(ROOT)} settled {settle * 1e9:g} ns, not {SETTLE_S * 1e9:g} ns")
        columns = load(folder / WAVEFORM, spacing, settle)
        found, settling, swing = transistor(columns, spacing, level)
        model = products(*model_output(amplifier, level, spacing), spacing) if amplifier else None
        runs[(spacing, level)] = {"folder": folder, "found": found, "model": model, "settling_db": settling,
                                  "swing_mv": swing, "seconds": ngspice_seconds(folder)}
    wanted = {(spacing, level) for spacing in SPACINGS_HZ for level in LEVELS_DBM}
    if set(runs) != wanted:
        missing = ", ".join(f"{spacing / 1e6:g} MHz at {level:g} dBm" for spacing, level in sorted(wanted - set(runs)))
        raise RecordError(f"{tones_out.relative_to(ROOT)} lacks {missing or 'nothing, but holds other runs'}")
    return sweep, runs, problems, cells["pa_core"]


def judged(runs, level=TARGET_DBM):
    """Per spacing at one level: the sides apart, the larger difference from the model (None without one), and
    whether both hold."""
    verdict = {}
    for spacing in SPACINGS_HZ:
        run = runs[(spacing, level)]
        found = dbc(run["found"])
        apart = abs(found["im3_lower"] - found["im3_upper"])
        off = None
        if run["model"]:
            model = dbc(run["model"])
            off = max(abs(found[name] - model[name]) for name in ("im3_lower", "im3_upper"))
        verdict[spacing] = (apart, off, apart <= TARGET_DB and off is not None and off <= TARGET_DB)
    return verdict


def trusted(verdict):
    """The widest spacing up to which every spacing meets the target, or None."""
    widest = None
    for spacing in SPACINGS_HZ:
        if not verdict[spacing][2]:
            break
        widest = spacing
    return widest


def megahertz(spacing):
    return f"{spacing / 1e6:g} MHz"


def trust_sentence(corner, temperature, widest, modelled=True):
    if not modelled:
        return (f"At {corner}, {temperature:g} C the model could not be fitted, so the record cannot say how far its "
                "IM3 holds there.")
    if widest is None:
        return (f"At {corner}, {temperature:g} C the model's IM3 fails even at {megahertz(SPACINGS_HZ[0])}, "
                "the narrowest spacing of this record.")
    if widest == SPACINGS_HZ[-1]:
        return (f"At {corner}, {temperature:g} C the model's IM3 holds at every spacing of this record, "
                f"so up to an envelope bandwidth of at least {megahertz(widest)}.")
    wider = SPACINGS_HZ[SPACINGS_HZ.index(widest) + 1]
    return (f"At {corner}, {temperature:g} C the model's IM3 holds up to an envelope bandwidth of "
            f"{megahertz(widest)} and fails at {megahertz(wider)}.")


def channel_sentence(widths):
    """What the trusted bandwidths say of the model's OFDM figures, whose envelope spans the channel."""
    channel = megahertz(CHANNEL_HZ)
    if any(widest is None for widest in widths):
        return (f"The model's EVM and ACPR rest on the same complex gain, so at a corner that fails at "
                f"{megahertz(SPACINGS_HZ[0])} they cannot be trusted for the {channel} OFDM channel either.")
    narrowest = min(widths)
    if narrowest >= CHANNEL_HZ:
        return (f"The model's EVM and ACPR rest on the same complex gain, and the {channel} OFDM channel's envelope "
                f"lies within {megahertz(narrowest)}, so they can be trusted at every corner.")
    return (f"The model's EVM and ACPR rest on the same complex gain. The {channel} OFDM channel's envelope reaches "
            f"beyond {megahertz(narrowest)}, where the model was last seen to hold, so these figures do not show "
            "that its EVM and ACPR can be trusted.")


def product_table(runs, order):
    headers = ["Spacing (MHz)", "Level (dBm)"]
    for side in ("lower", "upper"):
        headers += [f"{side.capitalize()} (dBc)", f"{side.capitalize()} model (dBc)", f"{side.capitalize()} diff. (dB)"]
    headers.append("Sides apart (dB)")
    rows = []
    for spacing in SPACINGS_HZ:
        for level in LEVELS_DBM:
            run = runs[(spacing, level)]
            found = dbc(run["found"])
            model = dbc(run["model"]) if run["model"] else None
            row = [f"{spacing / 1e6:g}", f"{level:g}"]
            for side in ("lower", "upper"):
                name = f"im{order}_{side}"
                row.append(f"{found[name]:.2f}")
                row += [f"{model[name]:.2f}", f"{found[name] - model[name]:+.2f}"] if model else ["none", "none"]
            row.append(f"{abs(found[f'im{order}_lower'] - found[f'im{order}_upper']):.2f}")
            rows.append(row)
    return table(headers, rows)


def run_table(sweep, runs):
    rows = []
    if sweep:
        rows.append(["compression sweep", "", "", str(sweep["folder"].relative_to(ROOT)), "", "", "",
                     f"{sweep['seconds']:.0f}"])
    for spacing in SPACINGS_HZ:
        for level in LEVELS_DBM:
            run = runs[(spacing, level)]
            output = power_dbm(abs(run["found"]["lower"])), power_dbm(abs(run["found"]["upper"]))
            model = f"{power_dbm(abs(run['model']['lower'])):.2f}" if run["model"] else "none"
            rows.append(["two tones", f"{spacing / 1e6:g}", f"{level:g}", str(run["folder"].relative_to(ROOT)),
                         f"{output[0]:.2f} / {output[1]:.2f} ({model})", f"{run['swing_mv']:.2f}",
                         f"{run['settling_db']:+.3f}",
                         f"{run['seconds']:.0f}"])
    return table(["Run", "Spacing (MHz)", "Level (dBm)", "Folder", "Output a tone, lower / upper (model) (dBm)",
                  "Base swing (mV)", "Settling (dB)", "ngspice (s)"], rows)


def document(results, failures, commit, reread, option_note, cores):
    settle_ns = SETTLE_S * 1e9
    rate = SAMPLES_PER_CYCLE * FREQUENCY
    reach_ns = 1e9 * (len(lowpass(rate, FREQUENCY)) - 1) / rate

    verdict_rows, sentences, widths = [], [], []
    for (corner, temperature), (sweep, runs) in results.items():
        verdict = judged(runs)
        row = [corner, f"{temperature:g}"]
        for spacing in SPACINGS_HZ:
            apart, off, _ = verdict[spacing]
            row += [f"{apart:.2f}", "none" if off is None else f"{off:.2f}"]
        row.append("yes" if all(held for _, _, held in verdict.values()) else "no")
        verdict_rows.append(row)
        if sweep:
            widths.append(trusted(verdict))
        sentences.append(trust_sentence(corner, temperature, trusted(verdict), bool(sweep)))
    headers = ["Corner", "Temp. (C)"]
    for spacing in SPACINGS_HZ:
        headers += [f"Sides apart, {megahertz(spacing)} (dB)", f"Off the model, {megahertz(spacing)} (dB)"]
    headers.append("Target met")

    sections = [
        title("Two tones against the memoryless model"),
        "The model fits AM-AM and AM-PM to a stepped single tone, so it holds only while the bias follows the "
        "envelope. This record drives scoutpa, with the extracted layout of pa_core and the schematics of "
        "pa_bias_ref, pa_opamp, pa_detector and the coils, with two equal tones at 2.45 GHz plus and minus half "
        "the spacing, each behind the 50 ohm source, into a 50 ohm load. The spacings are "
        f"{' and '.join(megahertz(spacing) for spacing in SPACINGS_HZ)}, and each tone carries "
        f"{' or '.join(f'{level:g}' for level in LEVELS_DBM)} dBm of available power. Every corner runs at its own "
        "temperature and supply, with VBC at 0.25 V. The model's prediction for the same tones stands beside "
        "every transistor figure.",
        title("Design target", "-"),
        f"At {TARGET_DBM:g} dBm a tone, the two third-order products must lie within {TARGET_DB:g} dB of each other "
        f"at both spacings, and each within {TARGET_DB:g} dB of the model. The table gives the larger of the two "
        "differences from the model.",
        table(headers, verdict_rows) if verdict_rows else "No corner was read.",
        " ".join(sentences + ([channel_sentence(widths)] if widths else [])),
        title("Method", "-"),
        f"Each run starts from the operating point, switches the tones on over 0.5 ns and lets the bias settle "
        f"for {settle_ns:g} ns under them before it reads one beat period (the inverse of the spacing). In a "
        "175 ns trial at tt, 27 C and 40 MHz on an earlier core, whose return mirror's gate node D4 settled with a "
        f"time constant near 8 ns, the products read after {settle_ns:g} ns lay within 0.02 dB of those read four "
        "beats later. "
        "The settling column of the run tables gives the change of the output's envelope between the start and "
        "the end of the read, where the envelope stands at the same phase. In that trial, 0.005 dB of it went with "
        "0.05 dB on the lower third-order product. The base swing column gives the range of Q1's base voltage, "
        "averaged over a carrier cycle, during the read.",
        "The output is resampled with a cubic spline onto a uniform grid of 64 points a carrier cycle, shifted in "
        "frequency so that the lower tone falls on a bin, and low-passed before the FFT, because a window of one "
        "beat would otherwise spread the harmonics and the baseband over the products. The Kaiser filter is "
        f"120 dB down from 0.6 times the carrier and reaches {reach_ns:.0f} ns back, so the read lags the "
        f"end of the run by half of that. The third-order products lie at f1 - (f2 - f1) and f2 + (f2 - f1), the "
        "fifth-order ones at f1 - 2(f2 - f1) and f2 + 2(f2 - f1), and each is given in dBc against the tone on its "
        "own side.",
        "The model comes from the compression bench of signoff/scoutpa.toml, run at the same corner and "
        "temperature. Its held levels are read as model/bench.py reads them, Amplifier.fit takes their available "
        "input, output power and phase, and the limited model passes the same two-tone envelope through its "
        "complex gain. The same FFT code reads its output. A memoryless model gives equal sides by construction. "
        + option_note,
    ]

    for (corner, temperature), (sweep, runs) in results.items():
        fit = (f"The model is fitted to {len(sweep['levels'])} held levels from {sweep['levels'][0, 0]:.1f} to "
               f"{sweep['levels'][-1, 0]:.1f} dBm of available input." if sweep else
               "The compression sweep of this corner gave no model (see Failures), so the model's columns are empty.")
        fit += f" The extracted pa_core of these runs has the netlist digest {cores[corner]}."
        sections += [
            title(f"{corner}, {temperature:g} C", "-"),
            fit,
            "Third-order products:",
            product_table(runs, 3),
            "Fifth-order products:",
            product_table(runs, 5),
            "Runs, with the output power of each tone and the time ngspice took on one thread, from the deck's "
            "writing to the waveform's:",
            run_table(sweep, runs),
        ]

    if failures:
        sections += [title("Failures", "-"),
                     "These runs failed, so the record is incomplete and make record-twotone exits non-zero:",
                     "\n".join(f"- {failure}" for failure in failures)]

    sections.append(
        f"The record comes from run folders build/run/records-twotone-* at commit {commit} (deck records/twotone.sp), "
        + ("written again by ``records/twotone.py --reread`` from those folders, and doc/records/twotone.log says "
           "how the runs were made." if reread
           else "made by ``make record-twotone``, and doc/records/twotone.log holds its console output."))
    return "\n\n".join(sections)


def option_note():
    """A sentence on whether the deck integrates as the compression bench does."""
    ours, theirs = options(DECK), options(COMPRESSION_DECK)
    if sorted(ours) == sorted(theirs):
        return (f"The two-tone deck uses the compression bench's options ({' '.join(ours)}) and its 5 ps step "
                "ceiling, so that the products compare with its levels.")
    return (f"The deck's options ({' '.join(ours)}) differ from the compression bench's ({' '.join(theirs)}), "
            "so the products and the model's fit were not integrated alike.")


def main():
    reread = sys.argv[1:] == ["--reread"]
    if sys.argv[1:] and not reread:
        sys.exit("usage: twotone.py [--reread]")
    commit = revision()
    console, failures, results, walls, cores = [], [], {}, [], {}

    # every simulation first, so that a corner that cannot be read still leaves the others' runs
    failed = {}
    for corner, temperature in POINTS:
        if reread:
            console.append(f"{corner}, {temperature:g} C: reread of "
                           + " and ".join(str(out.relative_to(ROOT)) for _, _, out, _ in calls(corner, temperature)))
        else:
            failed[(corner, temperature)] = run_corner(corner, temperature, console, walls)

    for corner, temperature in POINTS:
        try:
            sweep, runs, problems, core = read_corner(corner, temperature, failed.get((corner, temperature), {}))
            results[(corner, temperature)] = sweep, runs
            cores[corner] = core
        except (RecordError, RunError, WaveformError, OSError, ValueError) as error:
            problems = [str(error)]
        for problem in problems:
            failures.append(f"{corner}, {temperature:g} C: {problem}")
            console.append(f"{corner}, {temperature:g} C: {problem}")
    if len(set(cores.values())) > 1:
        problem = ("the corners simulated different extracted pa_core netlists ("
                   + ", ".join(f"{corner} {core}" for corner, core in cores.items())
                   + "), so the layout changed between their runs")
        failures.append(problem)
        console.append(problem)
    try:
        note = option_note()
    except (RecordError, OSError) as error:
        failures.append(str(error))
        note = ""

    text = "\n\n".join(console)
    if not reread:
        lines = [f"{corner}, {temperature:g} C, {name}: {folder.relative_to(ROOT)}, {seconds:.0f} s of ngspice time"
                 for (corner, temperature), (sweep, runs) in results.items()
                 for name, folder, seconds in ([("compression sweep", sweep["folder"], sweep["seconds"])] if sweep else [])
                 + [(f"{megahertz(spacing)}, {level:g} dBm", run["folder"], run["seconds"])
                    for (spacing, level), run in sorted(runs.items())]]
        log("twotone", "make record-twotone", 1 if failures else 0, sum(walls), text, "\n".join(lines))
    body = document(results, failures, commit, reread, note, cores)
    if failures:
        body += "\n\n" + literal(text)
    write("twotone.rst", body)
    if failures:
        sys.exit("record-twotone: failed, see doc/records/twotone.log")


if __name__ == "__main__":
    main()
