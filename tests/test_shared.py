# ----------------------------------------------------------------------
# test_shared.py  Energy of two outputs switching in one event
# ----------------------------------------------------------------------

import json
import re
import subprocess
from pathlib import Path

import opensta
import pytest
from liberty.parser import parse_liberty

from sorrel import kit, median, pending, powercheck, runner, unseen
from sorrel.characterise import cells, decks, grid, scout, shared, writer
from sorrel.characterise.cells import Cell, Pin
from sorrel.characterise.header import read_header

ROOT      = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "tests" / "cases" / "extracted"
ADDER     = EXTRACTED / "sky130_fd_sc_hd__fa_1.spice"
RUNS      = ROOT / "build" / "runs" / "test_shared"
SUPPLIES  = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}

# Table tops of the simulated event, unequal so that a swap of the two
# load axes shows
TOP_COUT = 120e-15
TOP_SUM  = 60e-15

# Off-grid points of the direct runs: a slew in the last interval and an
# unequal load pair, taken in both orders
SLEW     = 400e-12
HEAVY    = 30e-15
LIGHT    = 3e-15


@pytest.fixture(scope="module")
def header():
    return read_header(kit.liberty_file("tt"))


@pytest.fixture(scope="module")
def adder():
    return cells.cell("fa_1")


def made_up(name, outputs):
    """A cell of inputs A, B and CIN and the OUTPUTS {pin: function}, in
    that order."""
    pins = {pin: Pin(pin, "input") for pin in ("A", "B", "CIN")}
    pins.update({pin: Pin(pin, "output", function) for pin, function in outputs.items()})
    cell = Cell(name, f"nokit__{name}", [*pins, *SUPPLIES], pins, SUPPLIES)
    cell.arcs = cells.arcs(cell)
    return cell


# ----------------------------------------------------------------------
# Events from the functions
# ----------------------------------------------------------------------

def test_full_adder_events(adder):
    found = {event.name: event for event in shared.events(adder)}
    assert list(found) == ["A->COUT+SUM", "B->COUT+SUM", "CIN->COUT+SUM"]
    for event in found.values():
        assert (event.output, event.other) == ("COUT", "SUM")
        assert (event.sense, event.other_sense) == ("positive_unate", "negative_unate")
    assert found["A->COUT+SUM"].states == [{"B": 0, "CIN": 1}, {"B": 1, "CIN": 0}]
    assert found["B->COUT+SUM"].states == [{"A": 0, "CIN": 1}, {"A": 1, "CIN": 0}]
    assert found["CIN->COUT+SUM"].states == [{"A": 0, "B": 1}, {"A": 1, "B": 0}]
    assert found["A->COUT+SUM"].when == "(!B & CIN) | (B & !CIN)"
    assert found["A->COUT+SUM"].edges("first") == {"COUT": "rise", "SUM": "fall"}
    assert found["A->COUT+SUM"].edges("second") == {"COUT": "fall", "SUM": "rise"}


@pytest.mark.parametrize("name", ["mux4_2", "inv_1", "ebufn_2", "dfxtp_1"])
def test_no_events_of_one_output(name):
    assert shared.events(cells.cell(name)) == []


def test_first_output_in_pin_order_holds_the_event():
    cell = made_up("adder", {"SUM": "A^B^CIN", "COUT": "(A&B) | (A&CIN) | (B&CIN)"})
    event = shared.events(cell)[0]
    assert event.name == "A->SUM+COUT"
    assert (event.sense, event.other_sense) == ("negative_unate", "positive_unate")
    assert event.edges("first") == {"SUM": "fall", "COUT": "rise"}


def test_events_of_both_senses_are_named_apart():
    cell = made_up("split", {"X": "A^B", "Y": "A"})
    found = {event.name: event.states for event in shared.events(cell) if event.input == "A"}
    assert found == {"A->X+Y.pos.pos": [{"B": 0, "CIN": 0}, {"B": 0, "CIN": 1}],
                     "A->X+Y.neg.pos": [{"B": 1, "CIN": 0}, {"B": 1, "CIN": 1}]}


def test_three_outputs_together_fail():
    cell = made_up("triple", {"X": "A", "Y": "!A", "Z": "A&B"})
    with pytest.raises(shared.SharedError, match="nokit__triple: A toggles X, Y, Z together when "
                                                 "B & !CIN"):
        shared.events(cell)


def test_measured_state(adder):
    event = shared.events(adder)[0]
    first, second = event.states
    assert shared.pick_state(event, [second, first]) == second
    assert shared.pick_state(event, [first, second]) == first
    assert shared.pick_state(event, [{"B": 0, "CIN": 0}, second]) == second
    assert shared.pick_state(event, []) == first


# ----------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------

SLEWS  = [5e-12, 80e-12, 1.5e-9]
LOADS  = [0.5e-15, 8e-15, 120e-15]
OTHERS = [0.5e-15, 5e-15, 60e-15]


def multilinear(x, y, z):
    """Reproduced exactly by trilinear interpolation, with every corner
    of every cell different."""
    x, y, z = x * 1e9, y * 1e13, z * 1e13
    return 1 + 2 * x + 3 * y + 5 * z + 7 * x * y + 11 * y * z + 13 * x * z + 17 * x * y * z


def test_trilinear_reproduces_a_multilinear_table():
    values = [[[multilinear(x, y, z) for z in OTHERS] for y in LOADS] for x in SLEWS]
    for x, y, z in [(400e-12, 30e-15, 3e-15), (400e-12, 3e-15, 30e-15), (20e-12, 60e-15, 40e-15)]:
        assert shared.trilinear(SLEWS, LOADS, OTHERS, values, x, y, z) == pytest.approx(
            multilinear(x, y, z), rel=1e-12)


def test_trilinear_by_hand():
    values = [[[1.0, 2.0], [3.0, 5.0]], [[7.0, 11.0], [13.0, 17.0]]]
    # a quarter along slew, half along own load, three quarters along other load
    got = shared.trilinear([0.0, 4.0], [0.0, 2.0], [0.0, 4.0], values, 1.0, 1.0, 3.0)
    low = 0.5 * (0.25 * 1.0 + 0.75 * 2.0) + 0.5 * (0.25 * 3.0 + 0.75 * 5.0)
    high = 0.5 * (0.25 * 7.0 + 0.75 * 11.0) + 0.5 * (0.25 * 13.0 + 0.75 * 17.0)
    assert got == pytest.approx(0.75 * low + 0.25 * high)
    assert got == pytest.approx(5.59375)


def test_trilinear_outside_or_misfit_fails():
    values = [[[multilinear(x, y, z) for z in OTHERS] for y in LOADS] for x in SLEWS]
    with pytest.raises(grid.GridError, match="outside the index"):
        shared.trilinear(SLEWS, LOADS, OTHERS, values, 400e-12, 30e-15, 70e-15)
    with pytest.raises(grid.GridError, match="does not fit"):
        shared.trilinear(SLEWS, LOADS, OTHERS, values[:2], 400e-12, 30e-15, 3e-15)


def test_index_and_check_points():
    slews, loads, others = shared.index(TOP_COUT, TOP_SUM)
    assert slews == pytest.approx([5e-12, (5e-12 * 1.5e-9) ** 0.5, 1.5e-9])
    assert loads == pytest.approx([0.5e-15, (0.5e-15 * TOP_COUT) ** 0.5, TOP_COUT])
    assert others == pytest.approx([0.5e-15, (0.5e-15 * TOP_SUM) ** 0.5, TOP_SUM])
    points = shared.check_points(slews, loads, others)
    assert len(points) == 9 and points["slow_heavy_light"] == (slews[-1], loads[-1], others[0])
    x, y, z = points["inside"]
    for value, axis in ((x, slews), (y, loads), (z, others)):
        assert all(abs(value - point) > 1e-3 * point for point in axis)
        assert axis[0] < value < axis[-1]
    assert y > 10 * z


# ----------------------------------------------------------------------
# Liberty: each event once
# ----------------------------------------------------------------------

def table_2d(base):
    return [[(base + 3.0 * slew_index + load_index) * 1e-15 for load_index in range(2)]
            for slew_index in range(3)]


def table_3d(base):
    return [[[(base + 5.0 * i + 2.0 * j + k) * 1e-15 for k in range(3)] for j in range(3)]
            for i in range(3)]


def adder_model(adder):
    """fa_1 with the ordinary groups of A on both outputs and the event
    of A, on made-up energies."""
    model = writer.CellModel(adder, 20.02, [({"A": 0, "B": 0, "CIN": 0}, 1e-12)],
                             {pin.name: (2e-15, 2e-15) for pin in adder.inputs},
                             {"COUT": TOP_COUT, "SUM": TOP_SUM})
    delay = {name: [[50e-12, 60e-12], [70e-12, 80e-12], [90e-12, 99e-12]] for name in writer.TABLES}
    arcs = {arc.name: arc for arc in adder.arcs}
    for name, base in (("A->COUT", 10.0), ("A->SUM.pos", 20.0), ("A->SUM.neg", 30.0)):
        arc = arcs[name]
        tables = {"rise_power": table_2d(base), "fall_power": table_2d(base + 40.0)}
        power = writer.Power("" if not arc.suffix else
                             " | ".join(f"({cells.when(state)})" for state in arc.states),
                             tables, list(arc.states))
        model.timings.append(writer.Timing(arc.input, arc.output, arc.sense, SLEWS,
                                           [0.5e-15, 120e-15], delay, powers=[power]))
    event = shared.events(adder)[0]
    model.shared = [shared.SharedPower(event, event.states[0], SLEWS, LOADS, OTHERS,
                                       {"rise_power": table_3d(100.0), "fall_power": table_3d(200.0)})]
    shared.trim(model)
    return model


def pin_groups(text):
    cell = parse_liberty(text).get_groups("cell")[0]
    return {str(pin.args[0]).strip('"'): pin.get_groups("internal_power")
            for pin in cell.get_groups("pin")}


def text_of(group, name):
    value = group[name]
    return None if value is None else str(value).strip('"')


def value_of(group, header, table, slew, load, other=None):
    """Energy in joules at a point, read back from a written group."""
    body = group.get_groups(table)[0]
    index = [list(body.get_array(f"index_{n}")[0]) for n in (1, 2, 3) if body[f"index_{n}"]]
    rows = body.get_array("values")
    farad = header.capacitance_scale
    joule = farad * header.scale["voltage_unit"] ** 2
    slews = [value * header.scale["time_unit"] for value in index[0]]
    loads = [value * farad for value in index[1]]
    if other is None:
        return grid.bilinear(slews, loads, rows.tolist(), slew, load) * joule
    others = [value * farad for value in index[2]]
    planes = [[list(rows[i * len(loads) + j]) for j in range(len(loads))] for i in range(len(slews))]
    return shared.trilinear(slews, loads, others, planes, slew, load, other) * joule


def test_written_groups(adder, header):
    text = writer.library_text("sorrel_tt", header, [adder_model(adder)])
    assert "variable_3 : equal_or_opposite_output_net_capacitance;" in text
    groups = pin_groups(text)
    cout = [group for group in groups["COUT"] if text_of(group, "related_pin") == "A"]
    assert len(cout) == 1
    assert text_of(cout[0], "equal_or_opposite_output") == "SUM"
    assert text_of(cout[0], "related_pg_pin") == "VPWR"
    assert text_of(cout[0], "when") == "(!B & CIN) | (B & !CIN)"
    body = cout[0].get_groups("fall_power")[0]
    assert list(body.get_array("index_3")[0]) == pytest.approx([0.0005, 0.005, 0.06])
    # values run over the other load within each own load within each slew
    assert body.get_array("values")[4].tolist() == pytest.approx([0.207, 0.208, 0.209])
    sum_groups = [group for group in groups["SUM"] if text_of(group, "related_pin") == "A"]
    assert [text_of(group, "when") for group in sum_groups] == ["(!B & !CIN) | (B & CIN)"]
    assert text_of(sum_groups[0], "equal_or_opposite_output") is None


@pytest.mark.parametrize("state, edge, expected", [
    ({"B": 0, "CIN": 1}, "rise_power", "event"),     # COUT rises, SUM falls
    ({"B": 1, "CIN": 0}, "fall_power", "event"),
    ({"B": 0, "CIN": 0}, "rise_power", "sum"),       # SUM alone follows A
])
def test_groups_add_up_to_the_event_once(adder, header, state, edge, expected):
    text = writer.library_text("sorrel_tt", header, [adder_model(adder)])
    groups = pin_groups(text)
    slew, cout_load, sum_load = 400e-12, 30e-15, 3e-15
    total, counted = 0.0, 0
    for pin, own, other in (("COUT", cout_load, sum_load), ("SUM", sum_load, cout_load)):
        for group in groups[pin]:
            if text_of(group, "related_pin") != "A":
                continue
            condition = text_of(group, "when")
            if condition and not cells.evaluate(condition, state):
                continue
            three = text_of(group, "equal_or_opposite_output") is not None
            # the input rising makes SUM fall in the event, so its own
            # group would read the other table
            table = edge
            if pin == "SUM" and expected == "event":
                table = "fall_power" if edge == "rise_power" else "rise_power"
            total += value_of(group, header, table, slew, own, other if three else None)
            counted += 1
    assert counted == 1
    if expected == "event":
        direct = shared.trilinear(SLEWS, LOADS, OTHERS,
                                  table_3d(100.0 if edge == "rise_power" else 200.0),
                                  slew, cout_load, sum_load)
    else:
        direct = grid.bilinear(SLEWS, [0.5e-15, 120e-15], table_2d(20.0), slew, sum_load)
    assert total == pytest.approx(direct, rel=1e-6)


def test_group_without_its_states_fails(adder):
    model = adder_model(adder)
    model.timings[1].powers[0].states = []
    with pytest.raises(shared.SharedError, match="internal_power of A to SUM lists no side states"):
        shared.trim(model)


def test_misfit_event_table_fails(adder, header):
    model = adder_model(adder)
    model.shared[0].tables["rise_power"] = model.shared[0].tables["rise_power"][:2]
    with pytest.raises(writer.WriterError, match="A->COUT\\+SUM: rise_power does not fit"):
        writer.library_text("sorrel_tt", header, [model])


def read_by_opensta(path):
    return opensta.warnings_of(path)


def test_opensta_reads_the_event_groups(adder, header, tmp_path):
    path = tmp_path / "sorrel_tt.lib"
    writer.write(path, "sorrel_tt", header, [adder_model(adder)])
    assert read_by_opensta(path) == []


def test_opensta_reports_the_event_power(adder, header, tmp_path):
    """OpenSTA's power report on a design of one fa_1. Its miss is listed,
    so the test holds the list to the outcome both ways."""
    writer.write(tmp_path / "sorrel_tt.lib", "sorrel_tt", header, [adder_model(adder)])
    (tmp_path / "top.v").write_text(
        "module top (a, b, cin, cout, sum);\n"
        "  input a, b, cin;\n"
        "  output cout, sum;\n"
        "  sky130_fd_sc_hd__fa_1 u0 (.A(a), .B(b), .CIN(cin), .COUT(cout), .SUM(sum));\n"
        "endmodule\n")
    script = tmp_path / "power.tcl"
    script.write_text("read_liberty sorrel_tt.lib\nread_verilog top.v\nlink_design top\n"
                      "create_clock -name clk -period 10\n"
                      "set_load 0.03 [get_ports cout]\nset_load 0.003 [get_ports sum]\n"
                      "set_input_transition 0.4 [all_inputs]\n"
                      "set_power_activity -input -activity 0.1 -duty 0.5\n"
                      "report_power -instances [get_cells u0]\nputs \"power done\"\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=60, cwd=tmp_path)
    output = done.stdout + done.stderr
    failed = "power done" not in output or re.search(r"warning|error|critical", output, re.I)
    stop = [line for line in output.splitlines() if re.search(r"warning|error|critical", line, re.I)]
    misses = {"fa_1:report_power": stop[0] if stop else "no report"} if failed else {}
    unlisted, stale = pending.judge("test", misses, pending.load(ROOT / "signoff" / "pending"),
                                    scope=["fa_1"])
    assert not unlisted, f"OpenSTA's power report fails, not listed: {output}"
    assert not stale, "OpenSTA now reports the event's power; remove the row"


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

def synthetic_job(adder, header):
    event = shared.events(adder)[0]
    drive = scout.Drive(70e-12, 1e4)
    job = shared.event_job(adder, event, event.states[0], ADDER, "tt", header,
                           [(100e-12, 10e-15, 4e-15)], {"COUT": drive, "SUM": drive}, RUNS, "made")
    windows = [decks.timing(slew, load, estimate, header) for slew, load, _, estimate in job.points]
    return job, windows


def synthetic_record(job, vdd):
    """Records of one point: 20 fC from each supply in each window, flat
    tails, and loads that take 10 fF and 4 fF of charge."""
    record = {name: 0.0 for name in shared.expected(job)}
    for pin in ("vpwr", "vpb"):
        for order in ("first", "second"):
            record[f"q_{order}_{pin}"] = -20e-15
    record["q_first_load_cout"] = 10e-15 * vdd
    record["q_second_load_sum"] = 4e-15 * vdd
    record["rest_first_cout"] = record["rest_second_sum"] = vdd
    return record


def test_records_by_hand(adder, header):
    job, windows = synthetic_job(adder, header)
    vdd = header.voltage
    found = shared.energies(job, {"0": synthetic_record(job, vdd)}, windows)
    # two supplies at VDD each give 20 fC, less the load that rises
    assert found[0]["rise"] == pytest.approx(2 * vdd * 20e-15 - vdd * 10e-15 * vdd)
    assert found[0]["fall"] == pytest.approx(2 * vdd * 20e-15 - vdd * 4e-15 * vdd)


def test_missing_or_unsettled_record_fails(adder, header):
    job, windows = synthetic_job(adder, header)
    vdd = header.voltage
    record = synthetic_record(job, vdd)
    del record["q_second_load_sum"]
    with pytest.raises(shared.SharedError, match="other load 4 fF: no result for q_second_load_sum"):
        shared.energies(job, {"0": record}, windows)
    with pytest.raises(shared.SharedError, match="no records"):
        shared.energies(job, {}, windows)
    record = synthetic_record(job, vdd)
    record["rest_first_sum"] = 0.5 * vdd
    with pytest.raises(shared.SharedError, match="SUM fall had not settled"):
        shared.energies(job, {"0": record}, windows)


def test_garbled_record_fails():
    log = 'sorrel 0 point\nsorrel 0 q_first_vpwr -2e-14 fC\n'
    with pytest.raises(runner.RunError, match="fa_1 A to COUT and SUM at input slew 100 ps: garbled"):
        runner.parse(log, "fa_1 A to COUT and SUM", None, {0: "input slew 100 ps"}, ["q_first_vpwr"])
    log = 'sorrel 0 point\nsorrel 0 q_first_vpwr nan\n'
    with pytest.raises(runner.RunError, match="not finite"):
        runner.parse(log, "fa_1 A to COUT and SUM", None, {0: "input slew 100 ps"}, ["q_first_vpwr"])


def test_report_grid_missing_or_garbled(adder, tmp_path):
    event = shared.events(adder)[0]
    path = tmp_path / "report.json"
    entry = {"state": "!B & CIN", "slews_ps": [5, 86.6, 1500], "loads_ff": [0.5, 7.7, 120],
             "others_ff": [0.5, 5.5, 60]}
    path.write_text(json.dumps({"cells": {adder.full: {"shared": {event.name: entry}}}}))
    slews, loads, others = shared.fixed_index(path, adder, event)
    assert others == pytest.approx([0.5e-15, 5.5e-15, 60e-15])
    entry["others_ff"] = [0.5, 60, 5.5]
    path.write_text(json.dumps({"cells": {adder.full: {"shared": {event.name: entry}}}}))
    with pytest.raises(shared.SharedError, match="A->COUT\\+SUM others_ff is not an increasing"):
        shared.fixed_index(path, adder, event)
    path.write_text(json.dumps({"cells": {adder.full: {}}}))
    with pytest.raises(shared.SharedError, match="no grid for sky130_fd_sc_hd__fa_1 event A->COUT"):
        shared.fixed_index(path, adder, event)
    path.write_text("{ not json")
    with pytest.raises(shared.SharedError, match="report.json"):
        shared.fixed_index(path, adder, event)


# ----------------------------------------------------------------------
# Full against reduced rows
# ----------------------------------------------------------------------

POINT = {"inside": (20e-12, 30e-15, 3e-15)}
UNSEEN_LIMITS = {"delay_pct": 5.0, "delay_ps": 2.0, "slew_pct": 5.0, "slew_ps": 2.0}


@pytest.mark.parametrize("full_fj, reduced_fj, passes", [
    (100.0, 102.99, True),     # inside 3%
    (100.0, 103.01, False),    # just past 3%
    (100.0, 96.99, False),     # just past 3%, other sign
    (20.0, 20.99, True),       # the 1 fJ floor applies
    (20.0, 21.01, False),      # just past the floor
])
def test_rows_either_side_of_the_bound(full_fj, reduced_fj, passes):
    full = {"inside": {"rise": full_fj * 1e-15, "fall": 30e-15}}
    reduced = {"inside": {"rise": reduced_fj * 1e-15, "fall": 30e-15}}
    rows, misses = shared.compare_rows("fa_1/A->COUT+SUM", POINT, full, reduced, 3.0, 1e-15)
    assert [(row["edge"], row["pass"]) for row in rows] == [("rise", passes), ("fall", True)]
    assert rows[0]["other_load_ff"] == pytest.approx(3.0)
    assert (not misses) is passes
    if not passes:
        assert list(misses) == ["fa_1/A->COUT+SUM/rise/inside:energy"]


def test_row_measured_on_one_netlist_fails():
    with pytest.raises(shared.SharedError, match="fa_1/A->COUT\\+SUM/fall/inside: no energy "
                                                 "measured on the reduced netlist"):
        shared.compare_rows("fa_1/A->COUT+SUM", POINT, {"inside": {"rise": 1e-15, "fall": 1e-15}},
                            {"inside": {"rise": 1e-15}}, 3.0, 1e-15)


def test_missed_event_drops_its_group(adder, header, tmp_path):
    report = tmp_path / "power.json"
    report.write_text(json.dumps({"cells": {adder.full: {"missed_arcs": ["A->COUT+SUM"]}}}))
    missed = powercheck.missed_arcs(report)
    assert missed == {adder.full: {("COUT", "A", None)}}
    text = writer.library_text("sorrel_tt", header, [adder_model(adder)])
    left = median.without_power(text, missed, tmp_path / "sorrel_tt.lib")
    assert not re.search(r"equal_or_opposite_output\s*:", left)
    groups = pin_groups(left)
    assert [text_of(group, "related_pin") for group in groups["SUM"]] == ["A"]


def test_event_rows_join_the_unseen_report(tmp_path, monkeypatch):
    report = tmp_path / "sorrel_tt.json"
    arc = {"slews_ps": [5, 13, 33, 87, 220, 580, 1500], "loads_ff": [0.5, 1.2, 3.2, 8, 20, 50, 121],
           "states": ["!B & CIN"]}
    report.write_text(json.dumps({"cells": {"sky130_fd_sc_hd__fa_1": {"arcs": {"A->COUT": arc}}}}))

    def measure_points(path, cell, points, corner_name, run_root, jobs, states=None):
        return {"A->COUT": {edge: [(50e-12, 30e-12, 20e-15)] * len(points) for edge in ("rise", "fall")}}

    def check_cell(cell, netlists, corner_name, grid_report, run_root, jobs):
        assert set(netlists) == {"full", "reduced"} and cell.name == "fa_1"
        rows, missed = shared.compare_rows("fa_1/A->COUT+SUM", POINT,
                                           {"inside": {"rise": 20e-15, "fall": 40e-15}},
                                           {"inside": {"rise": 20e-15, "fall": 42e-15}}, 3.0, 1e-15)
        return {"A->COUT+SUM": rows}, missed

    monkeypatch.setattr("sorrel.characterise.flow.measure_points", measure_points)
    monkeypatch.setattr(shared, "check_cell", check_cell)
    entry, misses = unseen.check_cell("fa_1", "tt", UNSEEN_LIMITS, 1, tmp_path / "runs", report)
    assert misses == {}
    assert [row["edge"] for row in entry["energy"]["A->COUT+SUM"]] == ["rise", "fall"]
    assert entry["energy_missed"] == ["fa_1/A->COUT+SUM/fall/inside:energy"]
    assert list(entry["energy_misses"]) == ["fa_1/A->COUT+SUM/fall/inside:energy"]
    cells_report, power_misses = powercheck.check({"sky130_fd_sc_hd__fa_1": entry["energy"]}, 3.0, 1e-15)
    assert list(power_misses) == ["fa_1/A->COUT+SUM/fall/inside:energy"]


# ----------------------------------------------------------------------
# Simulation of fa_1
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def simulated(adder, header):
    """The A event on the extracted netlist: drives, its table and the
    Liberty written from it."""
    drives = {pin: scout.scout(scout.LoadJob(adder, pin, ADDER, "tt", header, RUNS / f"{pin}_drive",
                                             grid.SLEW_HIGH))
              for pin in ("COUT", "SUM")}
    event = shared.events(adder)[0]
    state = shared.pick_state(event, [])
    axes = shared.index(TOP_COUT, TOP_SUM)
    points = shared.table_points(*axes)
    job = shared.event_job(adder, event, state, ADDER, "tt", header, points, drives, RUNS, "table")
    result = shared.run_event(job)
    measured = {point: result[k] for k, point in enumerate(points)}
    item = shared.SharedPower(event, state, *axes, shared.tables(measured, *axes))
    model = writer.CellModel(adder, 20.02, [({"A": 0, "B": 0, "CIN": 0}, 1e-12)],
                             {pin.name: (2e-15, 2e-15) for pin in adder.inputs},
                             {"COUT": TOP_COUT, "SUM": TOP_SUM}, shared=[item])
    text = writer.library_text("sorrel_tt", header, [model])
    return drives, event, state, text


def direct(adder, header, drives, event, state, point, tag):
    """(energies, records, window) of one direct run."""
    job = shared.event_job(adder, event, state, ADDER, "tt", header, [point], drives, RUNS, tag)
    windows = [decks.timing(slew, load, estimate, header) for slew, load, _, estimate in job.points]
    folder = runner.folder(RUNS, job.folder.name)
    result = runner.run(shared.event_deck(job, windows), folder, job.label,
                        {0: shared.describe(point)}, shared.expected(job))
    return shared.energies(job, result.records, windows)[0], result.records["0"], windows[0]


@pytest.mark.parametrize("load, other", [(HEAVY, LIGHT), (LIGHT, HEAVY)])
def test_written_energy_off_the_grid_against_a_direct_run(adder, header, simulated, load, other):
    drives, event, state, text = simulated
    group = pin_groups(text)["COUT"][0]
    energies, _, _ = direct(adder, header, drives, event, state, (SLEW, load, other),
                            f"direct_{round(load * 1e15)}_{round(other * 1e15)}")
    for edge in ("rise", "fall"):
        written = value_of(group, header, f"{edge}_power", SLEW, load, other)
        simulated_value = energies[edge]
        assert abs(written - simulated_value) <= max(0.03 * abs(simulated_value), 1e-15), (
            f"{edge}: written {written * 1e15:.3f} fJ, direct {simulated_value * 1e15:.3f} fJ")


def test_event_energy_by_hand(adder, header, simulated):
    """Each edge's energy is the supply energy of its window less the
    energy left in the load that rises, C V^2. A swapped edge or load
    would move it by 84 fJ at these loads."""
    drives, event, state, _ = simulated
    energies, record, window = direct(adder, header, drives, event, state, (SLEW, HEAVY, LIGHT),
                                      "hand")
    vdd = header.voltage
    for order, edge, load in (("first", "rise", HEAVY), ("second", "fall", LIGHT)):
        supply = -vdd * (record[f"q_{order}_vpwr"] + record[f"q_{order}_vpb"])
        hand = supply - load * vdd * vdd
        assert energies[edge] == pytest.approx(hand, abs=0.3e-15), (order, energies[edge], hand)


def test_opensta_reads_the_simulated_event(simulated, tmp_path):
    path = tmp_path / "sorrel_tt.lib"
    path.write_text(simulated[3])
    assert read_by_opensta(path) == []
