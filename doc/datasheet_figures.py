import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc" / "datasheet_figures.rst"
CONFIGURATIONS = ("scoutpa", "pa_core")
DEFAULT_FOLDERS = {name: ROOT / "build" / "signoff" / name for name in CONFIGURATIONS}
WHERE = re.compile(r"^(?P<corner>\S+)(?: temp=(?P<temp>-?[0-9.]+))?(?: sample (?P<sample>\d+))?$")
STATUS = {"pass": "met", "fail": "missed", "error": "not measured"}

# the detector testbench holds the core as its schematic, because its row is a schematic row
SCHEMATIC_BENCHES = {"detector"}
MODEL_BENCHES = {"model"}


class FiguresError(Exception):
    pass


def load(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


def rows_of(name):
    """(specification rows, project rows, corners) of one configuration."""
    locked = load(ROOT / "signoff" / f"{name}.limits.toml")
    own = load(ROOT / "signoff" / f"{name}.toml")
    corners = {corner["name"]: corner["temp"] for corner in locked["corner"]}
    return locked.get("spec", []), own.get("spec", []), corners


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return " and ".join(parts) + " (stretch)" * bool(row.get("stretch"))


def margin(row, value):
    """Distance inside the row's bounds; the smallest is the worst."""
    distances = []
    if "min" in row:
        distances.append(value - row["min"])
    if "max" in row:
        distances.append(row["max"] - value)
    return min(distances)


def expected_points(row, corners):
    temperatures = row.get("at", {}).get("temp", [None])
    count = len(temperatures) if isinstance(temperatures, list) else 1
    return len(row.get("corners", corners)) * count * row.get("samples", 1)


def belongs(row, corners, where):
    """Whether a value was taken at one of the row's own corners and temperatures; signoff sim --corner runs others too."""
    match = WHERE.match(where.strip())
    if not match:
        raise FiguresError(f"unread place {where!r} in values.csv")
    temperatures = row.get("at", {}).get("temp")
    if temperatures is not None and not isinstance(temperatures, list):
        temperatures = [temperatures]
    if match["corner"] not in row.get("corners", corners):
        return False
    return match["temp"] is None or temperatures is None or float(match["temp"]) in map(float, temperatures)


def place(where):
    match = WHERE.match(where.strip())
    if not match:
        raise FiguresError(f"unread place {where!r} in values.csv")
    text = match["corner"]
    if match["temp"] is not None:
        text += f", {float(match['temp']):g} C"
    if match["sample"] is not None:
        text += f", sample {match['sample']}"
    return text


def source(row):
    bench = row["figure"].split(".")[0]
    if bench in MODEL_BENCHES:
        return "model"
    if bench in SCHEMATIC_BENCHES:
        return "schematic"
    return "extracted layout"


def read_folder(name, folder):
    """Values by row from a run folder's spec/values.csv, and statuses by row from its report.json if it has one."""
    table = folder / "spec" / "values.csv"
    if not table.is_file():
        raise FiguresError(f"{table} is missing: give the folder of a signoff run or signoff sim")
    values = {}
    with open(table, newline="") as stream:
        for line in csv.DictReader(stream):
            try:
                number = float(line["value"])
            except (TypeError, ValueError):
                raise FiguresError(f"{table}: unread value {line.get('value')!r} of row {line.get('row')}") from None
            values.setdefault(line["row"], []).append((number, line["where"]))

    statuses = None
    report = folder / "report.json"
    if report.is_file():
        content = json.loads(report.read_text())
        if content.get("name") != name:
            raise FiguresError(f"{report} is the report of {content.get('name')}, not of {name}")
        spec = content["checks"].get("spec")
        if spec is None:
            raise FiguresError(f"{report} has no spec check")
        statuses = {}
        for item in spec["items"]:
            statuses[item["name"]] = "open" if "pending" in item else STATUS.get(item["status"], item["status"])
        for note in spec["notes"]:
            match = re.match(r"stretch row (\S+), ([^:]+):", note)
            if match:
                statuses[match[1]] = match[2].removesuffix(" on the schematic")
    return values, statuses


def describe(folder):
    try:
        return str(folder.absolute().relative_to(ROOT))
    except ValueError:
        return str(folder)


def table_rows(name, rows, corners, folders):
    """One line of the table for every row, with the worst value over all the folders."""
    lines = []
    for row in rows:
        found, statuses = [], []
        for folder, (values, status) in folders.items():
            found += [(number, where, folder) for number, where in values.get(row["name"], []) if belongs(row, corners, where)]
            if status is not None:
                statuses.append(status.get(row["name"], "not in the run"))
        if found:
            value, where, folder = min(found, key=lambda entry: (margin(row, entry[0]), entry[1]))
            unit = f" {row['unit']}" if row.get("unit") else ""
            points = len({(entry[1], entry[2]) for entry in found})
            worst, at, run = f"{value:.4g}{unit}", f"{place(where)} ({points} of {expected_points(row, corners)} points)", describe(folder)
        else:
            worst, at, run = "not run", "", ""
        status = ", ".join(dict.fromkeys(statuses)) if statuses else "signoff sim, not judged"
        lines.append([f"{name}: {row['name']}", row.get("about", row["name"]), limit_text(row), worst, at,
                      source(row), run, status])
    return lines


def list_table(title, lines):
    header = ["Row", "Figure", "Limit", "Worst", "Where", "Source", "Run", "Status"]
    text = [f".. list-table:: {title}", "   :header-rows: 1", "   :widths: 10 24 10 7 14 9 14 12", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" if cell else "     -" for cell in line[1:]]
    return text + [""]


def main(arguments):
    chosen = {}
    for argument in arguments:
        name, _, folder = argument.partition("=")
        if name not in CONFIGURATIONS or not folder:
            raise FiguresError(f"give NAME=FOLDER with NAME one of {', '.join(CONFIGURATIONS)}, not {argument!r}")
        chosen.setdefault(name, []).append(Path(folder))
    for name in CONFIGURATIONS:
        chosen.setdefault(name, [DEFAULT_FOLDERS[name]])

    locked, project, used = [], [], []
    for name in CONFIGURATIONS:
        spec_rows, own_rows, corners = rows_of(name)
        folders = {folder: read_folder(name, folder) for folder in chosen[name]}
        locked += table_rows(name, spec_rows, corners, folders)
        project += table_rows(name, own_rows, corners, folders)
        used += [f"{describe(folder)} ({'signoff run' if status is not None else 'signoff sim'})"
                 for folder, (_, status) in folders.items()]

    text = [f".. generated by doc/datasheet_figures.py from {', '.join(describe(folder) for folders in chosen.values() for folder in folders)}",
            "   do not edit; run the script again on the new run folders", "",
            f"Generated by doc/datasheet_figures.py from the run folders {', '.join(used)}.", ""]
    text += list_table("Rows of the specification", locked)
    if project:
        text += list_table("Rows of the project", project)
    OUTPUT.write_text("\n".join(text))
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except FiguresError as error:
        sys.exit(f"datasheet_figures: {error}")
