# ----------------------------------------------------------------------
# test_sequential.py  Flip-flop arcs, constraints and leakage
# ----------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import opensta
import pytest
from liberty.parser import parse_liberty

from sorrel import kit, pending, playback, power, runner
from sorrel.characterise import cells, measure, sequential, writer
from sorrel.characterise.header import cell_ff, read_header
from sorrel.characterise.sequential import ConstraintJob, SequentialError

ROOT        = Path(__file__).resolve().parent.parent
CASES       = ROOT / "tests" / "cases"
DFXTP       = CASES / "extracted" / "sky130_fd_sc_hd__dfxtp_1.spice"
LATCH       = CASES / "latch" / "nokit__latch_1.spice"
LATCH_CELLS = CASES / "latch" / "cells.toml"
LATCH_PORTS = ["CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q"]

# Parts of the ideal flip-flop in tests/cases/latch
MASTER_TAU = 10e3 * 10e-15
SLAVE_TAU  = 10e3 * 2e-15
GAIN       = 200.0              # comparator, per volt

PICO = 1e-12


@pytest.fixture(scope="module")
def header():
    return read_header(kit.liberty_file("tt"))


def latch():
    return cells.cell("nokit__latch_1", ports=LATCH_PORTS, path=LATCH_CELLS, library="nokit")


def stream(cell, netlist, header, folder, kind, edge, points):
    """The constraint job of KIND and EDGE (first side state), cut down
    to POINTS."""
    found = [job for job in sequential.constraint_jobs(cell, netlist, "tt", header, folder)
             if job.kind == kind and job.edge == edge]
    job = found[0]
    job.points = list(points)
    return job


def canned(monkeypatch, answer):
    """Put ANSWER(point, offset) -> delay or None in place of the
    simulator. Returns the list of calls (tag, probes)."""
    calls = []

    def outcomes(job, probes, tag):
        calls.append((tag, list(probes)))
        return [answer(point, offset) for point, offset in probes]

    monkeypatch.setattr(sequential, "probe_outcomes", outcomes)
    return calls


# ----------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------

@pytest.mark.parametrize("thresholds", [(0.3, 1.7), (1.7, 0.3)])
def test_bisection_ends_within_one_step_on_the_passing_side(thresholds):
    low, high = [-2.0, 0.0], [2.0, 4.0]
    calls = []

    def probe(values):
        calls.append(list(values))
        return [value >= threshold for value, threshold in zip(values, thresholds)]

    found = sequential.bisect(probe, low, high)
    assert len(calls) == sequential.STEPS
    for value, threshold, start, end in zip(found, thresholds, low, high):
        step = (end - start) / 2 ** sequential.STEPS
        assert threshold <= value <= threshold + step, (value, threshold)


# ----------------------------------------------------------------------
# Ideal flip-flop against hand figures
# ----------------------------------------------------------------------

def master_lag(header, slew, edge):
    """Time from the 50% point of a data ramp of SLEW to the 50% point
    of the master, one RC driven by the whole linear ramp."""
    span = (header.fraction(f"slew_upper_threshold_pct_{edge}")
            - header.fraction(f"slew_lower_threshold_pct_{edge}"))
    ramp, tau = slew / span, MASTER_TAU
    return tau * math.log(2 * tau * (math.exp(ramp / tau) - 1) / ramp) - ramp / 2


def comparator_margin(header):
    """Time the master must go on past half the supply before the slave
    meets the 10% push-out. The comparator then gives a share A of the
    supply with ln(A / (A - 1/2)) = (1 + DEGRADE) ln 2, and the master
    moves at (VDD / 2) / RC through its midpoint."""
    share = 0.5 / (1 - 2 ** -(1 + sequential.DEGRADE))
    volts = math.atanh(2 * share - 1) / GAIN
    return volts * MASTER_TAU / (header.voltage / 2)


def test_description_of_the_ideal_flip_flop():
    cell = latch()
    assert cell.full == "nokit__latch_1"
    assert cell.clock == "CLK" and [pin.name for pin in cell.data_inputs] == ["D"]
    assert [(arc.input, arc.output, arc.timing_type, arc.states) for arc in cell.arcs] == [
        ("CLK", "Q", "rising_edge", [{}])]


@pytest.mark.parametrize("kind, edge", [("setup", "rise"), ("hold", "fall")])
def test_ideal_flip_flop_constraint_against_the_hand_figure(tmp_path, header, kind, edge):
    # A slow clock puts its 50% point 125 ps into the ramp, so an offset
    # taken from the start of the clock edge cannot pass.
    point = (150 * PICO, 50 * PICO)
    job = stream(latch(), LATCH, header, tmp_path, kind, edge, [point])
    found = sequential.run_constraint(job)
    lag, margin = master_lag(header, point[1], edge), comparator_margin(header)
    hand = lag + margin if kind == "setup" else -(lag - margin)
    assert found["values"][0] == pytest.approx(hand, abs=1.5 * PICO), (found, hand)
    assert found["references"][0] == pytest.approx(SLAVE_TAU * math.log(2), rel=0.01)
    assert found["floors"] == []


def test_ideal_flip_flop_clock_arc_against_the_hand_figure(tmp_path, header):
    cell = latch()
    arc = cell.arcs[0]
    points = [(5 * PICO, 0.5e-15, 30 * PICO), (150 * PICO, 50e-15, 30 * PICO)]
    job = measure.ArcJob(cell, arc, {}, LATCH, "tt", header, points, tmp_path / "clock",
                         "nokit__latch_1 CLK to Q")
    found = sequential.run_clock(job)
    # The slave charges through one RC behind an ideal buffer, so the
    # clock slew and the load do not matter.
    for k in range(len(points)):
        for edge in ("rise", "fall"):
            delay, slew, _ = found[k][edge]
            assert delay == pytest.approx(SLAVE_TAU * math.log(2), rel=0.01), (k, edge)
            assert slew == pytest.approx(SLAVE_TAU * math.log(4), rel=0.01), (k, edge)


def test_garbled_flip_flop_netlist_names_the_stream(tmp_path, header):
    garbled = tmp_path / "nokit__latch_1.spice"
    garbled.write_text(LATCH.read_text().replace("C1 master 0      10f", "Q9 master 0"))
    job = stream(latch(), garbled, header, tmp_path, "setup", "rise", [(5 * PICO, 5 * PICO)])
    with pytest.raises(runner.RunError, match="nokit__latch_1 setup of D rise"):
        sequential.run_constraint(job)


# ----------------------------------------------------------------------
# Brackets and failed captures
# ----------------------------------------------------------------------

POINTS = [(5 * PICO, 5 * PICO), (150 * PICO, 50 * PICO)]


@pytest.mark.parametrize("captures, side", [(True, r"pass at low end True, at high end True"),
                                            (False, r"pass at low end False, at high end False")])
def test_bracket_with_both_ends_on_one_side_names_the_stream(monkeypatch, tmp_path, header,
                                                             captures, side):
    job = stream(cells.cell("dfxtp_1"), DFXTP, header, tmp_path, "setup", "rise", POINTS)

    def answer(point, offset):
        if offset is None:
            return 300 * PICO
        if point == POINTS[0]:
            return 300 * PICO if offset > 0 else None
        return 300 * PICO if captures else None

    canned(monkeypatch, answer)
    with pytest.raises(SequentialError,
                       match=rf"sky130_fd_sc_hd__dfxtp_1 setup of D rise: bracket ends -2000 ps "
                             rf"and 2000 ps fall on the same side at clock slew 150 ps, data "
                             rf"slew 50 ps \({side}\)"):
        sequential.run_constraint(job)


def test_reference_without_a_capture_fails(monkeypatch, tmp_path, header):
    job = stream(cells.cell("dfxtp_1"), DFXTP, header, tmp_path, "hold", "fall", POINTS[:1])
    canned(monkeypatch, lambda point, offset: None)
    with pytest.raises(SequentialError, match="hold of D fall: no capture at the reference of point 0"):
        sequential.run_constraint(job)


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_failed_capture_inside_the_bracket_goes_on(monkeypatch, tmp_path, header, kind):
    job = stream(cells.cell("dfxtp_1"), DFXTP, header, tmp_path, kind, "rise", POINTS)
    thresholds = {POINTS[0]: 78 * PICO, POINTS[1]: -37 * PICO}
    reference = 300 * PICO
    seen = []

    def answer(point, offset):
        # no capture well short of the threshold, a push-out just short
        if offset is None:
            return reference
        if offset < thresholds[point] - 20 * PICO:
            seen.append(offset)
            return None
        return reference if offset >= thresholds[point] else 1.5 * reference

    calls = canned(monkeypatch, answer)
    found = sequential.run_constraint(job)
    assert [tag for tag, _ in calls] == ["ends"] + [f"step{k}" for k in range(sequential.STEPS)]
    assert len(seen) > len(POINTS)
    step = (sequential.BRACKET[1] - sequential.BRACKET[0]) / 2 ** sequential.STEPS
    for k, point in enumerate(POINTS):
        assert thresholds[point] <= found["values"][k] <= thresholds[point] + step
    assert found["references"] == [reference] * len(POINTS)


def test_pulse_width_that_passes_at_its_floor_is_held_there(monkeypatch, tmp_path, header):
    points = [(5 * PICO, None), (1.5e-9, None)]
    job = stream(cells.cell("dfxtp_1"), DFXTP, header, tmp_path, "width", "rise", points)
    floors = [sum(sequential.ramps(header, point[0])) / 2 for point in points]

    def answer(point, offset):
        if offset is None or point == points[1]:
            return 300 * PICO
        return 300 * PICO if offset >= 160 * PICO else None

    canned(monkeypatch, answer)
    found = sequential.run_constraint(job)
    assert found["floors"] == [1]
    assert found["values"][1] == floors[1]
    assert 160 * PICO <= found["values"][0] <= 160 * PICO + sequential.WIDTH_SPAN / 2 ** sequential.STEPS


# ----------------------------------------------------------------------
# Worst side state and tables
# ----------------------------------------------------------------------

def test_worst_takes_the_larger_value_at_each_point():
    first, second = [10e-12, -30e-12, 5e-12], [20e-12, -40e-12, 5e-12]
    assert sequential.worst([first, second]) == [20e-12, -30e-12, 5e-12]
    assert sequential.worst([second, first]) == [20e-12, -30e-12, 5e-12]
    with pytest.raises(SequentialError, match="no constraint table"):
        sequential.worst([])
    with pytest.raises(SequentialError, match="cannot be merged"):
        sequential.worst([first, second[:2]])


CLOCKS = [5 * PICO, 150 * PICO]
DATAS  = [7 * PICO, 70 * PICO, 700 * PICO]


def made_up_stream(cell, header, kind, state, edge):
    points = [(clock, data) for clock in CLOCKS for data in DATAS]
    return ConstraintJob(cell, "D", kind, state, edge, points, DFXTP, "tt", header, Path("."),
                         f"{cell.full} {kind} of D {edge}")


def figure(kind, edge, state, clock, data):
    """A made-up constraint in which every index and side state counts."""
    value = 100 * PICO + 0.3 * data - 0.1 * clock + (5 * PICO if edge == "fall" else 0.0)
    if kind == "hold":
        value = -value / 2
    # the second side state is the worse one at the slow clock only
    if state["SCD"]:
        value += 1 * PICO if clock == CLOCKS[1] else -50 * PICO
    return value


def test_tables_take_the_worst_state_with_rows_over_clock_slews(header):
    cell = cells.cell("sdfxtp_1")
    states = [{"SCD": 0, "SCE": 0}, {"SCD": 1, "SCE": 0}]
    pairs = []
    for kind in ("setup", "hold"):
        for state in states:
            for edge in ("rise", "fall"):
                job = made_up_stream(cell, header, kind, state, edge)
                values = [figure(kind, edge, state, clock, data) for clock, data in job.points]
                pairs.append((job, {"values": values}))
    found = {item.timing_type: item for item in sequential.tables(pairs)}
    assert sorted(found) == ["hold_rising", "setup_rising"]
    for kind, name in (("setup", "setup_rising"), ("hold", "hold_rising")):
        item = found[name]
        assert (item.pin, item.related) == ("D", "CLK")
        assert item.index_1 == CLOCKS and item.index_2 == DATAS
        assert item.states == ["!SCD & !SCE", "SCD & !SCE"]
        for edge in ("rise", "fall"):
            table = item.tables[f"{edge}_constraint"]
            assert len(table) == len(CLOCKS) and all(len(line) == len(DATAS) for line in table)
            for row, clock in enumerate(CLOCKS):
                for column, data in enumerate(DATAS):
                    expected = max(figure(kind, edge, state, clock, data) for state in states)
                    assert table[row][column] == expected, (kind, edge, clock, data)


def test_tables_without_one_edge_fail(header):
    cell = cells.cell("sdfxtp_1")
    job = made_up_stream(cell, header, "setup", {"SCD": 0, "SCE": 0}, "rise")
    with pytest.raises(SequentialError, match="setup of D has no fall search"):
        sequential.tables([(job, {"values": [0.0] * len(job.points)})])


def test_tables_of_streams_with_other_points_fail(header):
    cell = cells.cell("sdfxtp_1")
    first = made_up_stream(cell, header, "setup", {"SCD": 0, "SCE": 0}, "rise")
    second = made_up_stream(cell, header, "setup", {"SCD": 1, "SCE": 0}, "rise")
    second.points = list(reversed(second.points))
    with pytest.raises(SequentialError, match="points differ"):
        sequential.tables([(job, {"values": [0.0] * len(job.points)}) for job in (first, second)])


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

SLEWS = [5 * PICO, 150 * PICO, 1.5e-9]
LOADS = [0.5e-15, 10e-15]


def flip_flop_model():
    cell = latch()
    tables = {name: [[(100 + 10 * row + column) * PICO for column in range(len(LOADS))]
                     for row in range(len(SLEWS))] for name in writer.TABLES}
    leakage = [({"CLK": clock, "D": data, "Q": stored}, (10 + 4 * clock + 2 * data + stored) * 1e-12)
               for clock in (0, 1) for data in (0, 1) for stored in (0, 1)]
    model = writer.CellModel(cell, 20.0192, leakage, {"CLK": (1.8e-15, 1.7e-15), "D": (1.7e-15, 1.6e-15)},
                             {"Q": 130e-15})
    model.timings.append(writer.Timing("CLK", "Q", "non_unate", SLEWS, LOADS, tables, "rising_edge"))
    setup = {"rise_constraint": [[78e-12, 90e-12], [60e-12, 80e-12], [20e-12, 40e-12]],
             "fall_constraint": [[118e-12, 130e-12], [100e-12, 120e-12], [60e-12, 80e-12]]}
    hold = {edge: [[-value for value in line] for line in lines] for edge, lines in setup.items()}
    width = {"rise_constraint": [[161e-12, 200e-12, 2.5e-9]],
             "fall_constraint": [[186e-12, 220e-12, 2.5e-9]]}
    model.constraints = [
        writer.Constraint("D", "setup_rising", "CLK", SLEWS, [5 * PICO, 1.5e-9], setup),
        writer.Constraint("D", "hold_rising", "CLK", SLEWS, [5 * PICO, 1.5e-9], hold),
        writer.Constraint("CLK", "min_pulse_width", "CLK", SLEWS, None, width),
    ]
    return model


def test_writer_writes_the_flip_flop_groups(tmp_path, header):
    text = writer.library_text("sorrel_tt", header, [flip_flop_model()])
    library = parse_liberty(text)
    cell = library.get_groups("cell")[0]
    ff = cell.get_groups("ff")[0]
    assert [str(name).strip('"') for name in ff.args] == ["IQ", "IQ_N"]
    assert str(ff["clocked_on"]).strip('"') == "CLK" and str(ff["next_state"]).strip('"') == "D"
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    assert str(pins["CLK"]["clock"]) == "true"
    assert pins["D"]["clock"] is None

    def timings(pin):
        return {str(group["timing_type"]): group for group in pins[pin].get_groups("timing")}

    assert sorted(timings("D")) == ["hold_rising", "setup_rising"]
    assert sorted(timings("CLK")) == ["min_pulse_width"]
    assert str(timings("Q")["rising_edge"]["related_pin"]).strip('"') == "CLK"
    setup = timings("D")["setup_rising"]
    rise = setup.get_groups("rise_constraint")[0]
    assert rise.get_array("index_1")[0].tolist() == pytest.approx([0.005, 0.15, 1.5])
    assert rise.get_array("index_2")[0].tolist() == pytest.approx([0.005, 1.5])
    assert rise.get_array("values")[1][1] == pytest.approx(0.08)
    assert setup.get_groups("fall_constraint")[0].get_array("values")[0][0] == pytest.approx(0.118)
    hold = timings("D")["hold_rising"]
    assert hold.get_groups("fall_constraint")[0].get_array("values")[2][0] == pytest.approx(-0.06)
    width = timings("CLK")["min_pulse_width"]
    assert str(width["related_pin"]).strip('"') == "CLK"
    assert width.get_groups("rise_constraint")[0].get_array("values")[0].tolist() == pytest.approx(
        [0.161, 0.2, 2.5])
    assert width.get_groups("fall_constraint")[0].get_array("values")[0][0] == pytest.approx(0.186)
    whens = [str(group["when"]).strip('"') for group in cell.get_groups("leakage_power")]
    assert "!CLK & D & Q" in whens and len(whens) == 8

    # OpenSTA reads it with no warning
    path = tmp_path / "sorrel_tt.lib"
    path.write_text(text)
    assert opensta.warnings_of(path) == []


def test_flip_flop_without_its_hold_fails(header):
    model = flip_flop_model()
    model.constraints = [item for item in model.constraints if item.timing_type != "hold_rising"]
    with pytest.raises(writer.WriterError, match="nokit__latch_1: no hold_rising of D measured"):
        writer.library_text("sorrel_tt", header, [model])


def test_constraint_on_an_output_fails(header):
    model = flip_flop_model()
    model.constraints[0].pin = "Q"
    with pytest.raises(writer.WriterError, match="constraint on Q, which is not an input"):
        writer.library_text("sorrel_tt", header, [model])


# ----------------------------------------------------------------------
# Descriptions against the kit
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", ["dfxtp_1", "sdfxtp_1"])
def test_flip_flop_descriptions_agree_with_the_kit(name):
    cell = cells.cell(name)
    found = cell_ff(kit.liberty_file("tt"), cell.full)
    assert found["state"] == cell.ff["state"] and found["clocked_on"] == cell.clock
    data = [pin.name for pin in cell.data_inputs]
    assert cells.same_function(cell.ff["next_state"], found["next_state"], data)
    assert not cells.same_function(cell.ff["next_state"], f"!({found['next_state']})", data)


def test_scan_flip_flop_paths_and_constraint_states():
    cell = cells.cell("sdfxtp_1")
    arc = cells.clock_arc(cell, cell.pins["Q"])
    paths = [(cells.data_pin(cell, state), state) for state in arc.states]
    assert paths == [("D", {"SCD": 0, "SCE": 0}), ("D", {"SCD": 1, "SCE": 0}),
                     ("SCD", {"D": 0, "SCE": 1}), ("SCD", {"D": 1, "SCE": 1}),
                     ("SCE", {"D": 0, "SCD": 1}), ("SCE", {"D": 1, "SCD": 0})]
    # the select is taken storing either level, the others once
    assert sequential.constraint_states(cell, "SCE") == [{"D": 0, "SCD": 1}, {"D": 1, "SCD": 0}]
    assert sequential.constraint_states(cell, "D") == [{"SCD": 0, "SCE": 0}]


def test_pulse_width_deck_of_the_scan_flip_flop_holds_its_other_inputs(monkeypatch, tmp_path,
                                                                       header):
    cell = cells.cell("sdfxtp_1")
    job = stream(cell, DFXTP, header, tmp_path, "width", "rise", [(5 * PICO, None)])
    decks = []

    def run(deck, path, label, points=None, expect=()):
        decks.append(deck)
        raise runner.RunError("deck kept")

    monkeypatch.setattr(sequential.runner, "run", run)
    with pytest.raises(runner.RunError, match="deck kept"):
        sequential.probe_outcomes(job, [((5 * PICO, None), None)], "ends")
    assert "vin_clk CLK" in decks[0] and "vin_d D" in decks[0]
    assert "vhold_scd SCD 0 0" in decks[0] and "vhold_sce SCE 0 0" in decks[0]


# ----------------------------------------------------------------------
# dfxtp_1 against a sweep of the data offset
# ----------------------------------------------------------------------

TOLERANCE = 4 * PICO
GRID      = 2 * PICO
WINDOW    = 40 * PICO


def crossings(deck, number, pin, level):
    """Times at which the PWL wave of PIN in probe NUMBER of DECK crosses
    LEVEL volts."""
    block = deck.split(f'echo "sorrel {number} point"')[1]
    text = re.search(rf"alter @vin_{pin.lower()}\[pwl\] = \[ ([^\]]*) \]", block).group(1)
    values = np.array([float(word) for word in text.split()]).reshape(-1, 2)
    times, volts = values[:, 0], values[:, 1]
    found = []
    for k in range(len(times) - 1):
        if min(volts[k], volts[k + 1]) < level < max(volts[k], volts[k + 1]):
            share = (level - volts[k]) / (volts[k + 1] - volts[k])
            found.append(times[k] + share * (times[k + 1] - times[k]))
    return found


def sweep(job, point, value):
    """First passing offset of a 2 ps grid around VALUE, in one run, and
    the deck and probe number of that offset."""
    start = GRID * math.floor((value - WINDOW) / GRID)
    offsets = [start + k * GRID for k in range(int(round(2 * WINDOW / GRID)) + 2)]
    outcomes = sequential.probe_outcomes(job, [(point, None)] + [(point, offset) for offset in offsets],
                                         "sweep")
    passed = [sequential.passes(delay, outcomes[0]) for delay in outcomes[1:]]
    assert not passed[0] and passed[-1], (job.label, passed)
    first = passed.index(True)
    assert all(passed[first:]), (job.label, passed)
    deck = (job.folder.parent / f"{job.folder.name}_sweep" / runner.DECK).read_text()
    return offsets[first], deck, first + 1


def test_dfxtp_setup_and_hold_against_a_sweep(tmp_path, header):
    cell = cells.cell("dfxtp_1")
    point = (5 * PICO, 5 * PICO)
    middle = header.fraction("input_threshold_pct_rise") * header.voltage
    found = {}
    for kind, edge in (("setup", "rise"), ("hold", "fall")):
        job = stream(cell, DFXTP, header, tmp_path, kind, edge, [point])
        value = sequential.run_constraint(job)["values"][0]
        first, deck, number = sweep(job, point, value)
        assert abs(value - first) <= TOLERANCE, (kind, value, first)
        found[kind] = value

        # The offset is taken between the 50% points, data ahead of the
        # clock for a setup and behind it for a hold.
        clock = crossings(deck, number, "CLK", middle)[-1]
        data = crossings(deck, number, "D", middle)[-1]
        gap = clock - data if kind == "setup" else data - clock
        assert gap == pytest.approx(first, abs=0.01 * PICO), (kind, clock, data, first)

    # A data fall needs far more setup than a rise, so a swapped setup
    # edge cannot pass. The two hold edges of dfxtp_1 lie within 2 ps of
    # each other and cannot be told apart here, but a hold taken with
    # the setup's sign would come out positive.
    falling = stream(cell, DFXTP, header, tmp_path, "setup", "fall", [point])
    reference, late = sequential.probe_outcomes(
        falling, [(point, None), (point, found["setup"] + TOLERANCE)], "edge")
    assert not sequential.passes(late, reference)
    assert found["setup"] > 50 * PICO and found["hold"] < -20 * PICO


# ----------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------

# The C-only netlist names its inner nets as Magic does, with a trailing #.
@pytest.mark.parametrize("netlist", [DFXTP, DFXTP.parent / "c-only" / DFXTP.name],
                         ids=["rc", "c-only"])
def test_dfxtp_leakage_of_every_stored_state(tmp_path, header, netlist):
    cell = cells.cell("dfxtp_1")
    found = sequential.run_leakage(sequential.LeakageJob(cell, netlist, "tt", header, tmp_path / "leak"))
    states = [state for state, _ in found]
    assert len(found) == 8
    assert sorted((state["CLK"], state["D"], state["Q"]) for state in states) == [
        (clock, data, stored) for clock in (0, 1) for data in (0, 1) for stored in (0, 1)]
    watts = {(state["CLK"], state["D"], state["Q"]): value for state, value in found}
    assert all(1e-12 < value < 1e-9 for value in watts.values()), watts
    # a state that was not stored would leak as its neighbour does
    for clock in (0, 1):
        for data in (0, 1):
            low, high = watts[(clock, data, 0)], watts[(clock, data, 1)]
            assert abs(low - high) > 0.05 * min(low, high), (clock, data, low, high)


# ----------------------------------------------------------------------
# Clock energy
# ----------------------------------------------------------------------

KICK = 10e-15                   # F, between the inverted clock and VPWR


def kicked(tmp_path, resistance):
    """The ideal flip-flop with a capacitor from the inverted clock to
    VPWR through RESISTANCE, which draws KICK * VDD from VPWR with a
    known time constant on every rising clock edge and returns it on
    every falling one."""
    text = LATCH.read_text()
    kick = (f"E3 pushed 0 0 CLK 1\nC3 pushed kick {KICK:g}\nR3 kick VPWR {resistance:g}\n")
    netlist = tmp_path / LATCH.name
    netlist.write_text(text.replace("\n.model", f"\n{kick}\n.model", 1))
    return netlist


def kick_charge(probe, header, resistance, start, stop):
    """Charge that the kick draws from VPWR between START and STOP, each
    clock edge taken as a step at the middle of its ramp, which is
    exact to (ramp / RC)^2."""
    tau = resistance * KICK
    points = probe.waves["CLK"].points
    charge = 0.0
    for (before, low), (after, high) in zip(points, points[1:]):
        if low == high:
            continue
        middle = (before + after) / 2.0
        step = KICK * (high - low)
        share = [math.exp(-max(time - middle, 0.0) / tau) for time in (start, stop)]
        charge += step * (share[0] - share[1])
    return charge


def clock_job(cell, netlist, header, folder, points):
    return measure.ArcJob(cell, cell.arcs[0], {}, netlist, "tt", header, points, folder,
                          f"{cell.full} CLK to Q")


# The point of the kicked runs, and the resistance at which the charge
# still to flow after the rise window is 0.1 fJ
KICK_POINT = (5 * PICO, 5e-15, 30 * PICO)


def kick_limit(header):
    probe = sequential.clock_probe(latch(), latch().arcs[0], {}, header, *KICK_POINT)
    start, stop = probe.times["first_start"], probe.times["first_stop"]
    ramp = sequential.ramps(header, KICK_POINT[0])[0]
    left = 0.1e-15 / (header.voltage * KICK * header.voltage)
    return (stop - start - ramp / 2.0) / math.log(1.0 / left) / KICK, probe


def test_clock_energy_of_a_kicked_flip_flop_against_the_hand_figure(tmp_path, header):
    limit, probe = kick_limit(header)
    resistance = 0.98 * limit
    netlist = kicked(tmp_path, resistance)
    found = sequential.run_clock(clock_job(latch(), netlist, header, tmp_path / "kick",
                                           [KICK_POINT]))[0]
    vdd, load = header.voltage, KICK_POINT[1]
    times = probe.times
    for order, edge in (("first", "rise"), ("second", "fall")):
        # Q comes from an ideal source, so VPWR feeds the kick alone, and
        # the load's charge is taken off the rising edge.
        hand = vdd * kick_charge(probe, header, resistance, times[f"{order}_start"],
                                 times[f"{order}_stop"])
        if edge == "rise":
            hand -= vdd * load * vdd
        assert found[edge][2] == pytest.approx(hand, rel=0.01, abs=0), (edge, found[edge], hand)
    assert found["rise"][2] < 0.6 * found["fall"][2]


def test_clock_window_whose_current_has_not_returned_fails(tmp_path, header):
    """A kick just past the hand limit must fail the window. Its miss is
    listed, so the test holds the list to the outcome both ways."""
    limit, probe = kick_limit(header)
    resistance = 1.02 * limit
    netlist = kicked(tmp_path, resistance)
    stop = probe.times["first_stop"]
    hand = header.voltage * kick_charge(probe, header, resistance, stop, math.inf) * 1e15
    misses = {}
    try:
        found = sequential.run_clock(clock_job(latch(), netlist, header, tmp_path / "kick",
                                               [KICK_POINT]))
        misses["nokit__latch_1:returned"] = (f"passed with {found[0]['rise'][2] * 1e15:.3f} fJ "
                                             f"against {hand:.3f} fJ still to flow by hand")
    except power.PowerError as error:
        assert re.search(r"nokit__latch_1 CLK to Q at clock slew 5 ps, load 5 fF, output rise: the "
                         r"current of VPWR had not returned to its leakage", str(error))
        left = float(re.search(r"([\d.e+-]+) fJ still to flow", str(error)).group(1))
        assert left == pytest.approx(hand, rel=0.03, abs=0) and left > 0.1
    unlisted, stale = pending.judge("test", misses, pending.load(ROOT / "signoff" / "pending"),
                                    scope=["nokit__latch_1"])
    assert not unlisted, f"window past the limit passed, not listed: {misses}"
    assert not stale, "the window past the limit now fails; remove the row"


@pytest.mark.parametrize("edit, message", [
    (lambda deck: "\n".join(line for line in deck.splitlines() if "i_first2_vpwr" not in line),
     r"nokit__latch_1 CLK to Q at clock slew 5 ps, load 5 fF: no result for i_first2_vpwr"),
    (lambda deck: deck.replace('$&i_second1_vpwr"', 'x$&i_second1_vpwr"'),
     r"nokit__latch_1 CLK to Q at clock slew 5 ps, load 5 fF: i_second1_vpwr: garbled value")])
def test_missing_or_garbled_supply_current_of_a_clock_run_fails(tmp_path, header, monkeypatch,
                                                                edit, message):
    run = runner.run
    monkeypatch.setattr(runner, "run", lambda deck, *args, **kwargs: run(edit(deck), *args, **kwargs))
    with pytest.raises(runner.RunError, match=message):
        sequential.run_clock(clock_job(latch(), LATCH, header, tmp_path / "edited", [KICK_POINT]))


def second_clock_run(tmp_path, header, slew, load):
    """dfxtp_1 written by hand: Q loaded low, then clocked high and low
    again, with the clock high for 8 ns after each of these edges and
    the supply currents kept in a raw file. Returns {edge: energy in joules} of the Q edges,
    each over 6 ns from the start of its clock edge, with the leakage
    taken as the mean supply current over the last 0.5 ns of that span
    and the load's charge from the Q levels at its ends."""
    vdd = header.voltage
    ramp = sequential.ramps(header, slew)[0]
    edges = {"rise": 6e-9, "fall": 17e-9}
    clock = [(0.0, 0.0)]
    for start, high in ((0.1e-9, 3e-9), (edges["rise"], 8e-9), (edges["fall"], 8e-9)):
        clock += [(start, 0.0), (start + ramp, vdd), (start + high, vdd), (start + high + ramp, 0.0)]
    data = [(0.0, 0.0), (4e-9, 0.0), (4.01e-9, vdd), (15e-9, vdd), (15.01e-9, 0.0)]

    def pwl(points):
        return " ".join(f"{time:.6g} {level:.6g}" for time, level in points)

    lines = ["* dfxtp_1 clock energy by hand", ".option method=gear reltol=1e-4 chgtol=1e-17",
             ".temp 25", *kit.model_includes("tt"), f".include {DFXTP}",
             "vp VPWR 0 1.8", "vpb VPB 0 1.8", "vg VGND 0 0", "vnb VNB 0 0",
             f"vclk CLK 0 pwl({pwl(clock)})", f"vd D 0 pwl({pwl(data)})",
             "x1 CLK D VGND VNB VPB VPWR Q sky130_fd_sc_hd__dfxtp_1", f"c1 Q 0 {load:g}",
             ".control", "tran 0.1p 24n 0 1p", "write out.raw v(q) i(vp) i(vpb)", ".endc", ".end"]
    vectors = playback.simulate("\n".join(lines) + "\n", tmp_path, "second_clock",
                                "dfxtp_1 clock energy by hand", ["time", "v(q)", "i(vp)", "i(vpb)"])
    time = vectors["time"]
    # a source's current is positive into its + node
    drawn = -(vectors["i(vp)"] + vectors["i(vpb)"])
    found = {}
    for edge, start in edges.items():
        stop = start + 6e-9
        inside = (time >= start) & (time <= stop)
        charge = np.trapezoid(drawn[inside], time[inside])
        quiet = (time >= stop - 0.5e-9) & (time <= stop)
        leakage = np.trapezoid(drawn[quiet], time[quiet]) / (time[quiet][-1] - time[quiet][0])
        swing = float(np.interp(stop, time, vectors["v(q)"]) - np.interp(start, time, vectors["v(q)"]))
        found[edge] = vdd * (charge - leakage * (stop - start))
        if edge == "rise":
            found[edge] -= vdd * load * swing
    return found


def test_dfxtp_clock_energy_against_a_second_simulation(tmp_path, header):
    """The second run keeps every point of a 1 ps step, integrates the
    supply currents over a window of its own length, takes its leakage
    from its own quiet stretch and its load charge as C_L times Q's
    swing, so it shares no measure with run_clock. The two edges differ
    by more than the 3% tolerance, so a swapped edge cannot pass, and a
    load charge taken off the wrong edge would move both by C_L VDD^2
    (32 fJ)."""
    cell = cells.cell("dfxtp_1")
    slew, load = 50 * PICO, 10e-15
    job = measure.ArcJob(cell, sequential.clock_arc(cell), sequential.clock_arc(cell).states[0],
                         DFXTP, "tt", header, [(slew, load, 100 * PICO)], tmp_path / "clock",
                         "sky130_fd_sc_hd__dfxtp_1 CLK to Q")
    found = sequential.run_clock(job)[0]
    other = second_clock_run(tmp_path, header, slew, load)
    assert abs(other["rise"] - other["fall"]) > 0.06 * other["fall"], other
    for edge in ("rise", "fall"):
        assert found[edge][2] == pytest.approx(other[edge], rel=0.03, abs=0), (edge, found[edge], other)
