# ----------------------------------------------------------------------
# test_hidden.py  Hidden power events, runs and Liberty groups
# ----------------------------------------------------------------------

import math
from pathlib import Path

import opensta
import pytest
from liberty.parser import parse_liberty

from sorrel import kit, runner
from sorrel.characterise import cells, grid, hidden, writer
from sorrel.characterise.cells import Cell, Pin
from sorrel.characterise.header import read_header
from sorrel.characterise.measure import MeasureError

EXTRACTED = Path(__file__).resolve().parent / "cases" / "extracted"
SUPPLIES  = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
PORTS     = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
MIDDLE    = grid.geometric(grid.SLEW_LOW, grid.SLEW_HIGH)[3]


@pytest.fixture(scope="module")
def header():
    return read_header(kit.liberty_file("tt"))


def made_up(tmp_path, name, body, outputs):
    """A cell of inputs A and B whose netlist is BODY. OUTPUTS maps each
    output to its function."""
    full = f"sky130_fd_sc_hd__{name}"
    ports = PORTS[:-1] + list(outputs)
    path = tmp_path / f"{full}.spice"
    path.write_text(f".subckt {full} {' '.join(ports)}\n{body}\n.ends\n")
    pins = {"A": Pin("A", "input"), "B": Pin("B", "input")}
    pins.update({output: Pin(output, "output", function) for output, function in outputs.items()})
    cell = Cell(name, full, ports, pins, dict(SUPPLIES))
    cell.arcs = cells.arcs(cell)
    return cell, path


def find(found, pins, state):
    return [event for event in found if event.pins == pins and event.state == state]


# ----------------------------------------------------------------------
# Events from the function
# ----------------------------------------------------------------------

def test_events_of_mux4_2():
    found = hidden.events(cells.cell("mux4_2"))
    grouped = hidden.groups(found)
    assert len(found) == 128
    assert {label: len(members) for label, members in grouped.items()} == {
        "A0 when S0 | S1": 24, "A1 when !S0 | S1": 24, "A2 when S0 | !S1": 24,
        "A3 when !S0 | !S1": 24,
        "S0 when (!A0 & !A1 & !S1) | (A0 & A1 & !S1) | (!A2 & !A3 & S1) | (A2 & A3 & S1)": 16,
        "S1 when (!A0 & !A2 & !S0) | (A0 & A2 & !S0) | (!A1 & !A3 & S0) | (A1 & A3 & S0)": 16}
    assert all(event.written for event in found)

    # A0 is held while S1 chooses A2, and not while the selects choose A0
    assert find(found, ("A0",), {"A1": 0, "A2": 0, "A3": 0, "S0": 0, "S1": 1})
    assert not find(found, ("A0",), {"A1": 0, "A2": 0, "A3": 0, "S0": 0, "S1": 0})
    assert find(found, ("S0",), {"A0": 1, "A1": 1, "A2": 0, "A3": 1, "S1": 0})
    assert not find(found, ("S0",), {"A0": 1, "A1": 0, "A2": 0, "A3": 1, "S1": 0})
    assert hidden.run_count(cells.cell("mux4_2")) == 12


def test_events_of_ebufn_2():
    cell = cells.cell("ebufn_2")
    found = hidden.events(cell)
    assert [(event.pins, event.state, event.when, event.written) for event in found] == [
        (("A",), {"TE_B": 1}, "TE_B", True)]
    assert hidden.output_level(cell, "Z", {"A": 1, "TE_B": 1}) is None
    assert hidden.run_count(cell) == 1


def test_events_of_fa_1():
    found = hidden.events(cells.cell("fa_1"))
    assert len(found) == 6
    assert all(len(event.pins) == 2 and not event.written for event in found)
    assert {event.pins for event in found} == {("A", "B"), ("A", "CIN"), ("B", "CIN")}
    named = find(found, ("A", "B"), {"CIN": 0})
    assert [event.label for event in named] == ["A up B down when !CIN"]
    assert hidden.run_count(cells.cell("fa_1")) == 6


def test_cells_without_hidden_events(tmp_path):
    for name in ("buf_8", "inv_1"):
        assert hidden.events(cells.cell(name)) == []
    cell, _ = made_up(tmp_path, "pair_1", "", {"Y": "A", "Z": "B"})
    assert hidden.events(cell) == []


def test_flip_flop_fails():
    with pytest.raises(hidden.HiddenError, match="dfxtp_1: hidden power of a flip-flop"):
        hidden.events(cells.cell("dfxtp_1"))


def test_condition_of_every_state_is_empty():
    states = [{"A": a, "B": b} for a in (0, 1) for b in (0, 1)]
    assert hidden.cover(states, ["A", "B"]) == ""
    assert hidden.cover(states[1:], ["A", "B"]) == "A | B"


# ----------------------------------------------------------------------
# Choice of a group's state
# ----------------------------------------------------------------------

def screened(rise, fall):
    return {5e-12: {"rise": rise, "fall": fall}, 1.5e-9: {"rise": rise, "fall": fall}}


def test_pick_takes_the_largest_rise_plus_fall_in_both_orders():
    small, large = screened(-3e-15, 3e-15), screened(-1e-15, 3.5e-15)
    assert hidden.pick([small, large]) == 1
    assert hidden.pick([large, small]) == 0
    assert hidden.pick([large, screened(-1e-15, 3.5e-15)]) == 0


def test_characterise_runs_the_state_that_stands_for_each_group(monkeypatch, tmp_path, header):
    cell = cells.cell("mux4_2")
    weights = {pin.name: 2.0 ** number for number, pin in enumerate(cell.inputs)}

    def fake(job):
        # Energy grows with the weighted levels, so the state with every
        # other input high is the largest of every group.
        return [{slew: {"rise": -1e-15 * sum(weights[pin] * level for pin, level in state.items()),
                        "fall": 3e-15 * sum(weights[pin] * level for pin, level in state.items()),
                        "glitch": 0.0}
                 for slew in job.slews} for state in job.states]

    monkeypatch.setattr(hidden, "run_states", fake)
    written, report = hidden.characterise(cell, EXTRACTED / f"{cell.full}.spice", "tt", header,
                                          tmp_path, 1)
    assert report["runs"] == 12
    group = report["groups"]["A0 when S0 | S1"]
    assert (group["states"], group["chosen"]) == (24, "A1 & A2 & A3 & S0 & S1")
    assert len(group["screened_fj"]) == 24
    group = report["groups"]["S0 when (!A0 & !A1 & !S1) | (A0 & A1 & !S1) | (!A2 & !A3 & S1) | "
                             "(A2 & A3 & S1)"]
    assert group["chosen"] == "A0 & A1 & A2 & A3 & S1"
    pairs = [(item.pin, item.when) for item in written]
    assert pairs[:2] == [("A0", "S0 | S1"), ("A1", "!S0 | S1")]
    assert written[0].slews == grid.geometric(grid.SLEW_LOW, grid.SLEW_HIGH)
    assert written[0].rise == [-1e-15 * (2 + 4 + 8 + 16 + 32)] * 7
    assert written[0].fall == [3e-15 * (2 + 4 + 8 + 16 + 32)] * 7


def test_pick_of_a_state_with_nothing_measured_fails():
    with pytest.raises(hidden.HiddenError, match="state 1 has no energy"):
        hidden.pick([screened(1e-15, 1e-15), {}])


# ----------------------------------------------------------------------
# Energy against a second deck
# ----------------------------------------------------------------------

def second_deck(tmp_path, cell, netlist, pins, state, slew):
    """Energy of both edges of a toggle of PINS (the first rising first)
    in a deck written by hand: straight ramps at 0.2 ns and 4.2 ns, each
    edge's supply charge over 4 ns less the current at its end over the
    same time, default solver."""
    vdd, ramp = 1.8, slew / 0.6
    first, second, stop = 0.2e-9, 4.2e-9, 8.2e-9
    lines = ["* second deck for hidden power",
             ".option reltol=1e-4 chgtol=1e-17 trtol=0.5 method=gear", ".temp 25"]
    lines += kit.model_includes("tt")
    lines += [f".include {netlist}", "vp VPWR 0 1.8", "vpb VPB 0 1.8", "vg VGND 0 0", "vnb VNB 0 0"]
    lines += [f"vh{pin} {pin} 0 {level * vdd}" for pin, level in state.items()]
    for number, pin in enumerate(pins):
        low, high = (0, vdd) if number == 0 else (vdd, 0)
        lines.append(f"vt{pin} {pin} 0 pwl(0 {low} {first} {low} {first + ramp} {high} "
                     f"{second} {high} {second + ramp} {low})")
    lines += [f"x1 {' '.join(cell.ports)} {cell.full}"]
    lines += [f"c{pin.name} {pin.name} 0 0.5f" for pin in cell.outputs]
    lines += [".control", f"tran 1p {stop} 0 5p"]
    for source in ("vp", "vpb"):
        lines += [f"meas tran q1{source} integ i({source}) from={first} to={second}",
                  f"meas tran q2{source} integ i({source}) from={second} to={stop}",
                  f"meas tran i1{source} find i({source}) at={second}",
                  f"meas tran i2{source} find i({source}) at={stop}"]
    lines += [".endc", ".end"]
    folder = runner.folder(tmp_path, "second")
    found = runner.run("\n".join(lines) + "\n", folder, "second deck").measures
    length = second - first
    rise, fall = (sum(vdd * (-found[f"q{edge}{source}"] + found[f"i{edge}{source}"] * length)
                      for source in ("vp", "vpb"))
                  for edge in (1, 2))
    return rise, fall


@pytest.mark.parametrize("pins, state", [
    (("A0",), {"A1": 0, "A2": 0, "A3": 0, "S0": 0, "S1": 1}),
    (("A0", "A1"), {"A2": 0, "A3": 1, "S0": 1, "S1": 1})])
def test_mux4_2_energy_against_a_second_deck(tmp_path, header, pins, state):
    cell = cells.cell("mux4_2")
    netlist = EXTRACTED / f"{cell.full}.spice"
    job = hidden.HiddenJob(cell, pins, [state], [MIDDLE], netlist, "tt", header,
                           tmp_path / "hidden", f"{cell.full} {' '.join(pins)}")
    found = hidden.run_hidden(job)[MIDDLE]
    rise, fall = second_deck(tmp_path, cell, netlist, pins, state, MIDDLE)
    # Rise and fall differ by far more than the tolerance, so a swapped
    # edge or a factor of 2 cannot pass.
    assert abs(fall - rise) > 0.5 * abs(fall)
    assert found["rise"] == pytest.approx(rise, rel=0.02, abs=0.05e-15)
    assert found["fall"] == pytest.approx(fall, rel=0.02, abs=0.05e-15)


def test_toggle_that_moves_an_output_fails(tmp_path, header):
    cell = cells.cell("mux4_2")
    job = hidden.HiddenJob(cell, ("A0",), [{"A1": 0, "A2": 0, "A3": 0, "S0": 0, "S1": 0}],
                           [MIDDLE], EXTRACTED / f"{cell.full}.spice", "tt", header,
                           tmp_path / "moves", f"{cell.full} A0")
    with pytest.raises(hidden.HiddenError, match="A0: an output changes in state "
                                                 "!A1 & !A2 & !A3 & !S0 & !S1"):
        hidden.run_states(job)


def test_measure_hidden_of_ebufn_2(tmp_path):
    netlist = EXTRACTED / "sky130_fd_sc_hd__ebufn_2.spice"
    found = hidden.measure_hidden(netlist, "ebufn_2", [MIDDLE, grid.SLEW_HIGH], "tt", tmp_path, 1,
                                  {"A when TE_B": "TE_B"})
    assert list(found) == ["A when TE_B"]
    rise, fall = found["A when TE_B"]["rise"], found["A when TE_B"]["fall"]
    assert len(rise) == len(fall) == 2
    # Z floats, and the fall of A costs about twice its rise (5.6 and 11 fJ
    # at 86.6 ps).
    assert 1.5 * rise[0] < fall[0] < 2.5 * rise[0]


@pytest.mark.parametrize("states, message", [
    ({"TE_B when A": "TE_B"}, "no hidden group 'TE_B when A'"),
    ({"A when TE_B": "!TE_B"}, "A when TE_B: '!TE_B' is not one of its states")])
def test_measure_hidden_of_an_unknown_event_fails(tmp_path, states, message):
    netlist = EXTRACTED / "sky130_fd_sc_hd__ebufn_2.spice"
    with pytest.raises(hidden.HiddenError, match=message):
        hidden.measure_hidden(netlist, "ebufn_2", [MIDDLE], "tt", tmp_path, 1, states)


def test_measure_hidden_without_a_netlist_or_an_event_fails(tmp_path):
    with pytest.raises(hidden.HiddenError, match="ebufn_2: netlist not found: .*nokit.spice"):
        hidden.measure_hidden(tmp_path / "nokit.spice", "ebufn_2", [MIDDLE], "tt", tmp_path, 1)
    netlist = EXTRACTED / "sky130_fd_sc_hd__inv_1.spice"
    with pytest.raises(hidden.HiddenError, match="inv_1: no hidden event"):
        hidden.measure_hidden(netlist, "inv_1", [MIDDLE], "tt", tmp_path, 1)


# ----------------------------------------------------------------------
# Outputs during the event
# ----------------------------------------------------------------------

def coupled(tmp_path, header, resistance):
    """Y is held low by RESISTANCE and coupled to A by 20 fF, so a toggle
    of A glitches it although the function (Y = B) holds."""
    cell, netlist = made_up(tmp_path, "glitch_1", f"R1 Y VGND {resistance}\nC1 A Y 20f", {"Y": "B"})
    job = hidden.HiddenJob(cell, ("A",), [{"B": 0}], [grid.SLEW_LOW], netlist, "tt", header,
                           tmp_path / f"glitch_{resistance}", f"{cell.full} A")
    return job


def test_glitch_that_returns_is_reported(tmp_path, header):
    found = hidden.run_hidden(coupled(tmp_path, header, "1k"))[grid.SLEW_LOW]
    # A ramp of T into the 1 kOhm, 20.5 fF differentiator peaks at
    # VDD C1 / (C1 + CL) tau / T (1 - exp(-T / tau)).
    ramp, tau = grid.SLEW_LOW / 0.6, 1e3 * 20.5e-15
    peak = 1.8 * 20 / 20.5 * tau / ramp * (1 - math.exp(-ramp / tau))
    assert found["glitch"] == pytest.approx(peak, rel=0.02)


def test_glitch_still_present_at_the_end_fails(tmp_path, header):
    # 100 kOhm and 20.5 fF decay with 2 ns, about as long as the window.
    with pytest.raises(MeasureError, match=r"glitch_1 A at !B, input slew 5 ps: output Y ends "
                                           r"the input rise window at 0\.\d+ V"):
        hidden.run_hidden(coupled(tmp_path, header, "100k"))


def record(rest):
    values = {"begin_y": 0.0}
    for window in ("first", "second"):
        values.update({f"high_{window}_y": max(rest, 0.0), f"low_{window}_y": min(rest, 0.0),
                       f"rest_{window}_y": rest})
    return values


@pytest.mark.parametrize("rest", [1.7e-3, -1.7e-3])
def test_output_just_inside_its_rail_passes(tmp_path, rest):
    cell, _ = made_up(tmp_path, "glitch_1", "", {"Y": "B"})
    assert hidden.check_outputs(cell, record(rest), {"A": 0, "B": 0}, 1.8, "here") == \
        pytest.approx(abs(rest))


@pytest.mark.parametrize("rest", [1.9e-3, -1.9e-3])
def test_output_just_past_its_rail_fails(tmp_path, rest):
    cell, _ = made_up(tmp_path, "glitch_1", "", {"Y": "B"})
    with pytest.raises(MeasureError, match="here: output Y ends the input rise window"):
        hidden.check_outputs(cell, record(rest), {"A": 0, "B": 0}, 1.8, "here")


def test_output_at_the_wrong_rail_fails(tmp_path):
    cell, _ = made_up(tmp_path, "glitch_1", "", {"Y": "B"})
    with pytest.raises(MeasureError, match="output Y ends the input rise window at 0 V, 1800 mV"):
        hidden.check_outputs(cell, record(0.0), {"A": 0, "B": 1}, 1.8, "here")


# ----------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------

def canned(monkeypatch, tmp_path, header, change):
    """Run a made-up job on a log written here, CHANGE(lines) applied."""
    cell, netlist = made_up(tmp_path, "glitch_1", "R1 Y VGND 1k", {"Y": "B"})
    lines = ["sorrel 0 point"] + [f"sorrel 0 {name} 0.0" for name in hidden.expected(cell, header)]
    lines = change(lines)

    def fake(deck, folder, label, points, expect):
        return runner.parse("\n".join(lines) + "\n", label, folder, points, expect)

    monkeypatch.setattr(hidden.runner, "run", fake)
    job = hidden.HiddenJob(cell, ("A",), [{"B": 0}], [MIDDLE], netlist, "tt", header,
                           tmp_path / "canned", f"{cell.full} A")
    return hidden.run_hidden(job)


def test_canned_log_gives_zero_energy(monkeypatch, tmp_path, header):
    found = canned(monkeypatch, tmp_path, header, lambda lines: lines)[MIDDLE]
    assert found == {"rise": 0.0, "fall": 0.0, "glitch": 0.0}


def test_garbled_record_fails(monkeypatch, tmp_path, header):
    def garble(lines):
        return [line.replace(" 0.0", " 1.2e-1x") if " q_first_vpwr " in line else line
                for line in lines]

    with pytest.raises(runner.RunError, match="glitch_1 A at !B, input slew 86.6 ps: "
                                              "q_first_vpwr: garbled value '1.2e-1x'"):
        canned(monkeypatch, tmp_path, header, garble)


def test_missing_record_fails(monkeypatch, tmp_path, header):
    def drop(lines):
        return [line for line in lines if " rest_second_y " not in line]

    with pytest.raises(runner.RunError, match="no result for rest_second_y"):
        canned(monkeypatch, tmp_path, header, drop)


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

SLEWS = grid.geometric(grid.SLEW_LOW, grid.SLEW_HIGH)
RISE  = [-2.1e-15, -2.2e-15, -2.35e-15, -2.4e-15, -2.5e-15, -2.6e-15, -2.8e-15]
FALL  = [9.5e-15, 9.4e-15, 9.3e-15, 9.25e-15, 9.2e-15, 9.1e-15, 9.9e-15]


def nand_model():
    cell = cells.cell("nand2_1")
    loads = [0.5e-15, 10e-15]
    tables = {name: [[10e-12 + k * 1e-12, 20e-12 + k * 1e-12] for k in range(len(SLEWS))]
              for name in writer.TABLES}
    model = writer.CellModel(cell, 3.75, [({"A": a, "B": b}, 1e-11 * (1 + a + 2 * b))
                                          for a in (0, 1) for b in (0, 1)],
                             {"A": (2.3e-15, 2.4e-15), "B": (2.4e-15, 2.5e-15)}, {"Y": 50e-15})
    for pin in ("A", "B"):
        model.timings.append(writer.Timing(pin, "Y", "negative_unate", SLEWS, loads, tables))
    model.hidden.append(writer.HiddenPower("A", "!B", SLEWS, RISE, FALL))
    return model


def test_hidden_group_read_back(tmp_path, header):
    text = writer.library_text("sorrel_tt", header, [nand_model()])
    library = parse_liberty(text)
    templates = library.get_groups("power_lut_template")
    assert [str(group.args[0]) for group in templates] == ["hidden_7"]
    assert str(templates[0]["variable_1"]) == "input_transition_time"

    cell = library.get_groups("cell")[0]
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    assert pins["B"].get_groups("internal_power") == []
    group, = pins["A"].get_groups("internal_power")
    assert str(group["related_pg_pin"]).strip('"') == "VPWR"
    assert str(group["when"]).strip('"') == "!B"
    rise = group.get_groups("rise_power")[0]
    assert rise.get_array("index_1")[0].tolist() == pytest.approx([slew * 1e9 for slew in SLEWS],
                                                                  rel=1e-5)
    # Energy in pJ, capacitive_load_unit (1 pF) times voltage_unit (1 V) squared
    assert rise.get_array("values")[0].tolist() == pytest.approx([value * 1e12 for value in RISE])
    fall = group.get_groups("fall_power")[0]
    assert fall.get_array("values")[0].tolist() == pytest.approx([value * 1e12 for value in FALL])

    # OpenSTA reads it with no warning
    path = tmp_path / "sorrel_tt.lib"
    path.write_text(text)
    assert opensta.warnings_of(path) == []


def test_hidden_group_on_an_output_fails(header):
    model = nand_model()
    model.hidden[0].pin = "Y"
    with pytest.raises(writer.WriterError,
                       match="nand2_1: hidden power on Y, which is not an input"):
        writer.library_text("sorrel_tt", header, [model])


def test_hidden_table_that_does_not_fit_its_slews_fails(header):
    model = nand_model()
    model.hidden[0].fall = FALL[:-1]
    with pytest.raises(writer.WriterError, match="nand2_1 A hidden power when !B: tables do not "
                                                 "fit their 7 slews"):
        writer.library_text("sorrel_tt", header, [model])
