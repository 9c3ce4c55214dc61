# ----------------------------------------------------------------------------
# test_offgrid.py : the constraint study's errors between grid points
# ----------------------------------------------------------------------------

from types import SimpleNamespace

import pytest

from arc_ledger import offgrid
from arc_ledger.constraints import Point

PS = 1e-12

# axes of two intervals, a delay index with one more slew on each, and a plane whose corners all differ
ENABLES, DATAS = [10 * PS, 100 * PS, 1000 * PS], [10 * PS, 200 * PS, 1000 * PS]
ENABLE_INDEX, DATA_INDEX = ENABLES + [500 * PS], DATAS + [20 * PS]


def plane(enable, data):
    return 50 * PS + 0.3 * enable - 0.1 * data


def searched(values, bend=0.0):
    """A run whose written figures are values(enable, data), bent by bend at every off-grid pair."""
    written = {}
    enables = sorted(set(ENABLES) | set(offgrid.between(ENABLES, sorted(ENABLE_INDEX))))
    datas = sorted(set(DATAS) | set(offgrid.between(DATAS, sorted(DATA_INDEX))))
    for enable in enables:
        for data in datas:
            on_grid = enable in ENABLES and data in DATAS
            for figure in ("setup", "hold"):
                for edge in ("rise", "fall"):
                    written[Point(figure, edge, enable, data)] = values(enable, data) + (0 if on_grid else bend)
        for edge in ("rise", "fall"):
            written[Point("pulse", edge, enable, DATAS[0])] = values(enable, 0.0) + (0 if enable in ENABLES else bend)
    return SimpleNamespace(written=written)


AXES = ((ENABLES, DATAS), (sorted(ENABLE_INDEX), sorted(DATA_INDEX)))


def test_a_plane_has_no_error_off_the_grid():
    rows, reason = offgrid.table_errors(searched(plane), AXES, "setup", "rise")
    assert reason is None
    # middles and the left-out index slews: 3 off the enable axis, 3 off the data axis
    assert len(rows) == 3 * (3 + 3) + 3 * 3
    assert max(row["ratio"] for row in rows) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("bend, over", [(2.01 * PS, True), (1.99 * PS, False), (-2.01 * PS, True)])
def test_a_bend_just_past_the_floor_is_over_the_bound(bend, over):
    # the plane stays under 40 ps off the grid, where the bound is its 2 ps floor
    rows, _ = offgrid.table_errors(searched(lambda enable, data: 10 * PS + 0.01 * enable + 0.01 * data, bend), AXES,
                                   "hold", "fall")
    assert all(row["bound"] == pytest.approx(2 * PS, rel=1e-9, abs=0) for row in rows)
    assert all((row["ratio"] > 1) == over for row in rows)
    assert all(row["error"] == pytest.approx(-bend, rel=1e-6, abs=0) for row in rows)


def test_the_worst_row_is_found_in_either_order():
    rows = [{"corner": "c", "cell": "x", "table": "t", "ratio": ratio} for ratio in (0.5, 1.5, None)]
    for order in (rows, rows[::-1]):
        worst, over, unsearched = offgrid.worst_rows(order)[("c", "x", "t")]
        assert worst["ratio"] == 1.5 and over == 1 and unsearched == 1


def test_pulse_is_the_longer_edge_between_its_points():
    run = searched(plane)
    run.written[Point("pulse", "fall", 500 * PS, DATAS[0])] = plane(500 * PS, 0.0) + 30 * PS
    rows, reason = offgrid.pulse_errors(run, AXES)
    assert reason is None
    by_slew = {round(row["enable_slew"] / PS, 1): row for row in rows}
    assert set(by_slew) == {55.0, 500.0, 550.0}
    assert by_slew[500.0]["error"] == pytest.approx(-30 * PS, rel=1e-6, abs=0)
    assert by_slew[55.0]["error"] == pytest.approx(0.0, abs=1e-18)


def test_a_grid_point_without_a_figure_leaves_the_table_uncompared():
    run = searched(plane)
    del run.written[Point("setup", "fall", ENABLES[1], DATAS[2])]
    rows, reason = offgrid.table_errors(run, AXES, "setup", "fall")
    assert rows == [] and reason == "a grid point of the search missed"


def test_an_off_grid_point_without_a_figure_is_counted_unresolved():
    run = searched(plane)
    del run.written[Point("setup", "fall", (ENABLES[1] + ENABLES[2]) / 2, DATAS[0])]
    rows, _ = offgrid.table_errors(run, AXES, "setup", "fall")
    missing = [row for row in rows if row["searched"] is None]
    assert len(missing) == 1 and missing[0]["ratio"] is None


@pytest.mark.parametrize("option", [["--gate"], ["--leakage", "x.csv"], ["--pending", "p"]])
def test_study_refuses_options_it_does_not_take(tmp_path, capsys, option):
    from arc_ledger.__main__ import main
    assert main(["study", "constraints", *option, "--build", str(tmp_path)]) == 2
    assert f"{option[0]}: the constraint study measures the written corners" in capsys.readouterr().err


def test_study_without_a_written_library_fails(tmp_path, capsys):
    from arc_ledger.__main__ import main
    assert main(["study", "constraints", "--corner", "tt_025C_1v80", "--build", str(tmp_path)]) == 2
    assert "no Liberty for tt_025C_1v80" in capsys.readouterr().err


def test_study_writes_the_errors_and_the_searched_figures_of_every_corner(tmp_path, monkeypatch, capsys):
    rows = {"tt_025C_1v80": 1.5, "tt_100C_1v80": 0.5}
    header = "corner,cell,figure\n"

    def corner_run(corner, build, jobs):
        row = {"corner": corner.name, "cell": "x", "table": "setup_falling rise", "enable_slew": 1e-11,
               "data_slew": 2e-11, "lookup": 1e-11, "bound": 2e-12, "searched": 1e-11 - rows[corner.name] * 2e-12,
               "error": rows[corner.name] * 2e-12, "ratio": rows[corner.name]}
        return [row], {}, {"x": (3, 30, 9.0)}, header + f"{corner.name},x,setup\n"

    monkeypatch.setattr(offgrid, "study_corner", corner_run)
    assert offgrid.study(list(rows), tmp_path, 1) == 0
    points = (tmp_path / "study" / "constraints_offgrid_points.csv").read_text().splitlines()
    assert points == ["corner,cell,figure", "tt_025C_1v80,x,setup", "tt_100C_1v80,x,setup"]
    errors = (tmp_path / "study" / "constraints_offgrid.csv").read_text().splitlines()
    assert len(errors) == 3 and errors[1].endswith(",1.5")
    out = capsys.readouterr()
    assert "tt_025C_1v80  x  setup_falling rise  1 of 1 pairs over the bound" in out.out
    assert "tt_100C_1v80  x  setup_falling rise  0 of 1 pairs over the bound" in out.out
    assert "tt_100C_1v80: x: 3 searches, 30 transients, 9 core-seconds" in out.err
