# ----------------------------------------------------------------------
# test_power.py  Internal energy of output edges
# ----------------------------------------------------------------------

import dataclasses
import math
from pathlib import Path

import pytest

from sorrel import kit, power, runner
from sorrel.characterise import cells, decks, measure
from sorrel.characterise.cells import Cell, Pin
from sorrel.characterise.header import read_header
from sorrel.power import PowerError, Window

CASES     = Path(__file__).resolve().parent / "cases"
INVERTER  = CASES / "extracted" / "sky130_fd_sc_hd__inv_1.spice"
PORTS     = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
SUPPLIES  = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
VDD       = 1.8
FEMTO     = 1e-15


@pytest.fixture(scope="module")
def header():
    return read_header(kit.liberty_file("tt"))


def switch_cell(name):
    """A made-up cell of tests/cases/power whose Y follows A."""
    full = f"nokit__{name}"
    pins = {"A": Pin("A", "input"), "Y": Pin("Y", "output", "A")}
    cell = Cell(name, full, PORTS, pins, SUPPLIES)
    cell.arcs = cells.arcs(cell)
    return cell, CASES / "power" / f"{full}.spice"


def run_one(cell, netlist, header, folder, point):
    """run_arc's energies at one (slew, load, output slew estimate), and
    the records of its log."""
    job = measure.ArcJob(cell, cell.arcs[0], {}, netlist, "tt", header, [point], folder,
                         f"{cell.full} A to Y")
    found = measure.run_arc(job)[0]
    records = runner.parse((folder / runner.LOG).read_text(), job.label).records["0"]
    return found, records


# ----------------------------------------------------------------------
# Ideal switch into a capacitor, by hand
# ----------------------------------------------------------------------

SWITCH_POINT = (50e-12, 10e-15, 0.2e-9)


def test_switch_into_a_lone_capacitor(tmp_path, header):
    """nokit__switch_1 charges 10 fF through 10 kOhm. VPWR gives C VDD^2
    (32.4 fJ) on the rising output, twice what the capacitor keeps, and
    nothing on the falling one. The load takes C VDD. The internal
    energy of both edges is 0 within 1% of C VDD^2."""
    cell, netlist = switch_cell("switch_1")
    found, record = run_one(cell, netlist, header, tmp_path / "arc", SWITCH_POINT)
    load = SWITCH_POINT[1]
    hand = load * VDD ** 2

    supply_rise = -VDD * (record["q_first_vpwr"] + record["q_first_vpb"])
    supply_fall = -VDD * (record["q_second_vpwr"] + record["q_second_vpb"])
    kept = load * record["rest_first"] ** 2 / 2
    assert supply_rise == pytest.approx(hand, rel=0.01, abs=0)
    assert supply_rise == pytest.approx(2 * kept, rel=0.01, abs=0)
    assert abs(supply_fall) < 0.01 * hand
    assert VDD * record["q_first_load_y"] == pytest.approx(hand, rel=0.01, abs=0)
    assert VDD * record["q_second_load_y"] == pytest.approx(-hand, rel=0.01, abs=0)
    for edge in ("rise", "fall"):
        assert abs(found[edge][2]) < 0.01 * hand, edge


def test_switch_with_a_capacitor_inside(tmp_path, header):
    """nokit__switch_2 holds 5 fF on its switch node. The rising output's
    internal energy is 5 fF VDD^2 (16.2 fJ) within 1%, and the falling
    output's is 0, as the node then discharges into VGND."""
    cell, netlist = switch_cell("switch_2")
    found, _ = run_one(cell, netlist, header, tmp_path / "arc", SWITCH_POINT)
    hand = 5e-15 * VDD ** 2

    # The trapezoidal integral of ngspice's Gear currents reads a charge
    # that flows in a few steps about 0.6% low (16.11 fJ here).
    assert found["rise"][2] == pytest.approx(hand, rel=0.01, abs=0)
    assert abs(found["fall"][2]) < 0.01 * hand


# ----------------------------------------------------------------------
# Inverter against a replay of its own output
# ----------------------------------------------------------------------

def replay_deck(window, rows):
    """inv_1 with its output forced by a PWL source that replays ROWS
    (time, volts), the same input pulse as the arc run, and the charges
    of both windows."""
    number = decks.number
    lines = ["* inv_1 with its output replayed", ".option reltol=1e-4 chgtol=1e-17 trtol=0.5",
             f".temp {number(kit.corner('tt').temp)}", *kit.model_includes("tt"),
             f".include {INVERTER}",
             f"vpwr VPWR 0 {number(VDD)}", f"vpb VPB 0 {number(VDD)}", "vgnd VGND 0 0", "vnb VNB 0 0",
             f"vin A 0 pulse(0 {number(VDD)} {number(window.start)} {number(window.rise)} "
             f"{number(window.fall)} {number(window.width)} {number(2 * window.stop)})",
             "xdut A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_1",
             "vreplay Y 0 pwl("]
    lines += [f"+ {time} {volts}" for time, volts in rows]
    lines += ["+ )", ".control",
              f"tran {number(window.step)} {number(window.stop + window.step)} 0 {number(window.limit)}"]
    for name, start, stop in (("first", window.start, window.turn), ("second", window.turn, window.stop)):
        for source in ("vpwr", "vpb", "vreplay"):
            lines.append(f"meas tran q_{name}_{source} integ i({source}) "
                         f"from={number(start)} to={number(stop)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_inverter_against_a_replay_of_its_output(tmp_path, header, monkeypatch):
    """inv_1 at 50 ps and 10 fF through run_arc, against a second run in
    which a source replays the first run's output in place of the load.
    The supply charge is then the same, and the load charge is the
    source's own. Internal energies agree within 1% or 0.05 fJ. The
    leakage of inv_1 costs under 0.1% of that 0.05 fJ over the whole run,
    so the second run does not subtract it."""
    arc_deck = decks.arc_deck

    def traced(*args, **keywords):
        text, first, second = arc_deck(*args, **keywords)
        return text.replace("  destroy all", "  wrdata output.txt v(Y)\n  destroy all"), first, second

    monkeypatch.setattr(decks, "arc_deck", traced)
    cell = cells.cell("inv_1")
    point = (50e-12, 10e-15, 0.2e-9)
    found, record = run_one(cell, INVERTER, header, tmp_path / "arc", point)
    rows = [line.split() for line in (tmp_path / "arc" / "output.txt").read_text().splitlines()
            if line.strip()]
    assert len(rows) > 100 and all(len(row) == 2 for row in rows)

    window = decks.timing(*point, header)
    assert VDD * abs(record["i_quiet_vpwr"]) * window.stop < 0.001 * 0.05 * FEMTO

    # The second run keeps ngspice's trapezoidal rule, and shares no
    # integration method with the arc deck.
    folder = runner.folder(tmp_path, "replay")
    charges = runner.run(replay_deck(window, rows), folder, "inv_1 replay").measures
    replayed = {}
    for order, edge in (("first", "fall"), ("second", "rise")):
        supply = -(charges[f"q_{order}_vpwr"] + charges[f"q_{order}_vpb"])
        load = charges[f"q_{order}_vreplay"]
        assert record[f"q_{order}_load_y"] == pytest.approx(load, rel=0.01, abs=0)
        replayed[edge] = VDD * (supply - (load if edge == "rise" else 0.0))

    # About 7 fJ against -0.5 fJ, so a swapped edge or a load charge left
    # in cannot pass.
    assert abs(replayed["rise"] - replayed["fall"]) > 1 * FEMTO
    for edge in ("rise", "fall"):
        allowed = max(0.01 * abs(replayed[edge]), 0.05 * FEMTO)
        assert abs(found[edge][2] - replayed[edge]) <= allowed, (edge, found[edge][2], replayed[edge])


# ----------------------------------------------------------------------
# Energy lines of a deck
# ----------------------------------------------------------------------

def test_energy_lines_echo_exactly_the_expected_names(header):
    """Every record that energy_lines echoes is one that run_arc expects,
    and the other way round, for both supplies above 0 V."""
    cell = cells.cell("inv_1")
    text = decks.energy_lines(cell, header, decks.ARC_ENERGY, {"Y": "vload"}, "quiet")
    echoed = [line.split()[3] for line in text.splitlines() if line.strip().startswith("echo")]
    expected = decks.energy_names(cell, header, decks.ARC_ENERGY, ["Y"])
    assert sorted(echoed) == sorted(expected)
    assert len(set(echoed)) == len(echoed) == 2 * (1 + 2 * 4) + 2
    assert "  meas tran q_second_load_y integ i(vload) from=$&turn to=$&stop" in text.splitlines()


def test_cell_with_no_supply_above_zero_fails(header):
    grounded = dataclasses.replace(header, voltage_map={pin: 0.0 for pin in header.voltage_map})
    with pytest.raises(decks.DeckError, match="sky130_fd_sc_hd__inv_1: no supply above 0 V"):
        decks.powered(cells.cell("inv_1"), grounded)


# ----------------------------------------------------------------------
# Load charge and leakage of a made-up window
# ----------------------------------------------------------------------

def window(**changes):
    """A settled window of 1 ns: 20 fC from VPWR and 1 fC from VPB at
    1.8 V, 1 pA of leakage, 12 fC into the load of Y."""
    values = dict(length=1e-9, volts={"VPWR": 1.8, "VPB": 1.8},
                  charges={"VPWR": 20e-15, "VPB": 1e-15},
                  tail={"VPWR": (1e-12, 1e-12, 1e-12), "VPB": (0.0, 0.0, 0.0)},
                  spacing=0.1e-9, leakage={"VPWR": 1e-12, "VPB": 0.0},
                  loads={"Y": 12e-15}, edges={"Y": "rise"})
    values.update(changes)
    return Window(**values)


@pytest.mark.parametrize("edge, hand", [
    ("rise", 1.8 * (20e-15 - 1e-12 * 1e-9 + 1e-15) - 1.8 * 12e-15),
    ("fall", 1.8 * (20e-15 - 1e-12 * 1e-9 + 1e-15)),
    (None,   1.8 * (20e-15 - 1e-12 * 1e-9 + 1e-15)),
])
def test_load_charge_is_taken_from_a_rising_output_only(edge, hand):
    """Both supplies' charges less leakage, less VDD times the load charge
    of a rising output (7.2 fJ). A falling or holding output's load
    costs the supply nothing (37.8 fJ)."""
    found = power.internal_energy(window(edges={"Y": edge}), VDD, "inv_1 A to Y", 0.1 * FEMTO)
    assert found == pytest.approx(hand, rel=1e-12, abs=0)


# ----------------------------------------------------------------------
# Current returned at the end of the window
# ----------------------------------------------------------------------

# A tail that halves every 0.1 ns leaves its excess at the end times
# 0.1 ns / ln 2, which at 1.8 V costs 0.1 fJ for an excess of 385.08 nA.
HALVING = 0.1 * FEMTO * math.log(2) / (1.8 * 0.1e-9)


def halving(excess, leakage):
    return (leakage + 4 * excess, leakage + 2 * excess, leakage + excess)


@pytest.mark.parametrize("known", [True, False])
def test_tail_just_within_the_returned_floor_passes(known):
    """A halving tail whose excess at the end (381.2 nA) leaves 0.099 fJ
    to flow, with the leakage known or taken from the tail's limit."""
    leakage = 2e-12
    tail = halving(0.99 * HALVING, leakage)
    event = window(tail={"VPWR": tail, "VPB": (0.0, 0.0, 0.0)},
                   leakage={"VPWR": leakage, "VPB": 0.0} if known else {})
    power.internal_energy(event, VDD, "inv_1 A to Y", 0.1 * FEMTO)


@pytest.mark.parametrize("known", [True, False])
def test_tail_just_past_the_returned_floor_fails(known):
    """The same tail with an excess of 388.9 nA leaves 0.101 fJ."""
    leakage = 2e-12
    tail = halving(1.01 * HALVING, leakage)
    event = window(tail={"VPWR": tail, "VPB": (0.0, 0.0, 0.0)},
                   leakage={"VPWR": leakage, "VPB": 0.0} if known else {})
    with pytest.raises(PowerError, match=r"inv_1 A to Y: the current of VPWR had not returned .* "
                                         r"0\.101 fJ still to flow against 0\.1 fJ"):
        power.internal_energy(event, VDD, "inv_1 A to Y", 0.1 * FEMTO)


def test_tail_turned_about_its_level_passes():
    """A tail that turns about its level (steps of 30 and -20 nA) has
    returned, its last step held for one more spacing costing under
    0.1 fJ. With no leakage known, the end current is the leakage: 1.8 V
    times (20 fC - 1 uA 1 ns + 1 fC)."""
    tail = (1.01e-6, 0.98e-6, 1.0e-6)
    event = window(tail={"VPWR": tail, "VPB": (0.0, 0.0, 0.0)}, leakage={}, edges={"Y": "fall"})
    found = power.internal_energy(event, VDD, "inv_1 A to Y", 0.1 * FEMTO)
    assert found == pytest.approx(1.8 * (20e-15 - 1e-6 * 1e-9 + 1e-15), rel=1e-12, abs=0)


@pytest.mark.parametrize("tail", [(1e-6, 1.1e-6, 1.3e-6), (1e-6, 1.2e-6, 1.4e-6),
                                  (-1e-6, -1.1e-6, -1.3e-6)])
def test_tail_that_grows_fails(tail):
    """Steps of 100 to 200 nA away from the leakage, each costing under
    0.1 fJ over one spacing, go on at their last pace for one more window
    and so mean the current has not returned."""
    event = window(tail={"VPWR": tail, "VPB": (0.0, 0.0, 0.0)}, leakage={})
    with pytest.raises(PowerError, match="inv_1 A to Y: the current of VPWR had not returned .* still to flow"):
        power.internal_energy(event, VDD, "inv_1 A to Y", 0.1 * FEMTO)


@pytest.mark.parametrize("known", [True, False])
def test_tail_quantised_by_the_log_passes(known):
    """Records carry six digits, so a settled tail of 1.914 pA reads as
    steps of 10 aA that differ only in their last bits. They look like a
    decay with a ratio of 1 - 3e-11 and must be taken as flat."""
    tail = (1.91416e-12, 1.91415e-12, 1.91414e-12)
    event = window(tail={"VPWR": tail, "VPB": (0.0, 0.0, 0.0)},
                   leakage={"VPWR": 1.91406e-12, "VPB": 0.0} if known else {})
    power.internal_energy(event, VDD, "inv_1 A to Y", 0.1 * FEMTO)


def test_slow_decay_that_looks_flat_fails():
    """A current of 1 uA decaying with 2 ns moves by 49 nA between samples
    0.1 ns apart, far above the solver's tolerance on it, and still
    leaves 905 nA times 2 ns, 3.26 fJ at 1.8 V, to flow after the window.
    Judged against the floor over the window, the step was taken for
    noise and the tail passed as flat."""
    ratio = math.exp(-0.1e-9 / 2e-9)
    tail = (1e-6, 1e-6 * ratio, 1e-6 * ratio ** 2)
    event = window(tail={"VPWR": tail, "VPB": (0.0, 0.0, 0.0)}, leakage={})
    with pytest.raises(PowerError, match=r"VPWR had not returned .* 3\.26 fJ still to flow"):
        power.internal_energy(event, VDD, "inv_1 A to Y", 0.1 * FEMTO)


def test_returned_floor_is_read_from_the_limits():
    percent, floor, returned = power.load_limits()
    assert (percent, floor, returned) == (3.0, 1e-15, pytest.approx(0.1e-15, rel=1e-12, abs=0))


def test_limits_without_the_returned_floor_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[playback]\nenergy_pct = 3.0\nenergy_fj = 1.0\n")
    with pytest.raises(PowerError, match=f"{path}: \\[playback\\] has no energy_returned_fj"):
        power.load_limits(path)


# ----------------------------------------------------------------------
# Full against reduced
# ----------------------------------------------------------------------

@pytest.mark.parametrize("full, reduced, passed", [
    (200 * FEMTO, 205.94 * FEMTO, True),        # 2.97% of a large energy
    (200 * FEMTO, 206.06 * FEMTO, False),       # 3.03%
    (200 * FEMTO, 193.94 * FEMTO, False),
    (10 * FEMTO,  10.99 * FEMTO, True),         # 0.99 fJ on a small energy
    (10 * FEMTO,  11.01 * FEMTO, False),
    (-10 * FEMTO, -8.99 * FEMTO, False),
])
def test_reduced_energy_against_the_bound(full, reduced, passed):
    """The larger of 3% and 1 fJ, on either side of the full energy."""
    percent, floor, _ = power.load_limits()
    error, allowed, verdict = power.compare(full, reduced, percent, floor)
    assert error == pytest.approx(reduced - full, rel=1e-12, abs=0)
    assert allowed == pytest.approx(max(0.03 * abs(full), 1 * FEMTO), rel=1e-12, abs=0)
    assert verdict is passed


@pytest.mark.parametrize("full, reduced", [(None, 1e-15), (1e-15, float("nan"))])
def test_energy_that_is_not_a_number_fails(full, reduced):
    with pytest.raises(PowerError, match="is not a number"):
        power.compare(full, reduced, 3.0, 1e-15)


def test_worst_row_is_the_largest_share_of_its_bound_in_either_order():
    """0.9 fJ of 1 fJ outranks -2 fJ of 3 fJ, though its error is smaller."""
    rows = [{"arc": "A->Y", "error_fj": 0.9, "bound_fj": 1.0},
            {"arc": "B->Y", "error_fj": -2.0, "bound_fj": 3.0}]
    assert power.worst(rows)["arc"] == "A->Y"
    assert power.worst(rows[::-1])["arc"] == "A->Y"


def test_worst_of_equal_shares_is_the_first():
    rows = [{"arc": "A->Y", "error_fj": 1.0, "bound_fj": 2.0},
            {"arc": "B->Y", "error_fj": -1.5, "bound_fj": 3.0}]
    assert power.worst(rows)["arc"] == "A->Y"
    assert power.worst(rows[::-1])["arc"] == "B->Y"


@pytest.mark.parametrize("rows, message", [
    ([], "no energy rows"),
    ([{"arc": "A->Y", "error_fj": 0.5, "bound_fj": 0.0}], "A->Y.* bound of 0"),
    ([{"arc": "A->Y", "error_fj": float("nan"), "bound_fj": 1.0}], "A->Y.* error of nan"),
    ([{"arc": "A->Y", "bound_fj": 1.0}], "A->Y.* error of None"),
])
def test_worst_of_missing_or_garbled_rows_fails(rows, message):
    with pytest.raises(PowerError, match=message):
        power.worst(rows)


# ----------------------------------------------------------------------
# Missing and garbled records
# ----------------------------------------------------------------------

@pytest.mark.parametrize("changes, message", [
    ({"tail": {"VPWR": (1e-12, 1e-12, 1e-12)}}, "no tail currents of supply VPB"),
    ({"volts": {"VPWR": 1.8}}, "no voltage of supply VPB"),
    ({"charges": {"VPWR": "0.2f", "VPB": 1e-15}}, r"charge of VPWR is not a number \('0.2f'\)"),
    ({"tail": {"VPWR": (1e-12, 1e-12), "VPB": (0.0, 0.0, 0.0)}}, "VPWR needs three tail currents"),
    ({"charges": {}}, "no supply charge measured"),
    ({"loads": {}}, "no load charge measured on Y"),
    ({"loads": {"Y": float("nan")}}, "load charge of Y is not a number"),
    ({"edges": {"Y": "up"}}, "output Y has no edge 'up'"),
    ({"spacing": 0.0}, ".* with tail samples 0 s apart"),
])
def test_window_with_a_missing_or_garbled_value_fails(changes, message):
    with pytest.raises(PowerError, match=f"inv_1 A to Y: {message}"):
        power.internal_energy(window(**changes), VDD, "inv_1 A to Y", 0.1 * FEMTO)


def broken_deck(monkeypatch, old, new):
    """run_arc's deck with OLD replaced by NEW."""
    arc_deck = decks.arc_deck

    def changed(*args, **keywords):
        text, first, second = arc_deck(*args, **keywords)
        assert old in text
        return text.replace(old, new), first, second

    monkeypatch.setattr(decks, "arc_deck", changed)


def test_garbled_current_record_fails(tmp_path, header, monkeypatch):
    broken_deck(monkeypatch, "i_first2_vpwr $&i_first2_vpwr", "i_first2_vpwr none")
    cell, netlist = switch_cell("switch_1")
    with pytest.raises(runner.RunError, match="nokit__switch_1 A to Y at input slew 50 ps, load 10 fF: "
                                              "i_first2_vpwr: garbled value 'none'"):
        run_one(cell, netlist, header, tmp_path / "arc", SWITCH_POINT)


def test_missing_load_charge_record_fails(tmp_path, header, monkeypatch):
    broken_deck(monkeypatch, 'echo "sorrel $&k q_second_load_y $&q_second_load_y"', "")
    cell, netlist = switch_cell("switch_1")
    with pytest.raises(runner.RunError, match="nokit__switch_1 A to Y at input slew 50 ps, load 10 fF: "
                                              "no result for q_second_load_y"):
        run_one(cell, netlist, header, tmp_path / "arc", SWITCH_POINT)
