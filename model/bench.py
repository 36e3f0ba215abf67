import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT))

from detector import OUTPUT_LEVELS_DBM, level_points, vpd_at_levels  # noqa: E402
from waveform import (WaveformError, available_dbm, figure, mean, phasor, plateaus, power_dbm,  # noqa: E402
                      read, window)
from model.amplifier import Amplifier, amplitude_from_dbm  # noqa: E402
from model.drift import (detector_error_db, fit_detector, fitted_drift_pct, read_points,  # noqa: E402
                         worst_signed)
from model.noise import (NoiseFileError, density_at, noise_share_pct, output_noise_dbm_per_hz,  # noqa: E402
                         read_noise, read_noise_parts)
from model.ofdm import acpr_db, backoff_for_evm_db, backoff_input_dbm, crest_factor_db, evm_pct  # noqa: E402

FREQUENCY = 2.45e9
# the sweep runs the compression bench's own levels, options and time step, so that the model fits the
# curve that the compression rows read, and one level more above it for the OFDM stream's peaks
COMPRESSION_DECK = ROOT / "benches" / "compression.sp"
EXTENSION_DBM = 8
EXTENSION_NS = 6
# the drive holds 3 dB below the model's P1dB input, where the EVM is read, and then the P1dB input itself
DRIVE_BACKOFF_DB = 3
DRIVE_DWELL_NS = 10
EVM_TARGET_PCT = 4
CYCLES = 5
DRIFT_TEMPS = (-40, 27, 125)
ROOM_C = 27
DETECTOR_DBM = [-5, -3, -1, 1, 3, 5, 7]
DETECTOR_DWELL_NS = 40
# every kit poly resistor (rppd, rsil, rhigh) is an r3_cmc instance named NR1 inside its subcircuit
POLY_RESISTOR = re.compile(r"onoise_n\..*\.nr1")

PINS = """VCC vcc 0 {vdd}
VVBC vbcsource 0 {vbc}
RVBC vbcsource vbc 1k
VTEST test 0 {vtest}
RITEST itest 0 1k
RVPD vpd 0 1meg
CVPD vpd 0 2p
XDUT rfin rfout vbc test vpd itest vcc 0 scoutpa
RLOAD rfout 0 50
"""

# pa_shell alone, with the core replaced by a tone current into OUT. The current is scaled by
# the shell's transfer impedance from OUT to RFOUT, so that env is the peak voltage at RFOUT.
# IREF drives 1.2 kohm, which holds the pin near the 0.9 V that the core's input gives it at quiescence.
SHELL = """VCC vcc 0 {vdd}
VVBC vbcsource 0 {vbc}
RVBC vbcsource vbc 1k
RIREF iref 0 1.2k
RVPD vpd 0 1meg
CVPD vpd 0 2p
XSHELL out iref rfout vbc vpd vcc 0 pa_shell
RLOAD rfout 0 50
ICORE out 0 dc 0 ac 1
BCORE out 0 I = v(env)*sin(2*pi*2.45e9*time)/{transfer}
"""


class RunError(Exception):
    pass


def amplitude(available):
    """Open-circuit peak amplitude of a 50 ohm source with this available power."""
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (available / 10))


def envelope(amplitudes, dwell_ns, ramp_ns=0.5):
    points = ["0 0"]
    for k, level in enumerate(amplitudes):
        points.append(f"{k * dwell_ns + ramp_ns}n {level:.6g}")
        points.append(f"{(k + 1) * dwell_ns}n {level:.6g}")
    return "VENV env 0 pwl(" + " ".join(points) + ")"


def top_cells():
    """scoutpa and its shell as drawn in design/, without the block files that the netlist replaces."""
    lines = (ROOT / "design" / "scoutpa.sp").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def deck(title, circuit, control, options, parameters=""):
    return "\n".join([
        f"* scoutpa model, {title}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        ".include top.sp",
        f".include {ROOT / 'benches' / 'nominal.inc'}",
        f".param vdd={os.environ['SIGNOFF_VDD']} {parameters}".rstrip(),
        f".options {options}",
        circuit,
        ".control",
        control,
        ".endc",
        ".end",
        ""])


def simulate(folder, name, text, outputs):
    (folder / f"{name}.sp").write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / f"{name}.log", "a") as log:
        log.write(f"\n{after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f} s of CPU time\n")

    log_text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or "timestep too small" in log_text.lower() or "simulation(s) aborted" in log_text.lower():
        raise RunError(f"ngspice failed on {name}.sp, see {name}.log")
    for output in outputs:
        if not (folder / output).exists():
            raise RunError(f"ngspice wrote no {output} for {name}.sp, see {name}.log")
    return [folder / output for output in outputs]


def source(levels_dbm, dwell_ns):
    return tone(envelope([amplitude(level) for level in levels_dbm], dwell_ns))


def tone(envelope_line):
    return "\n".join([PINS, envelope_line, "BSOURCE src 0 V = v(env)*sin(2*pi*2.45e9*time)", "RSOURCE src rfin 50"])


def seconds(text):
    """A SPICE time such as 5p, 0.5n or 63n, in seconds."""
    scale = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
    try:
        if text[-1].lower() in scale:
            return float(text[:-1]) * scale[text[-1].lower()]
        return float(text)
    except (ValueError, IndexError):
        raise RunError(f"{COMPRESSION_DECK.name}: {text!r} is not a time") from None


def compression_deck(path=COMPRESSION_DECK):
    """(options, envelope points as (s, V) pairs, tran step and tran ceiling in s) of the compression bench."""
    try:
        text = path.read_text()
    except OSError as error:
        raise RunError(f"{path.name}: cannot be read ({error})") from None
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())

    def one(pattern):
        found = [match for match in (re.fullmatch(pattern, line, re.IGNORECASE) for line in lines) if match]
        if len(found) != 1:
            raise RunError(f"{path.name}: {len(found)} lines match {pattern!r}, one is expected")
        return found[0]

    options = one(r"\.options\s+(.+)").group(1)
    fields = one(r"VENV\s+env\s+0\s+pwl\((.+)\)").group(1).split()
    if len(fields) % 2 or len(fields) < 4:
        raise RunError(f"{path.name}: the envelope has {len(fields)} fields, not time and value pairs")
    try:
        points = [(seconds(time), float(value)) for time, value in zip(fields[::2], fields[1::2])]
    except ValueError:
        raise RunError(f"{path.name}: the envelope holds a value that is not a number") from None
    step, stop, start, ceiling = (seconds(field) for field in one(r"tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)").groups())
    if start != 0 or abs(stop - points[-1][0]) > 1e-12:
        raise RunError(f"{path.name}: the tran line does not run from 0 to the envelope's end")
    return options, points, step, ceiling


def held_levels(path, count, supply=False):
    """Available input, output power and phase of each held level, and with supply its mean supply current (mA)."""
    names = ["env", "src", "rfout"] + (["supply"] if supply else [])
    columns = read(path, names)
    time = columns["time"]
    rows = []
    for _, stop, level in plateaus(time, columns["env"]):
        begin, end = window(stop, CYCLES)
        source_phasor = phasor(time, columns["src"], begin, end)
        output = phasor(time, columns["rfout"], begin, end)
        row = [available_dbm(level), power_dbm(output), np.degrees(np.angle(output / source_phasor))]
        if supply:
            row.append(-1e3 * mean(time, columns["supply"], begin, end))
        rows.append(row)
    if len(rows) != count:
        raise WaveformError(f"{path.name}: {len(rows)} levels found, {count} driven")
    return np.array(rows)


def sweep(folder):
    """Held levels of the compression bench's stepped tone and of one level above it, on scoutpa alone."""
    options, points, step, ceiling = compression_deck()
    end = points[-1][0]
    top = amplitude(EXTENSION_DBM)
    points = points + [(end + 0.5e-9, top), (end + EXTENSION_NS * 1e-9, top)]
    line = "VENV env 0 pwl(" + " ".join(f"{time * 1e9:.6g}n {value:.6g}" for time, value in points) + ")"
    count = len(plateaus(np.array([time for time, _ in points]), np.array([value for _, value in points])))
    control = (f"save v(env) v(src) v(rfout)\ntran {step * 1e12:.6g}p {points[-1][0] * 1e9:.6g}n 0 {ceiling * 1e12:.6g}p\n"
               "wrdata sweep.txt v(env) v(src) v(rfout)")
    path, = simulate(folder, "sweep", deck("sweep", tone(line), control, options), ["sweep.txt"])
    return held_levels(path, count)


def drive(folder, input_dbm):
    """Output, phase and supply current 3 dB below the model's P1dB input and at it, on the sweep's options."""
    options, _, step, ceiling = compression_deck()
    levels = [input_dbm - DRIVE_BACKOFF_DB, input_dbm]
    stop = len(levels) * DRIVE_DWELL_NS
    control = (f"save v(env) v(src) v(rfout) i(vcc)\ntran {step * 1e12:.6g}p {stop}n 0 {ceiling * 1e12:.6g}p\n"
               "wrdata drive.txt v(env) v(src) v(rfout) i(vcc)")
    path, = simulate(folder, "drive", deck("drive", source(levels, DRIVE_DWELL_NS), control, options), ["drive.txt"])
    rows = held_levels(path, len(levels), supply=True)
    for row, level in zip(rows, levels):
        if abs(row[0] - level) > 1e-3:
            raise RunError(f"the drive held {row[0]:.4f} dBm, not the model's {level:.4f} dBm")
    return rows


def quiescent(folder):
    """Supply current (mA) with no RF at each drift temperature, from operating points."""
    control = []
    for celsius in DRIFT_TEMPS:
        control += [f"option temp = {celsius}",
                    "op",
                    "let supply = -i(vcc)*1e3",
                    f"echo {celsius} $&supply >> quiescent.txt",
                    "destroy all"]
    circuit = PINS + "RSOURCE rfin 0 50"
    # the sparse solver, because klu lost this operating point at slow, -40 C
    text = deck("quiescent", circuit, "\n".join(control), "method=gear reltol=1e-5 abstol=1e-12 rshunt=1e12")
    path, = simulate(folder, "quiescent", text, ["quiescent.txt"])
    temps, values = read_points(path)
    if sorted(temps) != sorted(DRIFT_TEMPS):
        raise RunError(f"quiescent.txt holds {sorted(temps)} C, not {list(DRIFT_TEMPS)} C")
    return temps, values


def noise_floor(folder):
    """Output noise density at 2.45 GHz from .noise, with no RF drive, and the share of it that poly resistors make."""
    circuit = PINS + "VIN src 0 dc 0 ac 1\nRSOURCE src rfin 50"
    # KLU breaks .noise, and the last argument keeps each device's part in noise1
    control = ("noise v(rfout) VIN lin 3 2.44e9 2.46e9 1\nsetplot noise1\n"
               "wrdata noise.txt onoise_spectrum\nset filetype=ascii\nwrite noise_parts.raw")
    total_path, parts_path = simulate(folder, "noise", deck("output noise", circuit, control,
                                                           "method=gear reltol=1e-4 rshunt=1e12"),
                                      ["noise.txt", "noise_parts.raw"])
    frequency, density = read_noise(total_path)

    part_frequency, parts = read_noise_parts(parts_path)
    resistors = [name for name in parts if POLY_RESISTOR.fullmatch(name)]
    if not resistors:
        raise RunError("noise_parts.raw holds no poly resistor, so their share of the noise is unknown")
    share = noise_share_pct(part_frequency, parts, resistors, "onoise_spectrum", FREQUENCY)
    return density_at(frequency, density, FREQUENCY), share


def detector(folder):
    """VPD at the fixed output levels at each drift temperature, from pa_shell alone."""
    control = ["ac lin 1 2.45e9 2.45e9",
               "let ohms = mag(v(rfout))",
               "alterparam transfer = $&ohms",
               "reset",
               "save v(env) v(rfout) v(vpd)"]
    for celsius in DRIFT_TEMPS:
        control += [f"option temp = {celsius}",
                    f"tran 8p {len(DETECTOR_DBM) * DETECTOR_DWELL_NS}n 0 8p",
                    f"wrdata detector_{celsius}.txt v(env) v(rfout) v(vpd)",
                    "destroy all"]
    # with 0.5 ns ramps the run stopped with a time step too small in XQD at the start of a ramp
    circuit = SHELL + envelope(amplitude_from_dbm(DETECTOR_DBM), DETECTOR_DWELL_NS, ramp_ns=1)
    text = deck("detector", circuit, "\n".join(control), "method=gear reltol=1e-4 klu rshunt=1e12", "transfer=1")
    paths = simulate(folder, "detector", text, [f"detector_{celsius}.txt" for celsius in DRIFT_TEMPS])

    table, settle = {}, 0.0
    for celsius, path in zip(DRIFT_TEMPS, paths):
        powers, levels, movement = level_points(read(path, ["env", "rfout", "vpd"]))
        table[celsius] = vpd_at_levels(powers, levels, celsius)
        settle = max(settle, float(movement.max()))
    return table, settle


def spiceinit(folder):
    """ngspice reads the kit's compact models from the run folder's own init file."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    if len(lines) == 3:
        raise RunError(f"no compact models under {osdi}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    spiceinit(folder)
    (folder / "top.sp").write_text(top_cells() + "\n")

    # amplifier
    levels = sweep(folder)
    amplifier = Amplifier.fit(levels[:, 0], levels[:, 1], levels[:, 2])
    input_dbm, output_dbm = amplifier.p1db()
    backed, driven = drive(folder, input_dbm)
    transistor_gain = driven[1] - driven[0]
    model_gain = float(amplifier.gain_db(driven[0]))

    # noise and the OFDM stream
    density, resistor_share = noise_floor(folder)
    floor = output_noise_dbm_per_hz(density)
    # the model holds the top level's output above the sweep, which the stream's peaks must not reach
    saturating = amplifier.limited()
    average_input = backoff_input_dbm(saturating, 3)
    peak_margin = amplifier.top_dbm - (average_input + crest_factor_db())
    evm_backoff_db = backoff_for_evm_db(saturating, EVM_TARGET_PCT, floor)

    # bias drift
    temps, supply = quiescent(folder)
    iq_room = float(supply[temps == ROOM_C][0])

    # detector
    vpd, settle = detector(folder)
    levels_dbm = np.array(OUTPUT_LEVELS_DBM, dtype=float)
    line = fit_detector(levels_dbm, vpd[ROOM_C])
    read_error = [detector_error_db(line, levels_dbm, vpd[celsius]) for celsius in DRIFT_TEMPS]
    drift_error = [1e3 * (vpd[celsius] - vpd[ROOM_C]) / line.slope_mv_per_db for celsius in DRIFT_TEMPS]
    grid = np.array([vpd[celsius] for celsius in DRIFT_TEMPS])

    figure("p1db_dbm", output_dbm)
    figure("p1db_input_dbm", input_dbm)
    figure("gain_p1db_transistor_db", transistor_gain)
    figure("gain_p1db_model_db", model_gain)
    figure("gain_error_db", abs(model_gain - transistor_gain))
    # model less transistors, signed
    figure("phase_error_p1db_deg", amplifier.phase_deg(driven[0]) - driven[2])
    figure("backoff_drive_input_dbm", backed[0])
    figure("gain_error_backoff_db", amplifier.gain_db(backed[0]) - (backed[1] - backed[0]))
    figure("phase_error_backoff_deg", amplifier.phase_deg(backed[0]) - backed[2])
    figure("ampm_deg", amplifier.am_pm_deg(input_dbm))
    figure("noise_floor_dbm_hz", floor)
    figure("noise_rppd_share_pct", resistor_share)
    figure("backoff_input_dbm", average_input)
    figure("crest_factor_db", crest_factor_db())
    figure("peak_margin_db", peak_margin)
    figure("evm_pct", evm_pct(saturating, average_input, floor))
    figure("evm_6db_pct", evm_pct(saturating, backoff_input_dbm(saturating, 6), floor))
    figure("backoff_4pct_db", evm_backoff_db)
    figure("acpr_db", acpr_db(saturating, average_input, floor))

    figure("iq_ma", iq_room)
    figure("iq_drift_model_pct", fitted_drift_pct(temps, supply))
    figure("icc_rf_ma", driven[3])

    figure("vpd_slope_mv_db", line.slope_mv_per_db)
    figure("vpd_0dbm_mv", 1e3 * line.intercept_v)
    figure("vpd_residual_mv", line.worst_residual_mv)
    figure("vpd_spread_mv", 1e3 * np.max(grid.max(axis=0) - grid.min(axis=0)))
    figure("detector_error_db", worst_signed(read_error))
    figure("detector_drift_db", worst_signed(drift_error))
    figure("detector_settle_mv", 1e3 * settle)


if __name__ == "__main__":
    try:
        main()
    except (RunError, WaveformError, NoiseFileError, ValueError, KeyError) as error:
        sys.exit(f"model: {error}")
