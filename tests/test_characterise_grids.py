# ----------------------------------------------------------------------
# test_characterise_grids.py  Characterisation on another report's grids
# ----------------------------------------------------------------------

import json
import math

import pytest

from sorrel.characterise import cells, flow, grid, hidden, measure, scout, sequential, tristate
from sorrel.characterise.flow import CharacteriseError

INV    = "sky130_fd_sc_hd__inv_1"
EBUFN  = "sky130_fd_sc_hd__ebufn_2"
DFF    = "sky130_fd_sc_hd__dfxtp_1"
MUX    = "sky130_fd_sc_hd__mux4_2"
NAMES  = ("inv_1", "ebufn_2", "dfxtp_1", "mux4_2")

# Own largest load of every output in the stand-in, far from the report's
OWN_MAX_CAPACITANCE = 500e-15


# ----------------------------------------------------------------------
# Made-up report
# ----------------------------------------------------------------------

def arc_names(cell):
    names = [arc.name for arc in cell.arcs]
    if cell.full == EBUFN:
        names += ["TE_B->Z three_state_enable", "TE_B->Z three_state_disable"]
    return names


def made_up_report():
    """Arc k of a cell gets three slews and four loads, shifted by k so
    that no two arcs share an index, except that the enable and disable
    of a three-state output share one, as characterisation leaves them."""
    report = {"cells": {}}
    for name in NAMES:
        cell = cells.cell(name)
        arcs = {}
        for k, arc in enumerate(arc_names(cell)):
            k = k - 1 if arc.endswith("three_state_disable") else k
            arcs[arc] = {"slews_ps": [7.0 + k, 40.0 + k, 300.0 + k],
                         "loads_ff": [1.0 + k, 3.5 + k, 12.0 + k, 80.0 + k]}
        entry = {"arcs": arcs, "constraints": []}
        if cell.ff:
            for pin, timing_type in sequential.constraint_keys(cell):
                width = timing_type == "min_pulse_width"
                entry["constraints"].append({
                    "pin": pin, "timing_type": timing_type,
                    "clock_slews_ps": [9.0, 90.0] if width else [6.0, 60.0, 600.0],
                    "data_slews_ps": None if width else [8.0, 800.0]})
        report["cells"][cell.full] = entry
    return report


def write_report(tmp_path, report):
    path = tmp_path / "grids" / "sorrel_tt.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report, indent=2))
    return path


def scaled(values, scale):
    return [value * scale for value in values]


# ----------------------------------------------------------------------
# Stand-in for ngspice
# ----------------------------------------------------------------------

@pytest.fixture
def stand_in(monkeypatch):
    """Every run returns a smooth made-up figure, and the (cell, arc)
    of every point run is recorded."""
    ran = {"points": {}, "constraints": {}}

    def arc_key(job):
        if hasattr(job, "arc"):
            return job.cell.full, job.arc.name
        return job.cell.full, f"{job.control}->{job.output} {job.kind}"

    def timing(job):
        held = ran["points"].setdefault(arc_key(job), set())
        measured = {}
        for k, (slew, load, _) in enumerate(job.points):
            held.add((slew, load))
            value = 20e-12 + 0.2 * slew + 3e3 * load
            measured[k] = {"rise": (value, 2 * value, 1e-3 * value),
                           "fall": (1.1 * value, 1.5 * value, 2e-3 * value)}
        return measured

    def constraint(job):
        ran["constraints"].setdefault((job.cell.full, job.pin, sequential.KINDS[job.kind]),
                                      set()).update(job.points)
        return {"values": [50e-12] * len(job.points), "references": [], "floors": []}

    monkeypatch.setattr(scout, "run_max_capacitance",
                        lambda job: (OWN_MAX_CAPACITANCE, measure.Drive(10e-12, 2e3)))
    monkeypatch.setattr(measure, "run_capacitance", lambda job: (2e-15, 2.1e-15))
    monkeypatch.setattr(tristate, "run_z_capacitance", lambda job: (3e-15, 3.1e-15))
    monkeypatch.setattr(measure, "run_leakage", lambda job: [({}, 1e-9)])
    monkeypatch.setattr(sequential, "run_leakage", lambda job: [({}, 2e-9)])
    for module, name in ((measure, "run_arc"), (sequential, "run_clock"),
                         (tristate, "run_enable"), (tristate, "run_disable")):
        monkeypatch.setattr(module, name, timing)
    monkeypatch.setattr(sequential, "run_constraint", constraint)
    monkeypatch.setattr(hidden, "characterise", lambda cell, *rest: (
        [], {"runs": 0, "seconds": 0.0, "groups": {}}))
    return ran


def run(tmp_path, grids, names=NAMES):
    return flow.characterise(list(names), lambda name: tmp_path / "stand-in.spice", "tt",
                             tmp_path / "out" / "sorrel_tt.lib", 1, run_root=tmp_path / "runs",
                             grids=grids)


@pytest.fixture
def netlist(tmp_path):
    (tmp_path / "stand-in.spice").write_text("* stand-in\n")


# ----------------------------------------------------------------------
# Fixed grids
# ----------------------------------------------------------------------

def test_points_run_are_exactly_those_of_the_report(tmp_path, stand_in, netlist):
    made = made_up_report()
    report = run(tmp_path, write_report(tmp_path, made))
    assert report["failed"] == {} and sorted(report["written"]) == sorted([INV, EBUFN, DFF, MUX])

    # every arc, at the report's points and no other
    expected = {}
    for cell, entry in made["cells"].items():
        for arc, item in entry["arcs"].items():
            expected[(cell, arc)] = {(slew, load) for slew in scaled(item["slews_ps"], 1e-12)
                                     for load in scaled(item["loads_ff"], 1e-15)}
    assert stand_in["points"] == expected
    assert (MUX, "S0->X.pos") in expected and (EBUFN, "TE_B->Z three_state_disable") in expected
    assert (DFF, "CLK->Q") in expected

    # constraints on the report's clock and data slews
    constraints = {}
    for item in made["cells"][DFF]["constraints"]:
        clocks = scaled(item["clock_slews_ps"], 1e-12)
        datas = [None] if item["data_slews_ps"] is None else scaled(item["data_slews_ps"], 1e-12)
        constraints[(DFF, item["pin"], item["timing_type"])] = {(a, b) for a in clocks
                                                                for b in datas}
    assert stand_in["constraints"] == constraints


def test_new_report_holds_the_same_grids_and_own_max_capacitance(tmp_path, stand_in, netlist):
    made = made_up_report()
    path = write_report(tmp_path, made)
    report = run(tmp_path, path)
    assert report["grids"] == str(path)
    for cell, entry in made["cells"].items():
        written = report["cells"][cell]
        assert set(written["arcs"]) == set(entry["arcs"])
        for arc, item in entry["arcs"].items():
            assert written["arcs"][arc]["slews_ps"] == item["slews_ps"]
            assert written["arcs"][arc]["loads_ff"] == item["loads_ff"]
            assert written["arcs"][arc]["between_points"] == 0
            assert written["arcs"][arc]["rounds"] == []
            assert written["arcs"][arc]["added"] == []
        assert set(written["max_capacitance_ff"].values()) == {OWN_MAX_CAPACITANCE * 1e15}
    liberty = (tmp_path / "out" / "sorrel_tt.lib").read_text()
    assert 'index_2 ("0.001, 0.0035, 0.012, 0.08");' in liberty
    assert 'index_1 ("0.006, 0.06, 0.6");' in liberty


def test_own_grid_runs_between_points_without_a_report(tmp_path, stand_in, netlist):
    report = run(tmp_path, None, ["inv_1"])
    assert "grids" not in report
    arc = report["cells"][INV]["arcs"]["A->Y"]
    assert arc["loads_ff"][-1] == pytest.approx(OWN_MAX_CAPACITANCE * 1e15)
    assert len(arc["slews_ps"]) == len(arc["loads_ff"]) == grid.POINTS
    # the between-point check ran on the stand-in's plane and passed it
    assert len(arc["rounds"]) == 1 and arc["rounds"][0]["missed"] == 0


# ----------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------

def test_missing_arc_fails_naming_it_before_any_run(tmp_path, stand_in, netlist):
    made = made_up_report()
    del made["cells"][EBUFN]["arcs"]["TE_B->Z three_state_enable"]
    with pytest.raises(CharacteriseError, match=f"no grid for {EBUFN} arc TE_B->Z three_state_enable"):
        run(tmp_path, write_report(tmp_path, made))
    assert stand_in["points"] == {}


def test_missing_clock_arc_fails_naming_it(tmp_path, stand_in, netlist):
    made = made_up_report()
    del made["cells"][DFF]["arcs"]["CLK->Q"]
    with pytest.raises(CharacteriseError, match=f"no grid for {DFF} arc CLK->Q"):
        run(tmp_path, write_report(tmp_path, made))


def test_missing_cell_fails_naming_it(tmp_path, stand_in, netlist):
    made = made_up_report()
    del made["cells"][MUX]
    with pytest.raises(CharacteriseError, match=f"no grid for {MUX}"):
        run(tmp_path, write_report(tmp_path, made))


def test_missing_constraint_table_fails_naming_it(tmp_path, stand_in, netlist):
    made = made_up_report()
    made["cells"][DFF]["constraints"] = [item for item in made["cells"][DFF]["constraints"]
                                         if item["timing_type"] != "hold_rising"]
    with pytest.raises(CharacteriseError, match=f"no grid for {DFF} hold_rising of D"):
        run(tmp_path, write_report(tmp_path, made))


def test_missing_report_fails(tmp_path, stand_in, netlist):
    with pytest.raises(CharacteriseError, match="grid report missing"):
        run(tmp_path, tmp_path / "nowhere.json")


def test_garbled_json_fails_naming_the_report(tmp_path, stand_in, netlist):
    path = write_report(tmp_path, made_up_report())
    path.write_text(path.read_text()[:200])
    with pytest.raises(CharacteriseError, match="not a characterisation report"):
        run(tmp_path, path)
    assert stand_in["points"] == {}


def test_report_without_cells_fails(tmp_path, stand_in, netlist):
    with pytest.raises(CharacteriseError, match='no "cells" table'):
        run(tmp_path, write_report(tmp_path, [1, 2, 3]))


@pytest.mark.parametrize("loads, says", [
    ([1.0, "3.5", 12.0], "not a list of two or more numbers"),
    ([1.0], "not a list of two or more numbers"),
    (None, "not a list of two or more numbers"),
    ([1.0, 12.0, 3.5], "not positive and increasing"),
    ([0.0, 3.5, 12.0], "not positive and increasing"),
    ([1.0, 1.0, 12.0], "not positive and increasing"),
])
def test_garbled_index_fails_naming_the_arc(tmp_path, stand_in, netlist, loads, says):
    made = made_up_report()
    made["cells"][INV]["arcs"]["A->Y"]["loads_ff"] = loads
    with pytest.raises(CharacteriseError, match=f"{INV} A->Y loads_ff is {says}"):
        run(tmp_path, write_report(tmp_path, made))


def test_pulse_width_with_data_slews_fails(tmp_path, stand_in, netlist):
    made = made_up_report()
    for item in made["cells"][DFF]["constraints"]:
        if item["timing_type"] == "min_pulse_width":
            item["data_slews_ps"] = [8.0, 800.0]
    with pytest.raises(CharacteriseError, match="min_pulse_width of CLK has data slews"):
        run(tmp_path, write_report(tmp_path, made))


def test_constraint_jobs_without_their_grid_fail():
    cell = cells.cell("dfxtp_1")
    grids = {("D", "setup_rising"): ([1e-12, 2e-12], [1e-12, 2e-12])}
    with pytest.raises(sequential.SequentialError, match=f"{DFF}: no grid for hold_rising of D"):
        sequential.constraint_jobs(cell, "x.spice", "tt", None, "runs", grids=grids)


def test_constraint_jobs_keep_their_own_index_by_default():
    cell = cells.cell("dfxtp_1")
    jobs = sequential.constraint_jobs(cell, "x.spice", "tt", None, "runs")
    index = sequential.slews()
    assert len(index) == sequential.TABLE_POINTS and math.isclose(index[-1], 1.5e-9)
    for job in jobs:
        if job.kind == "width":
            assert job.points == [(a, None) for a in index]
        else:
            assert job.points == [(a, b) for a in index for b in index]


def test_command_with_a_garbled_report_fails(tmp_path, stand_in, capsys):
    from sorrel import cli
    (tmp_path / f"{INV}.spice").write_text("* stand-in\n")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"cells": {')
    code = cli.main(["characterise", "--cells", "inv_1", "--jobs", "1", "--netlists", str(tmp_path),
                     "--grids", str(garbled), "--out", str(tmp_path / "out" / "sorrel_tt.lib")])
    assert code == 1
    assert f"FAIL characterise tt: {garbled}: not a characterisation report" in capsys.readouterr().err
    assert stand_in["points"] == {} and not (tmp_path / "out").exists()
