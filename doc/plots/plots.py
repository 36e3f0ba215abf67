import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "measure"))

import compression
import detector
from waveform import WaveformError, read

PLOTS = ROOT / "doc" / "plots"
LIMITS = ROOT / "signoff" / "scoutpa.limits.toml"
CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:red", -40: "tab:blue", 27: "tab:green", 125: "tab:red"}
FIGURE_SIZE = (6, 4)
DPI = 100
FIGURE_LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
POINT = re.compile(r"^(?P<corner>.+?)(?:_temp_(?P<temp>-?[0-9.]+))?(?:_sample_\d+)?$")


class PlotError(Exception):
    pass


def locked_corners():
    with open(LIMITS, "rb") as stream:
        return tomllib.load(stream)["corner"]


def corner_temperatures():
    """Each locked corner's own temperature."""
    return {corner["name"]: corner["temp"] for corner in locked_corners()}


def points(folders, bench):
    """(corner, temperature or None, folder) of every run of one bench in the run folders."""
    found = []
    for folder in folders:
        for path in sorted((Path(folder) / "spec" / bench).glob("*")):
            match = POINT.match(path.name)
            if path.is_dir() and match and "_sample_" not in path.name:
                temperature = match["temp"]
                found.append((match["corner"], None if temperature is None else float(temperature), path))
    return found


def run_of(folders, bench, corner, temperature):
    """The one run of a bench at a corner and temperature; a run with no temperature in its name is at the corner's own."""
    own = corner_temperatures()[corner]
    chosen = [path for name, celsius, path in points(folders, bench)
              if name == corner and (celsius if celsius is not None else own) == temperature]
    if not chosen:
        raise PlotError(f"no {bench} run at {corner}, {temperature:g} C in {', '.join(map(str, folders))}")
    if len(chosen) > 1:
        raise PlotError(f"{bench} at {corner}, {temperature:g} C ran in more than one folder: {', '.join(map(str, chosen))}")
    return chosen[0]


def printed(path):
    """Figures that a run printed as name = number, from the deck's log and the post step's."""
    logs = [path / "run.log", path / "post.log"]
    if not logs[0].is_file():
        raise PlotError(f"{logs[0]} is missing")
    found = {}
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match:
                try:
                    found[match[1]] = float(match[2])
                except ValueError:
                    continue
    return found


def new_figure(rows=1):
    figure, axes = plt.subplots(rows, 1, figsize=FIGURE_SIZE, dpi=DPI, sharex=True, squeeze=False)
    return figure, axes[:, 0]


def save(figure, name, sources):
    figure.tight_layout()
    path = PLOTS / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path.relative_to(ROOT)}: {', '.join(sorted(map(str, sources)))}")


def worst(folders, bench, name, pick):
    """(value, corner, temperature) of the run of a bench whose printed figure pick (min or max) chooses."""
    found = []
    for corner, celsius, path in points(folders, bench):
        figures = printed(path)
        if name not in figures:
            raise PlotError(f"{path} printed no {name}")
        found.append((figures[name], corner, celsius if celsius is not None else corner_temperatures()[corner]))
    if not found:
        raise PlotError(f"no {bench} run in {', '.join(map(str, folders))}")
    return pick(found, key=lambda entry: entry[0])


def gain_and_phase(folders):
    own = corner_temperatures()
    figure, (gain_axis, phase_axis) = new_figure(2)
    sources = set()
    shown = [(corner, own[corner], COLOURS[corner], "o-", "") for corner in CORNERS]
    ampm, corner, celsius = worst(folders, "compression", "ampm_deg", max)
    p1db, low_corner, low_celsius = worst(folders, "compression", "p1db_dbm", min)
    extra = [(corner, celsius, "black", "s--", f", worst AM-PM {ampm:.1f} deg"),
             (low_corner, low_celsius, "tab:purple", "d--", f", least P1dB {p1db:.1f} dBm")]
    for entry in extra:
        if entry[:2] in [(name, temperature) for name, temperature, *_ in shown]:
            index = [(name, temperature) for name, temperature, *_ in shown].index(entry[:2])
            shown[index] = shown[index][:4] + (shown[index][4] + entry[4],)
        else:
            shown.append(entry)
    for corner, celsius, colour, style, note in shown:
        path = run_of(folders, "compression", corner, celsius)
        sources.add(path.parents[2])
        rows = compression.levels(read(path / "compression.txt", compression.NAMES))
        pin = np.array([row["pin"] for row in rows])
        pout = np.array([row["pout"] for row in rows])
        phase = np.array([row["phase"] for row in rows])
        gain = pout - pin
        gain_axis.plot(pout, gain, style, markersize=3, color=colour, label=f"{corner}, {celsius:g} C{note}")
        _, p1db_out = compression.compression_point(pin, pout)
        gain_axis.plot(p1db_out, gain[0] - 1, "x", markersize=8, color=colour)
        phase_axis.plot(pout, (phase - phase[0] + 180) % 360 - 180, style, markersize=3, color=colour)

    gain_axis.set_ylabel("gain (dB)")
    gain_axis.legend(fontsize=7, loc="lower left")
    phase_axis.set_ylabel("phase change (deg)")
    phase_axis.set_xlabel("output power (dBm)")
    for axis in (gain_axis, phase_axis):
        axis.grid(alpha=0.3)
    save(figure, "gain_phase.png", sources)


def detector_levels(folders):
    """VPD at tt, and at the corner of the largest vpd_drift_mv where that is another."""
    own = corner_temperatures()
    drift, corner, _ = worst(folders, "detector", "vpd_drift_mv", max)
    figure, (axis,) = new_figure()
    sources = set()
    for name, style in [("tt", "o-")] + ([(corner, "s--")] if corner != "tt" else []):
        path = run_of(folders, "detector", name, own[name])
        sources.add(path.parents[2])
        note = f", largest drift {drift:.1f} mV" if name == corner else ""
        for celsius in detector.TEMPERATURES:
            powers, vpd, _ = detector.level_points(read(path / f"detector_{celsius}.txt", detector.NAMES))
            axis.plot(powers, 1e3 * vpd, style, markersize=3, color=COLOURS[celsius], label=f"{name}, {celsius} C{note}")
    low, high = min(detector.OUTPUT_LEVELS_DBM), max(detector.OUTPUT_LEVELS_DBM)
    axis.axvspan(low, high, color="0.9", zorder=0)
    axis.set_xlabel("output power (dBm)")
    axis.set_ylabel("VPD (mV)")
    axis.legend(fontsize=7, loc="upper left")
    axis.grid(alpha=0.3)
    save(figure, "detector_vpd.png", sources)


def quiescent(folders):
    """Supply current with no RF over temperature, from the settled power-up of the whole bench."""
    figure, (axis,) = new_figure()
    sources = set()
    for corner in CORNERS:
        runs = sorted((celsius, path) for name, celsius, path in points(folders, "whole") if name == corner)
        if not runs:
            raise PlotError(f"no whole run at {corner} in {', '.join(map(str, folders))}")
        own = corner_temperatures()[corner]
        temperatures, currents = [], []
        for celsius, path in sorted(runs, key=lambda run: own if run[0] is None else run[0]):
            found = printed(path)
            if "iq_ma" not in found:
                raise PlotError(f"{path / 'run.log'} holds no iq_ma")
            temperatures.append(own if celsius is None else celsius)
            currents.append(found["iq_ma"])
            sources.add(path.parents[2])
        supply = {entry["name"]: entry["vdd"] for entry in locked_corners()}[corner]
        axis.plot(temperatures, currents, "o-", color=COLOURS[corner], label=f"{corner}, {supply:g} V")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("supply current, no RF (mA)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, "quiescent.png", sources)


def main(folders):
    for folder in folders:
        if not (Path(folder) / "spec").is_dir():
            raise PlotError(f"{folder} is not a signoff run folder (no spec/ in it)")
    gain_and_phase(folders)
    detector_levels(folders)
    quiescent(folders)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: plots.py RUN_FOLDER [RUN_FOLDER ...]")
    try:
        main(sys.argv[1:])
    except (PlotError, WaveformError) as error:
        sys.exit(f"plots: {error}")
