"""The LU.b measure of layout/latchup.py on a copy of the layout generator with a planted bug."""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"


def run(args, cwd):
    return subprocess.run(args, cwd=cwd, capture_output=True, text=True, timeout=600)


def test_one_sided_tie_is_caught(tmp_path):
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    patched = run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "xswn_west_tie_only.patch")], tmp_path)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    gds = tmp_path / "pa_core.gds"
    drawn = run([KLAYOUT_PYTHON, "layout/pa_core.py", str(gds)], tmp_path)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr

    measured = run([KLAYOUT_PYTHON, "layout/latchup.py", str(gds)], tmp_path)
    misses = [line for line in measured.stdout.splitlines() if line.startswith("LU.b: N+Activ at")]
    assert measured.returncode == 1, measured.stdout + measured.stderr
    assert len(misses) == 1, measured.stdout
    # the east part of XSWN's active, beyond 20 um from the west tie
    assert misses[0].startswith("LU.b: N+Activ at (410.25, 58.50) um, 14.50 x 25.00 um"), misses[0]


def test_unread_layout_fails(tmp_path):
    measured = run([KLAYOUT_PYTHON, str(ROOT / "layout" / "latchup.py"), str(tmp_path / "missing.gds")], tmp_path)
    assert measured.returncode == 1
    assert "LU.b: not measured" in measured.stdout


def test_layout_without_n_activ_fails(tmp_path):
    """A layout whose only active is a substrate tie has nothing to measure, which is not a pass."""
    gds = tmp_path / "tie_only.gds"
    script = (
        "import klayout.db as db, sys\n"
        "layout = db.Layout(); layout.dbu = 0.001; top = layout.create_cell('tie_only')\n"
        "for number in (1, 14):\n"
        "    top.shapes(layout.layer(number, 0)).insert(db.DBox(0, 0, 1, 5))\n"
        "layout.write(sys.argv[1])\n"
    )
    drawn = run([KLAYOUT_PYTHON, "-c", script, str(gds)], tmp_path)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    measured = run([KLAYOUT_PYTHON, str(ROOT / "layout" / "latchup.py"), str(gds)], tmp_path)
    assert measured.returncode == 1
    assert "LU.b: not measured" in measured.stdout and "no N+Activ" in measured.stdout
