# ----------------------------------------------------------------------
# test_characterise_measure.py  Measurements against hand results
# ----------------------------------------------------------------------

import math
from pathlib import Path

import pytest

from sorrel import kit, power, runner
from sorrel.characterise import cells, decks, grid, measure, scout
from sorrel.characterise.cells import Cell, CellError, Pin
from sorrel.characterise.flow import CharacteriseError, measure_points
from sorrel.characterise.header import read_header

PORTS    = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
SUPPLIES = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
EXTRACTED = Path(__file__).resolve().parent / "cases" / "extracted"


def made_up(tmp_path, name, body, function="A"):
    """A cell of the kit's ports whose netlist is BODY."""
    full = f"sky130_fd_sc_hd__{name}"
    path = tmp_path / f"{full}.spice"
    path.write_text(f".subckt {full} {' '.join(PORTS)}\n{body}\n.ends\n")
    pins = {"A": Pin("A", "input"), "Y": Pin("Y", "output", function)}
    cell = Cell(name, full, PORTS, pins, SUPPLIES)
    cell.arcs = cells.arcs(cell)
    return cell, path


@pytest.fixture(scope="module")
def header():
    return read_header(kit.liberty_file("tt"))


# ----------------------------------------------------------------------
# Delay and slew
# ----------------------------------------------------------------------

def test_delay_and_slew_of_one_rc(tmp_path):
    cell, netlist = made_up(tmp_path, "rc_1", "R1 A Y 10k")
    loads = [10e-15, 40e-15]
    found = measure_points(netlist, cell, [(5e-12, load) for load in loads], "tt", tmp_path, 1)
    for k, load in enumerate(loads):
        tau = 10e3 * load
        for edge in ("rise", "fall"):
            delay, slew, _ = found["A->Y"][edge][k]
            # A 5 ps slew is a near step: 0.69 RC and 1.39 RC by hand.
            assert delay == pytest.approx(math.log(2) * tau, rel=0.01), (edge, load)
            assert slew == pytest.approx(math.log(4) * tau, rel=0.01), (edge, load)


def test_inverter_edges_against_a_second_deck(tmp_path):
    netlist = EXTRACTED / "sky130_fd_sc_hd__inv_1.spice"
    found = measure_points(netlist, "inv_1", [(50e-12, 10e-15)], "tt", tmp_path / "table", 1)
    own = second_deck(tmp_path, netlist)
    # Output rise and fall differ by far more than the tolerance, so a
    # swapped edge or sense cannot pass.
    assert abs(own["rise_delay"] - own["fall_delay"]) > 0.1 * own["fall_delay"]
    for edge in ("rise", "fall"):
        delay, slew, _ = found["A->Y"][edge][0]
        assert delay == pytest.approx(own[f"{edge}_delay"], rel=0.01)
        assert slew == pytest.approx(own[f"{edge}_slew"], rel=0.01)


def second_deck(tmp_path, netlist):
    """One inverter run written by hand: input up at 100 ps and down at
    2 ns, 50 ps 20-80% ramps, 10 fF load."""
    ramp = 50e-12 / 0.6
    lines = ["* second deck for inv_1", ".option reltol=1e-4 chgtol=1e-17 trtol=0.5", ".temp 25"]
    lines += kit.model_includes("tt")
    lines += [f".include {netlist}",
              "vp VPWR 0 1.8", "vpb VPB 0 1.8", "vg VGND 0 0", "vnb VNB 0 0",
              f"va A 0 pwl(0 0 100p 0 {100e-12 + ramp} 1.8 2n 1.8 {2e-9 + ramp} 0)",
              "x1 A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1", "c1 Y 0 10f",
              ".control", "tran 1p 4n 0 5p",
              "meas tran fall_delay trig v(A) val=0.9 rise=1 targ v(Y) val=0.9 fall=1",
              "meas tran fall_slew trig v(Y) val=1.44 fall=1 targ v(Y) val=0.36 fall=1",
              "meas tran rise_delay trig v(A) val=0.9 fall=1 targ v(Y) val=0.9 rise=1",
              "meas tran rise_slew trig v(Y) val=0.36 rise=1 targ v(Y) val=1.44 rise=1",
              ".endc", ".end"]
    folder = runner.folder(tmp_path, "second")
    result = runner.run("\n".join(lines) + "\n", folder, "second deck inv_1")
    return result.measures


# ----------------------------------------------------------------------
# Pin capacitance and leakage
# ----------------------------------------------------------------------

def test_pin_capacitance_of_a_plain_capacitor(tmp_path, header):
    cell, netlist = made_up(tmp_path, "cap_1", "C1 A VGND 2f\nR1 Y VGND 1k")
    job = measure.CapacitanceJob(cell, "A", netlist, "tt", header, tmp_path / "cap")
    rise, fall = measure.run_capacitance(job)
    assert rise == pytest.approx(2e-15, rel=0.005, abs=0)
    assert fall == pytest.approx(2e-15, rel=0.005, abs=0)


def test_leakage_of_resistors_across_the_supplies(tmp_path, header):
    cell, netlist = made_up(tmp_path, "leak_1", "R1 VPWR VGND 1meg\nR2 VPB VNB 2meg\nR3 Y VGND 1meg")
    job = measure.LeakageJob(cell, netlist, "tt", header, tmp_path / "leak")
    found = measure.run_leakage(job)
    assert [state for state, _ in found] == [{"A": 0}, {"A": 1}]
    hand = 1.8 ** 2 / 1e6 + 1.8 ** 2 / 2e6
    for _, watts in found:
        assert watts == pytest.approx(hand, rel=1e-4)


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

def test_measure_that_did_not_trigger_names_cell_arc_and_point(tmp_path):
    cell, netlist = made_up(tmp_path, "dead_1", "R1 Y VGND 1k\nC1 A VGND 1f")
    with pytest.raises(runner.RunError,
                       match=r"sky130_fd_sc_hd__dead_1 A to Y at input slew 1500 ps, load 2 fF: Error"):
        measure_points(netlist, cell, [(5e-12, 1e-15)], "tt", tmp_path, 1)


def test_garbled_netlist_names_the_cell(tmp_path):
    cell, netlist = made_up(tmp_path, "rc_1", "R1 A Y 10k\nQ9 A Y")
    with pytest.raises(runner.RunError, match="sky130_fd_sc_hd__rc_1 A to Y"):
        measure_points(netlist, cell, [(5e-12, 1e-15)], "tt", tmp_path, 1)


def test_output_that_has_not_settled_fails(tmp_path, header):
    # A window for a 0.25 ns output slew ends 2.6 time constants after
    # the edge: past 80%, short of settled.
    window = decks.QUIET + decks.SETTLE * 0.25e-9
    cell, netlist = made_up(tmp_path, "rc_1", f"R1 A Y {window / 2.6 / 10e-15:.6g}")
    arc = cell.arcs[0]
    job = measure.ArcJob(cell, arc, {}, netlist, "tt", header, [(5e-12, 10e-15, 0.25e-9)],
                         tmp_path / "settle", "sky130_fd_sc_hd__rc_1 A to Y")
    with pytest.raises(measure.MeasureError,
                       match="rc_1 A to Y at input slew 5 ps, load 10 fF: output rise had not settled"):
        measure.run_arc(job)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="nokit.spice"):
        measure_points(tmp_path / "nokit.spice", "inv_1", [(5e-12, 1e-15)], "tt", tmp_path, 1)


def test_unknown_cell_fails(tmp_path):
    netlist = EXTRACTED / "sky130_fd_sc_hd__inv_1.spice"
    with pytest.raises(CellError, match="nokit__inv_1"):
        measure_points(netlist, "nokit__inv_1", [(5e-12, 1e-15)], "tt", tmp_path, 1)


def test_unknown_corner_fails(tmp_path):
    netlist = EXTRACTED / "sky130_fd_sc_hd__inv_1.spice"
    with pytest.raises(kit.KitError, match="nokit"):
        measure_points(netlist, "inv_1", [(5e-12, 1e-15)], "nokit", tmp_path, 1)


# ----------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------

def test_window_of_a_point(header):
    window = decks.timing(6e-12, 1e-15, 100e-12, header)
    assert window.rise == pytest.approx(10e-12, rel=1e-6, abs=0) and window.fall == pytest.approx(10e-12, rel=1e-6, abs=0)
    assert window.turn == pytest.approx(decks.LEAD + window.rise + window.settle)
    assert window.stop == pytest.approx(window.turn + window.fall + window.settle)
    assert window.settle == pytest.approx(decks.QUIET + decks.SETTLE * 100e-12, rel=1e-6, abs=0)


# ----------------------------------------------------------------------
# max_capacitance against a second run
# ----------------------------------------------------------------------

def test_max_capacitance_gives_the_target_slew_in_a_second_run(tmp_path, header):
    netlist = EXTRACTED / "sky130_fd_sc_hd__inv_1.spice"
    cell = cells.cell("inv_1")
    job = scout.LoadJob(cell, "Y", netlist, "tt", header, tmp_path / "load", grid.SLEW_HIGH)
    load, _ = scout.run_max_capacitance(job)
    found = measure_points(netlist, cell, [(grid.SLEW_HIGH, load), (grid.SLEW_HIGH, 0.8 * load)],
                           "tt", tmp_path / "check", 1)
    at_limit = max(found["A->Y"]["rise"][0][1], found["A->Y"]["fall"][0][1])
    below = max(found["A->Y"]["rise"][1][1], found["A->Y"]["fall"][1][1])
    assert at_limit == pytest.approx(grid.SLEW_HIGH, rel=0.01)
    assert below < 0.9 * grid.SLEW_HIGH


@pytest.mark.parametrize("currents", [[3.157e-12, 4.6e-15, -2.998e-12, -1.63e-13],
                                      [-2.998e-12, -1.63e-13, 3.157e-12, 4.6e-15]])
def test_balanced_supply_currents_pass(currents):
    measure.balance(currents, "mux4_2 leakage")


def test_supply_currents_just_past_their_balance_fail():
    # a sum t passes while t <= 1% of (2 pA - t) + 10 fA, that is t <= 29.70 fA
    measure.balance([1e-12, -1e-12 + 29.6e-15], "nand2_1 leakage")
    with pytest.raises(measure.MeasureError, match="mux4_2 leakage: source currents sum to 2.98e-14"):
        measure.balance([1e-12, -1e-12 + 29.8e-15], "mux4_2 leakage")


# ----------------------------------------------------------------------
# Settle tolerance and drive scout by hand
# ----------------------------------------------------------------------

# The tolerance at 1.8 V is 1.8 mV from the rail.
@pytest.mark.parametrize("edge, rest", [("rise", 1.7985), ("fall", 0.0015)])
def test_edge_just_inside_the_settle_tolerance_passes(edge, rest):
    assert measure.settled_edge("inv_1 A to Y", edge, 1.8, rest, 50e-12, 30e-12) == (50e-12, 30e-12)


@pytest.mark.parametrize("edge, rest", [("rise", 1.7975), ("fall", 0.0025)])
def test_edge_just_past_the_settle_tolerance_fails(edge, rest):
    with pytest.raises(measure.MeasureError, match=f"inv_1 A to Y: output {edge} had not settled"):
        measure.settled_edge("inv_1 A to Y", edge, 1.8, rest, 50e-12, 30e-12)


def test_edge_without_a_positive_slew_fails():
    with pytest.raises(measure.MeasureError, match="inv_1 A to Y: fall slew is 0 s"):
        measure.settled_edge("inv_1 A to Y", "fall", 1.8, 0.0, 50e-12, 0.0)


def scout_of(tmp_path, monkeypatch, slews):
    """Drive of inv_1's Y from the worst slews SLEWS at the scout's loads."""
    asked = []

    def worst_slew(job, arc, loads, estimates, tag):
        asked.append(tuple(loads))
        return list(slews)

    monkeypatch.setattr(scout, "_worst_slew", worst_slew)
    job = scout.LoadJob(cells.cell("inv_1"), "Y", tmp_path / "unused.spice", "tt", None,
                        tmp_path / "drive", grid.SLEW_HIGH)
    drive = scout.scout(job)
    assert asked == [(2e-15, 20e-15)]
    return drive


def test_scout_offset_and_slope_by_hand(tmp_path, monkeypatch):
    # 100 ps at 2 fF and 280 ps at 20 fF: 10 ps/fF above an offset of 80 ps
    drive = scout_of(tmp_path, monkeypatch, [100e-12, 280e-12])
    assert drive.slope == pytest.approx(10e-12 / 1e-15, rel=1e-9, abs=0)
    assert drive.offset == pytest.approx(80e-12, rel=1e-9, abs=0.0)
    assert drive.slew(11e-15) == pytest.approx(190e-12, rel=1e-9, abs=0.0)


def test_scout_of_a_slew_that_falls_with_load_fails(tmp_path, monkeypatch):
    with pytest.raises(measure.MeasureError, match="inv_1 Y: output slew does not grow with load"):
        scout_of(tmp_path, monkeypatch, [280e-12, 100e-12])


# ----------------------------------------------------------------------
# Energy windows stretched for slow supply currents
# ----------------------------------------------------------------------

def test_slow_supply_current_is_run_again_with_a_longer_window(tmp_path, header):
    """Each edge of A pushes 10 fF through 200 kOhm from VPWR, a 2 ns decay.
    The first window (5.3 ns) leaves 0.23 fJ still to flow, past the
    0.1 fJ floor, and the point is run again with 20 ns of quiet time.
    The rising input returns 18 fC to VPWR and the falling one draws it,
    less what is left after the longer window; Y follows A through 10 kOhm
    and its 1 fF load is charged from A, yet counted off the rise."""
    kick, resistance, load = 10e-15, 200e3, 1e-15
    body = f"R1 A Y 10k\nE1 pushed VGND A VGND 1\nC1 pushed kick {kick:g}\nR2 kick VPWR {resistance:g}"
    cell, netlist = made_up(tmp_path, "kick_1", body)
    job = measure.ArcJob(cell, cell.arcs[0], {}, netlist, "tt", header, [(5e-12, load, 30e-12)],
                         tmp_path / "kick", "sky130_fd_sc_hd__kick_1 A to Y")
    found = measure.run_arc(job)[0]
    assert (tmp_path / "kick_stretch1").is_dir() and not (tmp_path / "kick_stretch2").exists()
    vdd = header.voltage
    window = decks.timing(5e-12, load, 30e-12, header, decks.QUIET * measure.STRETCH)
    kept = 1.0 - math.exp(-window.width / (resistance * kick))
    assert found["rise"][2] == pytest.approx(-vdd * kick * vdd * kept - vdd * load * vdd,
                                             rel=0.01, abs=0)
    assert found["fall"][2] == pytest.approx(vdd * kick * vdd * kept, rel=0.01, abs=0)


def test_current_that_never_returns_fails_after_the_last_stretch(tmp_path, header):
    """A 40 ns decay outlasts even the longest window."""
    body = "R1 A Y 10k\nE1 pushed VGND A VGND 1\nC1 pushed kick 10f\nR2 kick VPWR 4meg"
    cell, netlist = made_up(tmp_path, "slow_1", body)
    job = measure.ArcJob(cell, cell.arcs[0], {}, netlist, "tt", header, [(5e-12, 1e-15, 30e-12)],
                         tmp_path / "slow", "sky130_fd_sc_hd__slow_1 A to Y")
    with pytest.raises(power.Unreturned, match="slow_1 A to Y at input slew 5 ps, load 1 fF, "
                                               "output rise: the current of VPWR had not returned"):
        measure.run_arc(job)
    assert (tmp_path / "slow_stretch2").is_dir()
