import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tester"))
import limits
from waveforms import FREQUENCY, stepped_time, write

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ["tt", "fast"]
TEMPERATURES = [-40, 125]
SAMPLES = 2
DWELL = 12e-9
OUTPUT_DBM = np.array([-4.0, 0.0, 4.0, 8.0])

# limits of the fake tree, worked by hand from tests/cases/tester_vpd.txt and tester_itest.txt: at x dB above
# -4 dBm the steepest run (fast, -40 C) gains 0.5 * (7 + 0.5 * x) + 0.0625 mV for 0.5 dB more, and 1 mV is added
VPD_KNOWN = [(0, 51 - 5.5625, 59 + 5.5625, "fast 125 C", "fast -40 C"),
             (3, 71.25 - 6.3125, 88.25 + 6.3125, "fast 125 C", "fast -40 C"),
             (6, 96 - 7.0625, 122 + 7.0625, "fast 125 C", "fast -40 C")]
GUARDS = [5.5625, 6.3125, 7.0625]
ITEST_KNOWN = (68.0, 81.5, "tt 125 C sample 1", "fast -40 C sample 2")


def rows(name):
    lines = (CASES / name).read_text().splitlines()
    return [line.split() for line in lines if line.strip() and not line.startswith("#")]


def fill(name, passives, **fields):
    """A case file with its fields filled in, the passives given as - for typical or as the corner of all three."""
    extra = "" if passives == "-" else f", res {passives}, cap {passives}, hbt {passives}"
    return (CASES / name).read_text().format(passives=extra, **fields)


def write_detector(path, offset_mv, slope_mv_per_db, bend_mv_per_db2, rfout_scale=1.0):
    """A stepped tone at the output, and a VPD that rises from 30 mV plus the offset at -4 dBm, bending upward in dB."""
    amplitudes = np.sqrt(2 * 50 * 1e-3 * 10 ** (OUTPUT_DBM / 10))
    time, envelope = stepped_time(amplitudes, DWELL, step=4e-12)
    rfout = rfout_scale * envelope * np.sin(2 * np.pi * FREQUENCY * time + 0.4)
    index = np.clip(((time - 1e-12) // DWELL).astype(int), 0, len(OUTPUT_DBM) - 1)
    above = OUTPUT_DBM[index] + 4
    vpd = 1e-3 * (30 + offset_mv + slope_mv_per_db * above + bend_mv_per_db2 * above ** 2)
    vpd = vpd + 1e-3 * np.sin(2 * np.pi * FREQUENCY * time)
    write(path, time, [envelope, rfout, vpd])


def build_tree(out, vpd=None, itest=None):
    """A signoff sim output folder with two corners, two temperatures and two mismatch samples."""
    for corner, process, passives, vdd, celsius, sample, itest_ua in rows("tester_itest.txt"):
        folder = out / "spec" / "replica" / f"{corner}_temp_{celsius}_sample_{sample}"
        folder.mkdir(parents=True)
        value = (itest or {}).get((corner, int(celsius), int(sample)), itest_ua)
        setting = {"passives": passives, "process": process, "vdd": vdd, "celsius": celsius}
        (folder / "run.log").write_text(fill("tester_replica.log", itest_ua=value, **setting))
        (folder / "run.sp").write_text(fill("tester_replica.sp", **setting))
        shutil.copy(CASES / "tester_replica.spice", folder / "cells.spice")
    for corner, process, passives, vdd, celsius, offset, slope, bend in rows("tester_vpd.txt"):
        folder = out / "spec" / "detector" / corner
        if not folder.is_dir():
            folder.mkdir(parents=True)
            setting = {"passives": passives, "process": process, "vdd": vdd}
            (folder / "run.log").write_text(fill("tester_detector.log", **setting))
            (folder / "run.sp").write_text(fill("tester_detector.sp", **setting))
            shutil.copy(CASES / "tester_detector.spice", folder / "cells.spice")
        law = (vpd or {}).get((corner, int(celsius)), (float(offset), float(slope), float(bend)))
        write_detector(folder / f"detector_{celsius}.txt", *law)
    return out


@pytest.fixture(scope="module")
def good_tree(tmp_path_factory):
    return build_tree(tmp_path_factory.mktemp("tester") / "run")


@pytest.fixture
def tree(good_tree, tmp_path):
    return Path(shutil.copytree(good_tree, tmp_path / "run"))


def limits_of(out):
    return limits.limits(out, CORNERS, TEMPERATURES, SAMPLES)


def check_known(vpd_rows, itest):
    for row, (level, low, high, least_at, greatest_at) in zip(vpd_rows, VPD_KNOWN):
        assert row["level"] == level
        assert row["low"] == pytest.approx(low, abs=0.05)
        assert row["high"] == pytest.approx(high, abs=0.05)
        assert (row["least_at"], row["greatest_at"]) == (least_at, greatest_at)
    assert itest["low"] == pytest.approx(ITEST_KNOWN[0], abs=1e-9)
    assert itest["high"] == pytest.approx(ITEST_KNOWN[1], abs=1e-9)
    assert (itest["least_at"], itest["greatest_at"]) == ITEST_KNOWN[2:]


def test_known_limits(good_tree):
    vpd_rows, detector, itest, replica = limits_of(good_tree)
    check_known(vpd_rows, itest)
    assert [row["guard"] for row in vpd_rows] == pytest.approx(GUARDS, abs=0.02)
    assert detector.corners() == "tt (tt, 1.5 V), fast (ff, 1.6 V, res bcs, cap bcs, hbt bcs)"
    assert detector.netlist() == "pa_core schematic"
    assert (detector.runs, detector.points) == (2, 4)
    assert replica.netlist() == "pa_core extracted from its layout" and replica.runs == 8


def test_prints_the_table(good_tree, capsys):
    limits.main([str(good_tree), "--corner", "tt,fast", "--temperatures=-40,125", "--samples", "2"])
    printed = capsys.readouterr().out.splitlines()
    found = [[float(word) for word in line.split()[:3]] for line in printed if line.split()[:1] in (["0"], ["3"], ["6"])]
    assert [level for level, _, _ in found] == [0, 3, 6]
    # rounded outward to 0.1 mV, so each printed limit is the known one or 0.1 mV wider
    for (_, low, high), (_, known_low, known_high, _, _) in zip(found, VPD_KNOWN):
        assert known_low - 0.11 < low <= known_low + 0.02 and known_high - 0.02 <= high < known_high + 0.11
    assert any(line.split()[:2] == ["68.0", "81.5"] for line in printed)
    assert "from: bench replica, pa_core extracted from its layout, mismatch samples 1 to 2, -40 125 C, 8 runs" in printed
    assert "corners: tt (tt, 1.5 V), fast (ff, 1.6 V, res bcs, cap bcs, hbt bcs)" in printed


@pytest.mark.parametrize("swapped", [False, True])
def test_worst_either_order(tmp_path, swapped):
    # the extremes trade places between two runs, so the values stay and only their runs change
    vpd, itest = {}, {}
    if swapped:
        vpd = {("fast", -40): (1.0, 4.0, 0.25), ("fast", 125): (-3.0, 7.0, 0.25)}
        itest = {("tt", 125, 1): "80.5", ("fast", -40, 2): "69.0"}
    vpd_rows, _, result, _ = limits_of(build_tree(tmp_path / "run", vpd, itest))
    for row, (_, low, high, least_at, greatest_at) in zip(vpd_rows, VPD_KNOWN):
        assert (row["low"], row["high"]) == (pytest.approx(low, abs=0.05), pytest.approx(high, abs=0.05))
        assert (row["least_at"], row["greatest_at"]) == ((greatest_at, least_at) if swapped else (least_at, greatest_at))
    assert (result["low"], result["high"]) == (pytest.approx(68.0), pytest.approx(81.5))
    expected = ("fast -40 C sample 2", "tt 125 C sample 1") if swapped else ITEST_KNOWN[2:]
    assert (result["least_at"], result["greatest_at"]) == expected


def test_worst_does_not_follow_the_listing_order():
    runs = [("a", 70.0), ("b", 69.0), ("c", 80.5), ("d", 75.0)]
    assert limits.itest_limits(runs) == limits.itest_limits(runs[::-1])


def test_output_power_at_twice_its_value_moves_the_limits(tmp_path):
    # 3 dB more output power on one run reads its VPD at 0.99 dB above -4 dBm in place of 4 dB
    out = build_tree(tmp_path / "run")
    write_detector(out / "spec" / "detector" / "fast" / "detector_125.txt", 1.0, 4.0, 0.25, rfout_scale=np.sqrt(2))
    vpd_rows, _, _, _ = limits_of(out)
    above = 4 - 10 * np.log10(2)
    assert vpd_rows[0]["low"] == pytest.approx(31 + 4 * above + 0.25 * above ** 2 - 5.5625, abs=0.05)
    assert vpd_rows[0]["low"] < VPD_KNOWN[0][1] - 10


def test_output_amplitude_at_twice_its_value_fails(tmp_path):
    out = build_tree(tmp_path / "run")
    write_detector(out / "spec" / "detector" / "fast" / "detector_125.txt", 1.0, 4.0, 0.25, rfout_scale=2.0)
    with pytest.raises(limits.TesterError, match="tone level 0 dBm is outside the swept 2.02 to 14.02 dBm"):
        limits_of(out)


def test_negative_itest_fails(tmp_path):
    out = build_tree(tmp_path / "run", itest={("fast", 125, 2): "-77.5"})
    with pytest.raises(limits.TesterError, match="must source"):
        limits_of(out)


def test_falling_vpd_fails(tmp_path):
    out = build_tree(tmp_path / "run", vpd={("tt", -40): (0.0, -6.0, 0.25)})
    with pytest.raises(limits.TesterError, match="VPD does not rise"):
        limits_of(out)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(limits.TesterError, match="is missing"):
        limits_of(tmp_path / "nothing")


def test_missing_replica_run_fails(tree):
    shutil.rmtree(tree / "spec" / "replica" / "fast_temp_125_sample_2")
    with pytest.raises(limits.TesterError, match="no replica run at fast, 125 C, sample 2"):
        limits_of(tree)


def test_missing_detector_temperature_fails(tree):
    (tree / "spec" / "detector" / "tt" / "detector_125.txt").unlink()
    with pytest.raises(limits.TesterError, match="detector_125.txt"):
        limits_of(tree)


def test_missing_corner_fails(tree):
    with pytest.raises(limits.TesterError, match="no detector run at slow"):
        limits.limits(tree, ["tt", "slow", "fast"], TEMPERATURES, SAMPLES)


def test_unexpected_run_fails(tree):
    shutil.copytree(tree / "spec" / "replica" / "tt_temp_-40_sample_1", tree / "spec" / "replica" / "tt_temp_-40_sample_3")
    with pytest.raises(limits.TesterError, match="not among the expected runs"):
        limits_of(tree)


@pytest.mark.parametrize("case, message", [("tester_garbled.log", "cannot read itest_ua"),
                                           ("tester_no_figure.log", "no line 'itest_ua")])
def test_garbled_run_fails(tree, case, message):
    shutil.copy(CASES / case, tree / "spec" / "replica" / "tt_temp_-40_sample_1" / "run.log")
    with pytest.raises(limits.TesterError, match=message):
        limits_of(tree)


def test_run_at_another_supply_fails(tree):
    path = tree / "spec" / "replica" / "fast_temp_-40_sample_2" / "run.sp"
    path.write_text(path.read_text().replace("1.6 V", "1.5 V"))
    with pytest.raises(limits.TesterError, match="other fast runs of replica at ff, 1.6 V"):
        limits_of(tree)


def test_mixed_netlists_fail(tree):
    shutil.copy(CASES / "tester_detector.spice", tree / "spec" / "replica" / "tt_temp_125_sample_2" / "cells.spice")
    with pytest.raises(limits.TesterError, match="mix schematic and extracted"):
        limits_of(tree)


def test_truncated_waveform_fails(tree):
    path = tree / "spec" / "detector" / "fast" / "detector_-40.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(limits.TesterError, match="detector_-40.txt"):
        limits_of(tree)


def test_command_fails_with_a_message(tree):
    (tree / "spec" / "replica" / "tt_temp_125_sample_2" / "run.log").unlink()
    with pytest.raises(SystemExit) as failure:
        limits.main([str(tree), "--corner", "tt,fast", "--temperatures=-40,125", "--samples", "2"])
    assert str(failure.value).startswith("tester: ") and "run.log is missing" in str(failure.value)
