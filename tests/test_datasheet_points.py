import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import datasheet_points  # noqa: E402
from datasheet_points import PointsError, figures, spread_rows  # noqa: E402


def replica_tree(root, values):
    for corner in datasheet_points.CORNERS:
        for temperature in datasheet_points.TEMPERATURES:
            for sample, value in enumerate(values, start=1):
                run = root / "spec" / "replica" / f"{corner}_temp_{temperature}_sample_{sample}"
                run.mkdir(parents=True)
                (run / "run.log").write_text(f"error_pct = 1.0\niq_ma = {value}\n")
    return root


@pytest.mark.parametrize("values", [[9.0, 8.0, 10.0], [10.0, 9.0, 8.0]])
def test_spread_picks_least_and_most_in_either_order(tmp_path, values):
    rows = spread_rows(replica_tree(tmp_path, values))
    corner, temperature, count, mean, low, high, deviation = rows[0]
    assert count == 3
    assert mean == pytest.approx(9.0)
    assert low == (8.0, values.index(8.0) + 1)
    assert high == (10.0, values.index(10.0) + 1)
    assert deviation == pytest.approx(1.0)


def test_missing_figure_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("p1db_dbm = 14.0\n")
    with pytest.raises(PointsError, match="no vcb_peak_v"):
        figures(log, ["p1db_dbm", "vcb_peak_v"])


def test_garbled_value_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("p1db_dbm = 14.0x\n")
    with pytest.raises(PointsError, match="unread value"):
        figures(log, ["p1db_dbm"])


def test_repeated_figure_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("p1db_dbm = 14.0\np1db_dbm = 13.0\n")
    with pytest.raises(PointsError, match="twice"):
        figures(log, ["p1db_dbm"])


def test_missing_corner_fails(tmp_path):
    replica_tree(tmp_path, [9.0, 8.0])
    for run in (tmp_path / "spec" / "replica").glob("tt_temp_125_*"):
        for item in run.iterdir():
            item.unlink()
        run.rmdir()
    with pytest.raises(PointsError, match="0 replica samples at tt, 125 C"):
        spread_rows(tmp_path)


def model_tree(root, corners=datasheet_points.CORNERS):
    for number, corner in enumerate(corners):
        run = root / "spec" / "model" / corner
        run.mkdir(parents=True)
        (run / "command.log").write_text("".join(f"{name} = {number + 0.5}\n" for name in datasheet_points.MODEL_FIGURES))
    return root


def test_model_rows_by_corner(tmp_path):
    rows = datasheet_points.model_rows(model_tree(tmp_path))
    assert [corner for corner, _ in rows] == list(datasheet_points.CORNERS)
    assert rows[1][1]["backoff_4pct_db"] == 1.5


def test_model_rows_need_every_corner(tmp_path):
    model_tree(tmp_path, datasheet_points.CORNERS[:2])
    with pytest.raises(PointsError, match="is missing"):
        datasheet_points.model_rows(tmp_path)
