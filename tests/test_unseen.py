# ----------------------------------------------------------------------
# test_unseen.py  Unseen-point comparison of full and reduced netlists
# ----------------------------------------------------------------------

import json

import pytest

from sorrel import kit, unseen

LIMITS = {"delay_pct": 5.0, "delay_ps": 2.0, "slew_pct": 5.0, "slew_ps": 2.0}
SLEWS  = [5e-12, 1.3e-11, 3.3e-11, 8.7e-11, 2.2e-10, 5.8e-10, 1.5e-9]
LOADS  = [5e-16, 1.2e-15, 3.2e-15, 8.1e-15, 2.1e-14, 5.2e-14, 1.3e-13]


def test_points_are_off_the_grid_in_both_axes():
    points = unseen.choose(SLEWS, LOADS, seed=7)
    assert set(points) == {"mid1", "mid2", "last", "seed"}
    for slew, load in points.values():
        assert all(abs(slew - value) > 1e-3 * value for value in SLEWS)
        assert all(abs(load - value) > 1e-3 * value for value in LOADS)
        assert SLEWS[0] < slew < SLEWS[-1] and LOADS[0] < load < LOADS[-1]


def test_last_interval_of_both_axes():
    slew, load = unseen.choose(SLEWS, LOADS, seed=7)["last"]
    assert SLEWS[-2] < slew < SLEWS[-1]
    assert LOADS[-2] < load < LOADS[-1]


def test_seeded_point_is_repeatable():
    assert unseen.choose(SLEWS, LOADS, 11)["seed"] == unseen.choose(SLEWS, LOADS, 11)["seed"]
    assert unseen.choose(SLEWS, LOADS, 11)["seed"] != unseen.choose(SLEWS, LOADS, 12)["seed"]


def test_small_grid_fails():
    with pytest.raises(unseen.UnseenError, match="too small"):
        unseen.choose(SLEWS[:3], LOADS, 1)


@pytest.mark.parametrize("full_ps, reduced_ps, passes", [
    (100.0, 104.99, True),    # inside 5%
    (100.0, 105.01, False),   # just past 5%
    (100.0, 94.99, False),    # just past 5%, other sign
    (20.0, 21.99, True),      # the 2 ps floor applies
    (20.0, 22.01, False),     # just past the 2 ps floor
])
def test_bound_either_side(full_ps, reduced_ps, passes):
    full = (full_ps * 1e-12, full_ps * 1e-12)
    reduced = (reduced_ps * 1e-12, full_ps * 1e-12)
    rows = unseen.compare(full, reduced, LIMITS)
    assert rows[0]["figure"] == "delay" and rows[0]["pass"] is passes
    assert rows[1]["figure"] == "slew" and rows[1]["pass"]


def test_slew_judged_on_its_own():
    rows = unseen.compare((50e-12, 300e-12), (50e-12, 316e-12), LIMITS)
    assert rows[0]["pass"] and not rows[1]["pass"]
    assert rows[1]["error_ps"] == pytest.approx(16.0)


def test_not_a_number_fails():
    with pytest.raises(unseen.UnseenError, match="not a number"):
        unseen.compare((float("nan"), 1e-12), (1e-12, 1e-12), LIMITS)


def test_limits_missing_or_incomplete(tmp_path):
    with pytest.raises(unseen.UnseenError, match="missing"):
        unseen.load_limits(tmp_path / "absent.toml")
    path = tmp_path / "limits.toml"
    path.write_text("[playback]\ndelay_pct = 5.0\n")
    with pytest.raises(unseen.UnseenError, match="has no delay_ps, slew_pct, slew_ps"):
        unseen.load_limits(path)


def test_project_limits_are_the_specification():
    assert unseen.load_limits() == LIMITS


def test_wholesale_rows_are_refused():
    rows = {"playback:*": "r r r", "playback:buf_8/*": "r r r",
            "playback:buf_8/A->X/rise/mid1:delay": "r r r", "claims:*": "r r r"}
    assert sorted(unseen.wholesale(rows)) == ["playback:*", "playback:buf_8/*"]


def test_disable_arc_is_compared_on_its_delay_alone():
    rows = unseen.compare((100e-12, None), (104e-12, None), LIMITS)
    assert [row["figure"] for row in rows] == ["delay"]
    assert rows[0]["pass"] and rows[0]["error_ps"] == pytest.approx(4.0)
    with pytest.raises(unseen.UnseenError, match="slew measured in one netlist only"):
        unseen.compare((100e-12, None), (104e-12, 30e-12), LIMITS)


# ----------------------------------------------------------------------
# One arc of a grid report, ngspice stubbed
# ----------------------------------------------------------------------

def test_side_state_of_the_grid_report_reaches_both_netlists(tmp_path, monkeypatch):
    report = tmp_path / "sorrel_tt.json"
    arc = {"slews_ps": [value * 1e12 for value in SLEWS], "loads_ff": [value * 1e15 for value in LOADS],
           "states": ["B"]}
    report.write_text(json.dumps({"cells": {"sky130_fd_sc_hd__nand2_1": {"arcs": {"A->Y": arc}}}}))
    asked = []

    # the reduced netlist is 1 ps slower in delay and slew, inside the 2 ps floor
    def measure_points(path, cell, points, corner_name, run_root, jobs, states=None):
        asked.append((cell, states))
        late = 1e-12 if "reduced" in str(path) else 0.0
        return {"A->Y": {edge: [(50e-12 + late, 30e-12 + late, 5e-15)] * len(points)
                         for edge in ("rise", "fall")}}

    monkeypatch.setattr("sorrel.characterise.flow.measure_points", measure_points)
    entry, misses = unseen.check_cell("nand2_1", "tt", LIMITS, 1, tmp_path / "runs", report)
    assert asked == [("nand2_1", {"A->Y": ["B"]})] * 2
    assert misses == {} and entry["missed"] == []
    rows = entry["arcs"]["A->Y"]
    assert len(rows) == 4 * 2 * 2
    assert all(row["error_ps"] == pytest.approx(1.0) for row in rows)
    energies = entry["energy"]["A->Y"]
    assert len(energies) == 8 * 2
    assert {row["point"] for row in energies} == {"mid1", "mid2", "last", "seed", "fast_light",
                                                  "fast_heavy", "slow_light", "slow_heavy"}
    assert all(row["pass"] and row["error_fj"] == 0.0 for row in energies)



# ----------------------------------------------------------------------
# Verdict against the list of unmet figures, ngspice runs stubbed
# ----------------------------------------------------------------------

def stub_check(bad=()):
    """check_cell with made-up delays: one arc, point mid1, both edges;
    (cell, edge) in BAD misses by 10%; a cell named broken can't run."""
    def check_cell(cell, corner_name, limits, jobs, run_root, grid_report):
        short = kit.short_name(cell)
        if short == "broken":
            raise unseen.UnseenError(f"{cell}: arc A->X was not measured")
        rows, misses = [], {}
        for edge in ("rise", "fall"):
            reduced = 110e-12 if (short, edge) in bad else 100e-12
            for row in unseen.compare((100e-12, 50e-12), (reduced, 50e-12), limits):
                row.update(point="mid1", slew_ps=20.0, load_ff=2.0, edge=edge)
                rows.append(row)
                if not row["pass"]:
                    misses[f"{short}/A->X/{edge}/mid1:{row['figure']}"] = "made-up miss"
        return {"seconds": {"full": 0.0, "reduced": 0.0}, "arcs": {"A->X": rows},
                "missed": list(misses)}, misses
    return check_cell


def playback(tmp_path, monkeypatch, cells, rows, bad=()):
    monkeypatch.setattr(unseen, "check_cell", stub_check(bad))
    listed = tmp_path / "pending"
    listed.write_text("# unmet figures\n" + rows)
    return unseen.run(cells, "tt", pending_path=listed, out=tmp_path / "playback.json")


def test_rows_of_cells_and_points_not_compared_are_not_stale(tmp_path, monkeypatch):
    outside = "playback:inv_1/A->Y/rise/mid1:delay   a true miss of a cell outside the sample\n"
    assert playback(tmp_path, monkeypatch, ["buf_8"], outside)
    assert unseen.compared(json.loads((tmp_path / "playback.json").read_text())) == [
        "buf_8/A->X/fall/mid1", "buf_8/A->X/rise/mid1"]
    other_point = "playback:buf_8/A->X/rise/last:delay   a miss at a point not drawn here\n"
    assert playback(tmp_path, monkeypatch, ["buf_8"], other_point)
    # a row of a point compared, under which nothing misses, is stale
    mine = "playback:buf_8/A->X/rise/mid1:delay   made-up miss of the reduced netlist\n"
    assert not playback(tmp_path, monkeypatch, ["buf_8"], mine)
    assert playback(tmp_path, monkeypatch, ["buf_8"], mine, bad=[("buf_8", "rise")])
    assert not playback(tmp_path, monkeypatch, ["buf_8"], "", bad=[("buf_8", "rise")])


def test_cell_that_cannot_run_fails_though_listed(tmp_path, monkeypatch, capsys):
    row = "playback:broken/A->X/rise/mid1:delay   made-up miss of a cell that does not run\n"
    assert not playback(tmp_path, monkeypatch, ["buf_8", "broken"], row)
    printed = capsys.readouterr().out
    assert "FAIL playback:broken: could not run: UnseenError" in printed
    assert "remove the row" not in printed


# ----------------------------------------------------------------------
# Hidden-power points
# ----------------------------------------------------------------------

def test_slew_points_hold_both_ends_and_four_off_the_index():
    points = unseen.slew_points(SLEWS, 7)
    assert points["fast"] == SLEWS[0] and points["slow"] == SLEWS[-1]
    inside = [points[name] for name in ("mid1", "mid2", "last", "seed")]
    assert all(SLEWS[0] < slew < SLEWS[-1] for slew in inside)
    assert all(abs(slew - value) > 1e-3 * value for slew in inside for value in SLEWS)
    assert SLEWS[-2] < points["last"] < SLEWS[-1]
    assert unseen.slew_points(SLEWS, 7) == points and unseen.slew_points(SLEWS, 8) != points


def test_slew_points_of_a_short_index_fail():
    with pytest.raises(unseen.UnseenError, match="too small"):
        unseen.slew_points(SLEWS[:3], 7)
