import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from record import CONFIG, DOC, RUNS, literal, log, revision, run_folders, simulate, table, title, write  # noqa: E402

VBC = [0.10, 0.15, 0.20, 0.25, 0.30, 0.35]
NOMINAL_VBC = 0.25
CORNERS = ["tt", "slow", "fast"]
TEMPS = [-40.0, 27.0, 125.0]
PROJECT = "signoff/scoutpa.toml"
BENCHES_OUT = RUNS / "records-vbc"
LOOP_OUT = RUNS / "records-vbc-refloop"
CHECK_OUT = RUNS / "records-vbc-refloop-bench"
PRINTED = re.compile(r"^\s*([a-z_0-9]+)\s*=\s*([-+0-9.eE]+)(?:\s|$)")

# rows of the specification and the project that the sweep judges, as (row, figure, test, limit text)
LIMITS = [
    ("gain", "s21_db", lambda value: value >= 11, "at least 11 dB"),
    ("kfactor", "k_min", lambda value: value > 1, "above 1"),
    ("iq_typ", "iq_ma", lambda value: value <= 10, "at most 10 mA, tt only"),
    ("iq_drift", "drift_pct", lambda value: value <= 8, "at most 8 %"),
    ("headroom", "vce_min_v", lambda value: value >= 0.45, "at least 0.45 V"),
    ("ref_stability", "pm_deg", lambda value: value >= 45, "at least 45 deg"),
]


def printed(path):
    """(name, value) of every "name = number" line of an ngspice log, in order."""
    if not path.is_file():
        return []
    found = []
    for line in path.read_text(errors="replace").splitlines():
        match = PRINTED.match(line)
        if match:
            try:
                found.append((match[1], float(match[2])))
            except ValueError:
                pass
    return found


def place(folder):
    """Corner and the swept settings from a run folder's name, such as tt_temp_-40_vbc_0.1."""
    corner, *words = folder.name.split("_")
    return corner, {name: float(value) for name, value in zip(words[::2], words[1::2])}


def deck_vbc(folder):
    """The last vbc that the run's deck sets, which is the one ngspice keeps."""
    values = re.findall(r"^\.param\b.*?\bvbc=([-+0-9.eE]+)", (folder / "run.sp").read_text(errors="replace"), re.M)
    return float(values[-1]) if values else None


def failure(folder):
    """None for a clean run, else its first ngspice error and, for a temperature loop, where it stopped."""
    path = folder / "run.log"
    if not path.is_file():
        return "no run.log"
    text = path.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if line.startswith("Error")]
    if not errors:
        return None
    stopped = ""
    loop = re.search(r"^foreach t ([-0-9 ]+)$", (folder / "run.sp").read_text(errors="replace"), re.M)
    if loop:
        # the quiescent bench echoes loop_gain once per temperature
        done = len(re.findall(r"^loop_gain = ", text.split(errors[0])[0], re.M))
        temps = loop[1].split()
        if done < len(temps):
            stopped = f" at {temps[done]} C"
    return f"{errors[0]}{stopped}"


def key(corner, vbc):
    return corner, round(vbc, 3)


def collect():
    """{(corner, vbc): {figure: {temperature or None: value}}} and a list of problems."""
    points = {key(corner, vbc): {} for corner in CORNERS for vbc in VBC}
    problems = []

    def add(corner, vbc, temp, name, value):
        if key(corner, vbc) in points:
            points[key(corner, vbc)].setdefault(name, {})[temp] = value

    for bench, names in (("sparam", ["s21_db", "k_min"]), ("quiescent", ["iq_ma", "drift_pct", "vce_min_v"])):
        for folder in run_folders(BENCHES_OUT, bench):
            corner, settings = place(folder)
            vbc = settings.get("vbc")
            if vbc is None or deck_vbc(folder) is None or abs(deck_vbc(folder) - vbc) > 1e-9:
                problems.append(f"{bench} {folder.name}: the deck does not set vbc to the run's value")
                continue
            broken = failure(folder)
            values = dict(printed(folder / "run.log"))
            if broken:
                if bench == "quiescent" and "iq_ma" in values:
                    broken += f" (the log still prints iq_ma = {values['iq_ma']:.2f} mA at 27 C)"
                problems.append(f"{bench} {folder.name}: {broken}")
                continue
            for name in names:
                if name in values:
                    add(corner, vbc, settings.get("temp"), name, values[name])
                else:
                    problems.append(f"{bench} {folder.name}: no {name} in run.log")

    for folder in run_folders(LOOP_OUT, "refloop_vbc"):
        corner, settings = place(folder)
        broken = failure(folder)
        if broken:
            problems.append(f"refloop_vbc {folder.name}: {broken}")
            continue
        vbc = None
        seen = set()
        for name, value in printed(folder / "run.log"):
            if name == "vbc_v":
                vbc = value
            elif name == "pm_deg" and vbc is not None:
                add(corner, vbc, settings.get("temp"), "pm_deg", value)
                seen.add(round(vbc, 3))
        for vbc in VBC:
            if round(vbc, 3) not in seen:
                problems.append(f"refloop_vbc {folder.name}: no pm_deg at VBC {vbc:.2f} V")
    return points, problems


def expected_counts():
    """Values each point must hold: a run per temperature, or one quiescent run that sweeps temperature itself."""
    return {"s21_db": len(TEMPS), "k_min": len(TEMPS), "iq_ma": 1, "drift_pct": 1, "vce_min_v": 1,
            "pm_deg": len(TEMPS)}


def worst(values, figure):
    return max(values) if figure in ("iq_ma", "drift_pct") else min(values)


def judge(points):
    """Per point: {figure: worst value or None} and the rows it misses, a missing value counting as a miss."""
    counts = expected_counts()
    judged = {}
    for (corner, vbc), figures in points.items():
        values, missed = {}, []
        for row, figure, test, _ in LIMITS:
            found = list(figures.get(figure, {}).values())
            values[figure] = worst(found, figure) if len(found) == counts[figure] else None
            if row == "iq_typ" and corner != "tt":
                continue
            if values[figure] is None:
                missed.append(f"{row} (failed run)")
            elif not test(values[figure]):
                missed.append(row)
        judged[(corner, vbc)] = values, missed
    return judged


def cell(value, figure, corner, digits):
    if value is None:
        return "failed"
    text = f"{value:.{digits}f}"
    for row, name, test, _ in LIMITS:
        if name == figure and not (row == "iq_typ" and corner != "tt") and not test(value):
            return text + " x"
    return text


def holding_range(judged):
    """Lowest and highest VBC of the longest run of grid points, around nominal, where every row holds at every corner."""
    good = [all(not judged[key(corner, vbc)][1] for corner in CORNERS) for vbc in VBC]
    index = VBC.index(NOMINAL_VBC)
    if not good[index]:
        return None, good
    low = high = index
    while low > 0 and good[low - 1]:
        low -= 1
    while high < len(VBC) - 1 and good[high + 1]:
        high += 1
    return (VBC[low], VBC[high]), good


def temperature_table(points):
    rows = []
    for corner in CORNERS:
        for vbc in VBC:
            gains = points[key(corner, vbc)].get("s21_db", {})
            rows.append([corner, f"{vbc:.2f}"] + [f"{gains[temp]:.2f}" if temp in gains else "failed" for temp in TEMPS])
    return rows


def document(points, judged, span, good, problems, commands, loop_check, commit):
    digits = {"s21_db": 2, "k_min": 2, "iq_ma": 2, "drift_pct": 2, "vce_min_v": 3, "pm_deg": 1}
    body = []
    for corner in CORNERS:
        for vbc in VBC:
            values, missed = judged[key(corner, vbc)]
            body.append([corner, f"{vbc:.2f}"] + [cell(values[figure], figure, corner, digits[figure])
                                                   for _, figure, _, _ in LIMITS]
                        + [", ".join(missed) or "none"])
    limits = [[row, figure, text] for row, figure, _, text in LIMITS]
    if span is None:
        verdict = (f"The rows do not all hold at the nominal VBC of {NOMINAL_VBC:.2f} V, so no range is given. "
                   "The grid points where every row holds at every corner are: "
                   + (", ".join(f"{vbc:.2f} V" for vbc, ok in zip(VBC, good) if ok) or "none") + ".")
    elif span[0] == span[1]:
        verdict = (f"On this grid of 0.05 V steps, every row holds at every corner only at VBC = {span[0]:.2f} V. "
                   "The neighbouring points miss a row or have a failed run, as listed below.")
    else:
        verdict = (f"Every row holds at every corner for VBC from {span[0]:.2f} to {span[1]:.2f} V. "
                   "The grid has 0.05 V steps, so each edge of the range is known only to within one step.")
    outside = [[f"{vbc:.2f}", "; ".join(f"{item} at {corner}" for corner in CORNERS
                                         for item in judged[key(corner, vbc)][1])]
               for vbc, ok in zip(VBC, good) if not ok]
    if outside:
        verdict += "\n\n" + table(["VBC (V)", "Rows missed"], outside)
    sections = [
        title("VBC range"),
        "VBC sets the bias reference of scoutpa and with it the quiescent current of the output stage. "
        "This record holds the short benches at the tt, slow and fast corners with VBC at "
        + ", ".join(f"{vbc:.2f}" for vbc in VBC) + f" V ({NOMINAL_VBC:.2f} V is nominal). "
        "The sparam and quiescent benches simulate scoutpa with the extracted layout of pa_core, and the reference "
        "loop is pa_bias_ref with pa_opamp as schematics. "
        "The sparam and reference-loop runs are made at -40, 27 and 125 C at each corner, as their rows ask, and "
        "the quiescent bench sweeps -40 to 125 C itself.",
        verdict,
        title("Results", "-"),
        "Each point shows the worst value over temperature: the least gain, K factor, VCE and phase margin, and "
        "the largest drift. iq_ma is the quiescent current at 27 C of the corner's process and supply. "
        "A value marked x misses its limit, and a point that has no value is marked failed and counts as a miss. "
        "iq_typ is judged at tt only.",
        table(["Corner", "VBC (V)", "s21_db", "k_min", "iq_ma", "drift_pct", "vce_min_v", "pm_deg", "Rows missed"],
              body),
        table(["Row", "Figure", "Limit"], limits),
        title("Gain against temperature", "-"),
        "s21_db at 2.45 GHz, in dB, of each run.",
        table(["Corner", "VBC (V)"] + [f"{temp:.0f} C" for temp in TEMPS], temperature_table(points)),
        title("Runs", "-"),
        f"The record was made by ``make record-vbc`` at commit {commit}. "
        "The sparam and quiescent benches of the project configuration take VBC from the deck parameter vbc, which "
        "``--at vbc=`` sets. Every run deck was checked to set vbc to its run's value. "
        "The reference-loop bench steps VBC in its own control loop (0.10, 0.25 and 0.30 V) and ignores that "
        "parameter, so the records run a copy of it (records/refloop_vbc.sp) that steps all six values. "
        + loop_check,
        table(["Run folder", "Command", "Exit status", "Wall time"], commands),
        "signoff sim exits with status 1 when a row is missed, which the low VBC values are expected to cause. "
        "A point counts as run only when its log holds every figure and no ngspice error.",
        title("Not run", "-"),
        "Compression (p1db, ampm and the linearizer's rows) over VBC was not run, because its transient at every "
        "corner, temperature and VBC is too long for this record.",
    ]
    if problems:
        sections += [title("Failures", "-"), "\n".join(f"- {problem}" for problem in problems)]
    return "\n\n".join(sections)


def loop_agreement():
    """Compare the copy's phase margins with the project's bench at the three values that both step."""
    def where(folder, vbc):
        corner, settings = place(folder)
        return corner, settings.get("temp"), vbc

    copy = {}
    for folder in run_folders(LOOP_OUT, "refloop_vbc"):
        vbc = None
        for name, value in printed(folder / "run.log"):
            if name == "vbc_v":
                vbc = round(value, 3)
            elif name == "pm_deg":
                copy[where(folder, vbc)] = value
    largest, compared = 0.0, 0
    for folder in run_folders(CHECK_OUT, "refloop"):
        vbc = None
        for name, value in printed(folder / "run.log"):
            if name == "vbc_v":
                vbc = round(value, 3)
            elif name == "pm_deg" and where(folder, vbc) in copy:
                largest = max(largest, abs(copy[where(folder, vbc)] - value))
                compared += 1
    if compared == 0:
        return "The copy could not be compared with the project's bench, whose run left no phase margin.", False
    return (f"At the {compared} points that both step, the copy's phase margin differs from the project's bench "
            f"by at most {largest:.3f} deg."), largest <= 0.01


def earlier_commit():
    return re.search(r"^commit: (.*)$", (DOC / "vbc_range.log").read_text(), re.M)[1]


def earlier_runs():
    """(status, console, wall seconds, command) of each run, from the record's log."""
    text = (DOC / "vbc_range.log").read_text()
    heads = list(re.finditer(r"^\$ (.*)\nexit status (\d+), (\d+) s\n", text, re.M))
    if len(heads) != 3:
        raise SystemExit(f"record-vbc: vbc_range.log holds {len(heads)} runs, 3 expected")
    ends = [head.start() for head in heads[1:]] + [len(text)]
    return [(int(head[2]), text[head.end():end], float(head[3]), head[1]) for head, end in zip(heads, ends)]


def main():
    sweep = ",".join(f"{vbc:.2f}" for vbc in VBC)
    temps = ",".join(f"{temp:g}" for temp in TEMPS)
    corners = ",".join(CORNERS)
    runs = [
        (BENCHES_OUT, [PROJECT, "sparam", "quiescent", "--corner", corners, "--at", f"vbc={sweep}"]),
        (LOOP_OUT, [CONFIG, "refloop_vbc", "--corner", corners, "--at", f"temp={temps}"]),
        (CHECK_OUT, [PROJECT, "refloop", "--corner", corners]),
    ]
    # --reread writes the record again from the last runs and their log, without simulating
    reread = sys.argv[1:] == ["--reread"]
    earlier = earlier_runs() if reread else None
    consoles, commands, total = [], [], 0.0
    for number, (out, arguments) in enumerate(runs):
        status, console, seconds, command = earlier[number] if reread else simulate(arguments, out)
        consoles.append(f"$ {command}\nexit status {status}, {seconds:.0f} s\n{console}")
        commands.append([f"build/run/{out.name}", f"``{command}``", str(status), f"{seconds / 60:.1f} min"])
        total += seconds
        print(f"{command}: exit status {status}, {seconds:.0f} s")

    points, problems = collect()
    judged = judge(points)
    span, good = holding_range(judged)
    loop_check, agreed = loop_agreement()
    if not agreed:
        problems.append("the copy of the reference-loop bench does not match the project's bench: " + loop_check)
    commit = earlier_commit() if reread else revision()
    text = document(points, judged, span, good, problems, commands, loop_check, commit)
    if problems:
        complaints = [line for line in "\n".join(consoles).splitlines() if re.search(r"not measured|rror|fail", line)]
        text += "\n\n" + "The lines of the signoff sim output that report them:" + "\n\n" + literal("\n".join(complaints), 40)
    write("vbc_range.rst", text)
    if not reread:
        log("vbc_range", "; ".join(row[1].strip("`") for row in commands), "see each run", total, "\n\n".join(consoles))
    if problems:
        sys.exit("record-vbc: " + "; ".join(problems[:5]))
    print(f"VBC range: {span[0]:.2f} to {span[1]:.2f} V" if span else "VBC range: none around nominal")


if __name__ == "__main__":
    main()
