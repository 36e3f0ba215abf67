import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT))

from waveform import WaveformError, available_dbm, figure, phasor, plateaus, power_dbm, read, window  # noqa: E402
from model.amplifier import Amplifier  # noqa: E402
from model.noise import density_at, output_noise_dbm_per_hz, read_noise  # noqa: E402
from model.ofdm import acpr_db, backoff_input_dbm, crest_factor_db, evm_pct  # noqa: E402

FREQUENCY = 2.45e9
SWEEP_DBM = [-24, -16, -11, -8, -5, -2, 1, 4]
SWEEP_DWELL_NS = 6
DRIVE_DWELL_NS = 14
CYCLES = 5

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


class RunError(Exception):
    pass


def amplitude(available):
    """Open-circuit peak amplitude of a 50 ohm source with this available power."""
    return np.sqrt(8 * 50 * 1e-3 * 10 ** (available / 10))


def envelope(levels_dbm, dwell_ns):
    points = ["0 0"]
    for k, level in enumerate(levels_dbm):
        points.append(f"{k * dwell_ns + 0.5}n {amplitude(level):.6g}")
        points.append(f"{(k + 1) * dwell_ns}n {amplitude(level):.6g}")
    return "VENV env 0 pwl(" + " ".join(points) + ")"


def top_cells():
    """scoutpa and its shell as drawn in design/, without the block files that the netlist replaces."""
    lines = (ROOT / "design" / "scoutpa.sp").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include"))


def deck(title, body, control, options):
    return "\n".join([
        f"* scoutpa model, {title}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        ".include top.sp",
        f".include {ROOT / 'benches' / 'nominal.inc'}",
        f".param vdd={os.environ['SIGNOFF_VDD']}",
        f".options {options}",
        PINS,
        body,
        ".control",
        control,
        ".endc",
        ".end",
        ""])


def simulate(folder, name, text, output):
    (folder / f"{name}.sp").write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode != 0 or "timestep too small" in log_text.lower() or "simulation(s) aborted" in log_text.lower():
        raise RunError(f"ngspice failed on {name}.sp, see {name}.log")
    if not (folder / output).exists():
        raise RunError(f"ngspice wrote no {output} for {name}.sp, see {name}.log")
    return folder / output


def tone(folder, name, levels_dbm, dwell_ns):
    """Available input power, output power and phase of each held level of a stepped tone."""
    body = "\n".join([envelope(levels_dbm, dwell_ns),
                      "BSOURCE src 0 V = v(env)*sin(2*pi*2.45e9*time)",
                      "RSOURCE src rfin 50"])
    stop = len(levels_dbm) * dwell_ns
    control = f"save v(env) v(src) v(rfout)\ntran 8p {stop}n 0 16p\nwrdata {name}.txt v(env) v(src) v(rfout)"
    path = simulate(folder, name, deck(name, body, control, "method=gear reltol=1e-4 klu rshunt=1e12"), f"{name}.txt")
    columns = read(path, ["env", "src", "rfout"])
    rows = []
    for start, stop, level in plateaus(columns["time"], columns["env"]):
        begin, end = window(stop, CYCLES)
        source = phasor(columns["time"], columns["src"], begin, end)
        output = phasor(columns["time"], columns["rfout"], begin, end)
        rows.append((available_dbm(level), power_dbm(output), np.degrees(np.angle(output / source))))
    if len(rows) != len(levels_dbm):
        raise WaveformError(f"{name}: {len(rows)} levels found, {len(levels_dbm)} driven")
    return np.array(rows)


def noise_floor(folder):
    """Output noise density at 2.45 GHz from .noise, with no RF drive; KLU breaks .noise."""
    body = "VIN src 0 dc 0 ac 1\nRSOURCE src rfin 50"
    control = ("noise v(rfout) VIN lin 3 2.44e9 2.46e9\nsetplot noise1\n"
               "wrdata noise.txt onoise_spectrum")
    path = simulate(folder, "noise", deck("output noise", body, control, "method=gear reltol=1e-4 rshunt=1e12"),
                    "noise.txt")
    frequency, density = read_noise(path)
    return density_at(frequency, density, FREQUENCY)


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

    sweep = tone(folder, "sweep", SWEEP_DBM, SWEEP_DWELL_NS)
    amplifier = Amplifier.fit(sweep[:, 0], sweep[:, 1], sweep[:, 2])
    input_dbm, output_dbm = amplifier.p1db()

    drive = tone(folder, "drive", [input_dbm], DRIVE_DWELL_NS)
    transistor_gain = drive[0, 1] - drive[0, 0]
    model_gain = float(amplifier.gain_db(drive[0, 0]))

    density = noise_floor(folder)
    floor = output_noise_dbm_per_hz(density)
    # the stream's peaks pass the top of the sweep, where the model holds the top level's output
    saturating = amplifier.limited()
    average_input = backoff_input_dbm(saturating, 3)

    figure("p1db_dbm", output_dbm)
    figure("p1db_input_dbm", input_dbm)
    figure("gain_p1db_transistor_db", transistor_gain)
    figure("gain_p1db_model_db", model_gain)
    figure("gain_error_db", abs(model_gain - transistor_gain))
    figure("ampm_deg", amplifier.am_pm_deg(input_dbm))
    figure("noise_floor_dbm_hz", floor)
    figure("backoff_input_dbm", average_input)
    figure("crest_factor_db", crest_factor_db())
    figure("evm_pct", evm_pct(saturating, average_input, floor))
    figure("acpr_db", acpr_db(saturating, average_input, floor))


if __name__ == "__main__":
    try:
        main()
    except (RunError, WaveformError, ValueError, KeyError) as error:
        sys.exit(f"model: {error}")
