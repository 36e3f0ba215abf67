import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
from detector import NAMES, level_points
from waveform import WaveformError, read

CORNERS = ("tt", "slow", "fast")
TEMPERATURES = (-40, 27, 125)
SAMPLES = 30

# output levels into 50 ohm where VPD rises by 5 mV/dB or more at every corner and temperature
TONE_LEVELS_DBM = (0, 3, 6)

# guard bands
METER_MV = 1.0
TONE_DB = 0.5
METER_UA = 1.0


class TesterError(Exception):
    pass


def listing(values):
    return " ".join(f"{value:g}" if isinstance(value, (int, float)) else str(value) for value in values)


def text_of(path):
    if not path.is_file():
        raise TesterError(f"{path} is missing")
    return path.read_text(errors="replace")


def run_temperatures(folder):
    return [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text_of(folder / "run.log"))]


def run_setting(folder):
    """Process, VCC and passives of the run, from the title line that signoff writes into its deck."""
    path = folder / "run.sp"
    match = re.match(r"\* run at (\w+), (\S+) V, \S+ C(.*)", text_of(path))
    if not match:
        raise TesterError(f"{path}: no title line '* run at PROCESS, VCC V, TEMP C, ...'")
    try:
        vdd = float(match[2])
    except ValueError:
        raise TesterError(f"{path}: cannot read the supply {match[2]!r}") from None
    return f"{match[1]}, {vdd:g} V{match[3].rstrip()}"


def core_netlist(folder):
    """pa_core as the schematic copy in the deck, or as extracted from the layout."""
    if re.search(r"(?im)^x\S*\s.*\spa_core_schematic\s*$", text_of(folder / "run.sp")):
        return "schematic"
    if re.search(r"(?im)^\*\s*pa_core, extracted", text_of(folder / "cells.spice")):
        return "extracted"
    return "schematic"


def figure(log, name):
    """The one value printed as 'name = number' in a run's log."""
    found = re.findall(rf"(?m)^{name}\s*=\s*(.*?)\s*$", text_of(log))
    if not found:
        raise TesterError(f"{log}: no line '{name} = ...'")
    if len(found) > 1:
        raise TesterError(f"{log}: {len(found)} lines '{name} = ...', expected one")
    try:
        value = float(found[0])
    except ValueError:
        raise TesterError(f"{log}: cannot read {name} = {found[0]!r}") from None
    if not math.isfinite(value):
        raise TesterError(f"{log}: {name} = {found[0]} is not finite")
    return value


class Source:
    """Corners with their settings, and the core netlist, that every run of one bench must agree on."""

    def __init__(self, bench):
        self.bench, self.settings, self.netlists, self.runs, self.points = bench, {}, set(), 0, 0

    def add(self, folder, corner, points=1):
        setting = run_setting(folder)
        if self.settings.setdefault(corner, setting) != setting:
            raise TesterError(f"{folder}: run at {setting}, but other {corner} runs of {self.bench} at {self.settings[corner]}")
        self.netlists.add(core_netlist(folder))
        if len(self.netlists) > 1:
            raise TesterError(f"the {self.bench} runs mix schematic and extracted cores ({folder})")
        self.runs += 1
        self.points += points

    def corners(self):
        return ", ".join(f"{corner} ({setting})" for corner, setting in self.settings.items())

    def netlist(self):
        return "pa_core extracted from its layout" if "extracted" in self.netlists else "pa_core schematic"


# detector runs

def local_curve(powers, detector, level):
    """Cubic in dBm through the four held levels of the tone nearest to the level."""
    nearest = np.sort(np.argsort(np.abs(powers - level), kind="stable")[:4])
    return np.polynomial.Polynomial.fit(powers[nearest], detector[nearest], 3)


def detector_run(folder, celsius, levels):
    """VPD at each tone level, and its largest change for a tone that is TONE_DB off, both in mV."""
    path = folder / f"detector_{celsius:g}.txt"
    try:
        powers, detector, _ = level_points(read(path, NAMES))
    except WaveformError as error:
        raise TesterError(str(error) if str(path) in str(error) else f"{path}: {error}") from None
    if len(powers) < 4:
        raise TesterError(f"{path}: {len(powers)} held levels of the tone, at least 4 are needed")
    if np.any(np.diff(powers) <= 0):
        raise TesterError(f"{path}: output power does not rise with every level of the tone")
    if np.any(np.diff(detector) <= 0):
        raise TesterError(f"{path}: VPD does not rise with output power")
    vpd, tone = [], []
    for level in levels:
        if not powers[0] <= level <= powers[-1]:
            raise TesterError(f"{path}: tone level {level:g} dBm is outside the swept {powers[0]:.2f} to {powers[-1]:.2f} dBm")

        # VPD bends upward in dBm, so straight lines between levels 3.6 dB apart would read it up to 3 mV high
        curve = local_curve(powers, detector, level)
        vpd.append(curve(level))
        tone.append(max(abs(curve(level + TONE_DB) - curve(level)), abs(curve(level) - curve(level - TONE_DB))))
    return 1e3 * np.array(vpd), 1e3 * np.array(tone)


def detector_runs(out, corners, temperatures, levels):
    bench = out / "spec" / "detector"
    if not bench.is_dir():
        raise TesterError(f"{bench} is missing: no detector runs in {out}")
    if extra := sorted(path.name for path in bench.iterdir() if path.is_dir() and path.name not in corners):
        raise TesterError(f"{bench}: runs {', '.join(extra)} are not among the corners {', '.join(corners)}")
    runs, source = [], Source("detector")
    for corner in corners:
        folder = bench / corner
        if not folder.is_dir():
            raise TesterError(f"{folder} is missing: no detector run at {corner}")
        ran = run_temperatures(folder)
        if ran != [float(celsius) for celsius in temperatures]:
            raise TesterError(f"{folder / 'run.log'}: ran at {listing(ran) or 'no temperature'} C, expected {listing(temperatures)} C")
        source.add(folder, corner, len(temperatures))
        for celsius in temperatures:
            vpd_mv, tone_mv = detector_run(folder, celsius, levels)
            runs.append((f"{corner} {celsius:g} C", vpd_mv, tone_mv))
    return runs, source


# replica runs

def replica_key(name):
    """(corner, celsius, sample) from a run folder's name, such as tt_temp_-40_sample_7."""
    match = re.fullmatch(r"(\w+?)_temp_(-?\d+(?:\.\d*)?)_sample_(\d+)", name)
    return (match[1], float(match[2]), int(match[3])) if match else None


def replica_runs(out, corners, temperatures, samples):
    bench = out / "spec" / "replica"
    if not bench.is_dir():
        raise TesterError(f"{bench} is missing: no replica runs in {out}")
    folders = {}
    for path in sorted(path for path in bench.iterdir() if path.is_dir()):
        key = replica_key(path.name)
        if key is None:
            raise TesterError(f"{path}: not a mismatch run (CORNER_temp_T_sample_N)")
        if key in folders:
            raise TesterError(f"{path} and {folders[key]} are the same run")
        folders[key] = path
    wanted = [(corner, float(celsius), sample) for corner in corners for celsius in temperatures
              for sample in range(1, samples + 1)]
    if extra := sorted(set(folders) - set(wanted)):
        raise TesterError(f"{folders[extra[0]]} is not among the expected runs "
                          f"({', '.join(corners)}, {listing(temperatures)} C, samples 1 to {samples})")

    runs, source = [], Source("replica")
    for corner, celsius, sample in wanted:
        folder = folders.get((corner, celsius, sample))
        if folder is None:
            raise TesterError(f"{bench}: no replica run at {corner}, {celsius:g} C, sample {sample}")
        itest_ua = figure(folder / "run.log", "itest_ua")
        if set(ran := run_temperatures(folder)) != {celsius}:
            raise TesterError(f"{folder / 'run.log'}: ran at {listing(sorted(set(ran))) or 'no temperature'} C, not {celsius:g} C")

        # the replica sources its current into the forced pin, which the bench reads as positive
        if itest_ua <= 0:
            raise TesterError(f"{folder / 'run.log'}: itest_ua = {itest_ua:g}, but ITEST must source current into the 0.8 V pin")
        source.add(folder, corner)
        runs.append((f"{corner} {celsius:g} C sample {sample}", itest_ua))
    return runs, source


# limits

def spread(names, values):
    """Least and greatest value, each with its run."""
    values = np.asarray(values, dtype=float)
    low, high = int(np.argmin(values)), int(np.argmax(values))
    return values[low], names[low], values[high], names[high]


def vpd_limits(runs, levels):
    names = [name for name, _, _ in runs]
    vpd = np.array([values for _, values, _ in runs])
    tone = np.array([values for _, _, values in runs])
    rows = []
    for k, level in enumerate(levels):
        least, least_at, greatest, greatest_at = spread(names, vpd[:, k])
        guard = METER_MV + tone[:, k].max()
        rows.append({"level": level, "low": least - guard, "high": greatest + guard, "least": least,
                     "least_at": least_at, "greatest": greatest, "greatest_at": greatest_at, "guard": guard})
    return rows


def itest_limits(runs):
    least, least_at, greatest, greatest_at = spread([name for name, _ in runs], [value for _, value in runs])
    return {"low": least - METER_UA, "high": greatest + METER_UA, "least": least, "least_at": least_at,
            "greatest": greatest, "greatest_at": greatest_at, "guard": METER_UA}


def outward(low, high):
    """Limits rounded outward to 0.1, so that the printed window holds the computed one."""
    return math.floor(round(low * 10, 6)) / 10, math.ceil(round(high * 10, 6)) / 10


def limits(out, corners=CORNERS, temperatures=TEMPERATURES, samples=SAMPLES, levels=TONE_LEVELS_DBM):
    out = Path(out)
    if not out.is_dir():
        raise TesterError(f"{out} is missing: run make tester, or name an output folder of signoff sim")
    detector, detector_source = detector_runs(out, corners, temperatures, levels)
    replica, replica_source = replica_runs(out, corners, temperatures, samples)
    return vpd_limits(detector, levels), detector_source, itest_limits(replica), replica_source


def table(out, corners=CORNERS, temperatures=TEMPERATURES, samples=SAMPLES):
    vpd_rows, detector, itest, replica = limits(out, corners, temperatures, samples)
    lines = [f"scoutpa tester limits from {out}", "",
             "VPD with TEST low and a 2.45 GHz tone, its level the output power into 50 ohm at RFOUT", "",
             f"{'tone':>6}  {'low':>7}  {'high':>7}  {'least':>7}  {'greatest':>8}  {'guard':>6}  least at, greatest at",
             f"{'dBm':>6}  {'mV':>7}  {'mV':>7}  {'mV':>7}  {'mV':>8}  {'mV':>6}"]
    for row in vpd_rows:
        low, high = outward(row["low"], row["high"])
        lines.append(f"{row['level']:>6g}  {low:7.1f}  {high:7.1f}  {row['least']:7.2f}  {row['greatest']:8.2f}  "
                     f"{row['guard']:6.2f}  {row['least_at']}, {row['greatest_at']}")
    lines += ["", f"guard band: {METER_MV:g} mV of meter accuracy, plus {TONE_DB:g} dB of tone-level accuracy "
              "at the steepest run, as the change of VPD that it makes at that level",
              f"from: bench detector, {detector.netlist()}, nominal models (no mismatch), {listing(temperatures)} C "
              f"in one run a corner, {detector.points} points",
              f"corners: {detector.corners()}", ""]

    low, high = outward(itest["low"], itest["high"])
    lines += ["ITEST with TEST high, ITEST forced to 0.8 V and no RF, as current sourced out of the pin", "",
              f"{'low':>7}  {'high':>7}  {'least':>7}  {'greatest':>8}  {'guard':>6}  least at, greatest at",
              f"{'uA':>7}  {'uA':>7}  {'uA':>7}  {'uA':>8}  {'uA':>6}",
              f"{low:7.1f}  {high:7.1f}  {itest['least']:7.2f}  {itest['greatest']:8.2f}  {itest['guard']:6.2f}  "
              f"{itest['least_at']}, {itest['greatest_at']}", "",
              f"guard band: {METER_UA:g} uA of meter accuracy",
              f"from: bench replica, {replica.netlist()}, mismatch samples 1 to {samples}, {listing(temperatures)} C, "
              f"{replica.runs} runs",
              f"corners: {replica.corners()}"]
    return "\n".join(lines)


def numbers(text, what):
    try:
        return [float(word) for word in text.split(",") if word]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{what}: numbers with commas, not {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="limits.py", description="VPD and ITEST limits for the production tester")
    parser.add_argument("folder", help="output folder of signoff sim with the detector and replica benches")
    parser.add_argument("--corner", default=",".join(CORNERS), help="the corners that the folder holds, with commas")
    parser.add_argument("--temperatures", type=lambda text: numbers(text, "--temperatures"),
                        default=list(TEMPERATURES), help="the temperatures of every run, in C, with commas")
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples of each replica point")
    args = parser.parse_args(argv)
    corners = [name for name in args.corner.split(",") if name]
    if not corners or not args.temperatures or args.samples < 1:
        parser.error("name at least one corner, one temperature and one sample")
    try:
        print(table(args.folder, corners, args.temperatures, args.samples))
    except TesterError as error:
        sys.exit(f"tester: {error}")


if __name__ == "__main__":
    main()
