import os
import subprocess
import sys
import time
from functools import lru_cache
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "records"
RUNS = ROOT / "build" / "run"
CONFIG = "records/records.toml"
JOBS = "2"


class RecordError(Exception):
    pass


def environment():
    """The caller's environment with the venv's python3 first, for the benches' post scripts."""
    variables = dict(os.environ)
    variables["PATH"] = str(Path(sys.executable).parent) + os.pathsep + variables.get("PATH", "")
    return variables


def simulate(arguments, out):
    """Run signoff sim into out; (exit status, console text, wall seconds, command line)."""
    line = ["signoff", "sim", *arguments, "-j", JOBS, "--out", str(out.relative_to(ROOT))]
    start = time.monotonic()
    try:
        done = subprocess.run(line, cwd=ROOT, env=environment(), stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True)
        status, text = done.returncode, done.stdout
    except OSError as error:
        status, text = 127, f"{line[0]}: {error}\n"
    return status, text, time.monotonic() - start, " ".join(line)


@lru_cache(maxsize=1)
def revision():
    """Short commit of the checkout, marked when the tree holds uncommitted changes.

    The first call's answer holds for the whole record, so a record that calls it before it writes
    is not marked by its own output."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        return f"unknown ({error})"
    return commit + " with uncommitted changes" * bool(changed)


def table(headers, rows):
    """An RST simple table of strings."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(headers, widths)).rstrip(), rule]
    lines += [" ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def title(text, mark="="):
    return f"{text}\n{mark * len(text)}"


def literal(text, lines=30):
    """The last lines of a console text as an RST literal block."""
    tail = [line for line in text.rstrip().splitlines()][-lines:] or ["(no output)"]
    return "::\n\n" + "\n".join("    " + line for line in tail)


def write(name, text):
    DOC.mkdir(parents=True, exist_ok=True)
    (DOC / name).write_text(text.rstrip() + "\n")


def log(name, command, status, seconds, console, extra=""):
    """The run's command line, status, wall time and console output, as doc/records/NAME.log."""
    lines = [f"command: {command}", f"exit status: {status}", f"wall time: {seconds:.0f} s", f"commit: {revision()}",
             "", console.rstrip()]
    if extra:
        lines += ["", extra.rstrip()]
    write(f"{name}.log", "\n".join(lines))


def run_folders(out, bench):
    """The per-run folders of one bench under a signoff sim output folder."""
    return sorted(path for path in (out / "spec" / bench).glob("*") if path.is_dir())
