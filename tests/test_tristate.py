# ----------------------------------------------------------------------
# test_tristate.py  Three-state arcs against hand figures and a second run
# ----------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty
from scipy.integrate import solve_ivp

from sorrel import kit, playback, power, runner
from sorrel.characterise import cells, decks, grid, measure, scout, tristate, writer
from sorrel.characterise.cells import Cell, Pin
from sorrel.characterise.header import read_header
from sorrel.characterise.measure import MeasureError

PORTS     = ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]
SUPPLIES  = {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell", "VPWR": "primary_power"}
EXTRACTED = Path(__file__).resolve().parent / "cases" / "extracted"
EBUFN     = EXTRACTED / "sky130_fd_sc_hd__ebufn_2.spice"

# An ideal driver behind a switch that opens when TE_B rises through
# 0.9 V, the kit's 50% input threshold
SWITCH = ("E1 drive 0 A 0 1\n"
          "S1 drive {far} 0 TE_B release\n"
          ".model release sw vt=-0.9 vh=0 ron=1m roff=1e15")



def made_up(tmp_path, name, body, three_state="TE_B"):
    """A three-state buffer of ebufn_2's ports whose netlist is BODY."""
    full = f"sky130_fd_sc_hd__{name}"
    path = tmp_path / f"{full}.spice"
    path.write_text(f".subckt {full} {' '.join(PORTS)}\n{body}\n.ends\n")
    pins = {"A": Pin("A", "input"), "TE_B": Pin("TE_B", "input"),
            "Z": Pin("Z", "output", "A", three_state)}
    cell = Cell(name, full, PORTS, pins, SUPPLIES)
    cell.arcs = cells.arcs(cell)
    return cell, path


@pytest.fixture(scope="module")
def header():
    return read_header(kit.liberty_file("tt"))


@pytest.fixture(scope="module")
def ebufn(header, tmp_path_factory):
    cell = cells.cell("ebufn_2")
    root = tmp_path_factory.mktemp("ebufn")
    drive = scout.scout(scout.LoadJob(cell, "Z", EBUFN, "tt", header, root / "scout",
                                      grid.SLEW_HIGH))
    return cell, {"Z": drive}


# ----------------------------------------------------------------------
# Pins, states and senses
# ----------------------------------------------------------------------

def test_control_states_and_senses_of_ebufn(header, tmp_path):
    cell = cells.cell("ebufn_2")
    assert tristate.control_of(cell, "Z") == ("TE_B", 1)
    assert tristate.driven_states(cell, "Z", "TE_B") == {0: {"A": 0}, 1: {"A": 1}}
    drives = {"Z": measure.Drive(1e-11, 1e4)}
    enable = tristate.enable_jobs(cell, EBUFN, "tt", header, [(5e-12, 1e-15)], drives, tmp_path, "t")
    disable = tristate.disable_jobs(cell, EBUFN, "tt", header, [(5e-12, 1e-15)], drives, tmp_path, "t")
    assert [(job.before, job.states) for job in enable] == [(1, {"rise": {"A": 1}, "fall": {"A": 0}})]
    assert [(job.before, job.states, job.pull) for job in disable] == [
        (0, {"rise": {"A": 0}, "fall": {"A": 1}}, tristate.PULL)]
    assert tristate.sense_of("three_state_enable", 1) == "negative_unate"
    assert tristate.sense_of("three_state_disable", 1) == "positive_unate"


def test_active_high_enable_reverses_the_senses(tmp_path):
    cell, _ = made_up(tmp_path, "einvp_1", "R1 Z VGND 1k", three_state="!TE_B")
    assert tristate.control_of(cell, "Z") == ("TE_B", 0)
    assert tristate.sense_of("three_state_enable", 0) == "positive_unate"
    assert tristate.sense_of("three_state_disable", 0) == "negative_unate"


def test_cell_without_three_state_output_fails(header, tmp_path):
    cell = cells.cell("inv_1")
    with pytest.raises(MeasureError, match="sky130_fd_sc_hd__inv_1: no three-state output"):
        tristate.enable_jobs(cell, EXTRACTED / "sky130_fd_sc_hd__inv_1.spice", "tt", header,
                             [(5e-12, 1e-15)], {}, tmp_path, "t")


# ----------------------------------------------------------------------
# Enable history
# ----------------------------------------------------------------------

def test_enable_window_scales_with_the_point(header):
    small = decks.enable_window(5e-12, 0.5e-15, 20e-12, header, "fall")
    large = decks.enable_window(1.5e-9, 100e-15, 1e-9, header, "fall")
    for window, ramp, estimate in ((small, 5e-12 / 0.6, 20e-12), (large, 1.5e-9 / 0.6, 1e-9)):
        settle = decks.QUIET + 10 * estimate
        limit = max(ramp, settle / 10) / 50
        assert window.rise == pytest.approx(ramp)
        assert window.settle == pytest.approx(settle)
        assert window.disable == pytest.approx(decks.LEAD)
        assert window.data - window.disable == pytest.approx(ramp + settle)
        assert window.release - window.data == pytest.approx(ramp + decks.HELD * settle)
        assert window.start - window.release == pytest.approx(limit)
        assert window.stop - window.start == pytest.approx(ramp + settle)
        assert window.limit == pytest.approx(limit)
        assert window.step == pytest.approx(window.stop / decks.STEPS)


def enable_deck(header, windows, hold=1e3):
    cell = cells.cell("ebufn_2")
    return decks.three_state_deck("enable", cell, "Z", "TE_B", 1, {"rise": {"A": 1}, "fall": {"A": 0}},
                                  EBUFN, "tt", header, windows, hold)


def test_enable_deck_holds_the_history(header):
    windows = [decks.enable_window(slew, load, 50e-12, header, "fall")
               for slew, load in ((5e-12, 0.5e-15), (1.5e-9, 100e-15))]
    text = enable_deck(header, windows)
    lines = text.splitlines()

    # Driven to the other rail, then the data input moves to the side state
    assert "vin TE_B 0 pulse(0 1.8 10p 10p 10p 1n 4n)" in lines
    assert "vdata_a_rise A_rise 0 pulse(0 1.8 10p 10p 10p 1n 4n)" in lines
    assert "vdata_a_fall A_fall 0 pulse(1.8 0 10p 10p 10p 1n 4n)" in lines
    assert "  alter @vin[pulse] = [ 0 1.8 $&disable $&ramp $&ramp $&width $&period ]" in lines
    assert "  let width   = start - disable - ramp" in lines
    assert "  alter @vdata_a_rise[pulse] = [ 0 1.8 $&data $&ramp $&ramp $&stop $&period ]" in lines
    assert "  alter @vdata_a_fall[pulse] = [ 1.8 0 $&data $&ramp $&ramp $&stop $&period ]" in lines
    assert not any(line.startswith("vhold_a") for line in lines)

    # Held at the other rail until the enable edge
    assert "bhold_rise Z_rise 0 i=v(grip)*v(Z_rise)/1000" in lines
    assert "bhold_fall Z_fall 0 i=v(grip)*(v(Z_fall)-1.8)/1000" in lines
    assert "  alter @vgrip[pwl] = [ 0 1 $&release 1 $&start 0 ]" in lines

    # Times of each point in order, with the spare value
    columns = {}
    for line in lines:
        if line.startswith("compose "):
            _, name, _, *numbers = line.split()
            columns[name] = [float(number) for number in numbers]
    for k, window in enumerate(windows + windows[-1:]):
        assert [columns[name][k] for name in ("disables", "datas", "releases", "starts", "stops")] \
            == pytest.approx([window.disable, window.data, window.release, window.start, window.stop])
        assert columns["disables"][k] < columns["datas"][k] < columns["releases"][k] \
            < columns["starts"][k] < columns["stops"][k]

    # The enable edge is timed from its own start
    assert text.count("td=$&start") == 8
    assert sum(line.startswith("  tran ") for line in lines) == 1


def test_enable_deck_without_a_history_fails(header):
    windows = [decks.three_state_window(5e-12, 0.5e-15, 50e-12, header, "fall")]
    with pytest.raises(decks.DeckError, match="enable windows hold no history in order"):
        enable_deck(header, windows)
    window = decks.enable_window(5e-12, 0.5e-15, 50e-12, header, "fall")
    window.release = window.start
    with pytest.raises(decks.DeckError, match="enable windows hold no history in order"):
        enable_deck(header, [window])


def test_enable_deck_without_a_hold_fails(header):
    windows = [decks.enable_window(5e-12, 0.5e-15, 50e-12, header, "fall")]
    for hold in (None, 0.0, -1e3):
        with pytest.raises(decks.DeckError, match="enable hold .* ohm is not usable"):
            enable_deck(header, windows, hold)


def test_enable_deck_whose_states_drive_alike_fails(header):
    windows = [decks.enable_window(5e-12, 0.5e-15, 50e-12, header, "fall")]
    cell = cells.cell("ebufn_2")
    with pytest.raises(decks.DeckError, match="no input moves between the driven states"):
        decks.three_state_deck("enable", cell, "Z", "TE_B", 1, {"rise": {"A": 1}, "fall": {"A": 1}},
                               EBUFN, "tt", header, windows, 1e3)


def test_enable_hold_follows_the_drive(header, tmp_path):
    cell = cells.cell("ebufn_2")
    job = tristate.enable_jobs(cell, EBUFN, "tt", header, [(5e-12, 1e-15)],
                               {"Z": measure.Drive(1e-11, 2e4)}, tmp_path, "t")[0]
    assert job.pull == pytest.approx(tristate.HOLD * 2e4)
    for slope in (0.0, -1e4):
        with pytest.raises(MeasureError, match=f"sky130_fd_sc_hd__ebufn_2 Z: drive slope {slope:g} "
                                               f"ohm gives no hold"):
            tristate.enable_jobs(cell, EBUFN, "tt", header, [(5e-12, 1e-15)],
                                 {"Z": measure.Drive(1e-11, slope)}, tmp_path, "t")


# ----------------------------------------------------------------------
# Hand figures
# ----------------------------------------------------------------------

def test_disable_of_a_released_capacitor_against_the_hand_figure(tmp_path, header):
    cell, netlist = made_up(tmp_path, "release_1", SWITCH.format(far="Z"))
    loads = [20e-15, 100e-15]
    jobs = tristate.disable_jobs(cell, netlist, "tt", header, [(5e-12, load) for load in loads],
                                 {"Z": measure.Drive(0.0, 1e3)}, tmp_path, "hand")
    found = tristate.run_disable(jobs[0])
    for k, load in enumerate(loads):
        # Released at the control's 50% point, the output decays through
        # the pull alone and has moved 10% after -R C ln(0.9).
        hand = -tristate.PULL * load * math.log(1.0 - tristate.SHARE)
        for edge in ("rise", "fall"):
            delay, slew, _ = found[k][edge]
            assert delay == pytest.approx(hand, rel=0.002), (edge, load)
            assert slew is None


def test_enable_of_a_switched_resistor_against_the_hand_figure(tmp_path, header):
    cell, netlist = made_up(tmp_path, "switched_1", SWITCH.format(far="middle") + "\nR1 middle Z 10k")
    loads = [20e-15, 100e-15]
    jobs = tristate.enable_jobs(cell, netlist, "tt", header, [(5e-12, load) for load in loads],
                                {"Z": measure.Drive(0.0, 10e3 * math.log(4))}, tmp_path, "hand")
    found = tristate.run_enable(jobs[0])
    for k, load in enumerate(loads):
        # From the other rail through 10 kOhm: 0.69 RC and 1.39 RC.
        tau = 10e3 * load
        for edge in ("rise", "fall"):
            delay, slew, _ = found[k][edge]
            assert delay == pytest.approx(math.log(2) * tau, rel=0.002), (edge, load)
            assert slew == pytest.approx(math.log(4) * tau, rel=0.002), (edge, load)


def test_off_state_capacitance_of_a_plain_capacitor(tmp_path, header):
    cell, netlist = made_up(tmp_path, "off_1", SWITCH.format(far="Z") + "\nC1 Z VGND 3f")
    job = tristate.capacitance_jobs(cell, netlist, "tt", header, tmp_path)[0]
    assert job.pin == "Z"
    rise, fall = tristate.run_z_capacitance(job)
    assert rise == pytest.approx(3e-15, rel=0.005, abs=0)
    assert fall == pytest.approx(3e-15, rel=0.005, abs=0)


# ----------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------

def leaky_enable(tmp_path, header, name, leak):
    """Enable job of a switched 10 kOhm driver whose Z leaks to A through
    LEAK ohms, at 5 ps and 20 fF, and the hand figure of Z's distance from
    the other rail when the enable edge begins."""
    body = SWITCH.format(far="middle") + f"\nR1 middle Z 10k\nR2 A Z {leak:g}"
    cell, netlist = made_up(tmp_path, name, body)
    job = tristate.enable_jobs(cell, netlist, "tt", header, [(5e-12, 20e-15)], {"Z": LEAKY_DRIVE},
                               tmp_path, name)[0]
    return job, leaky_level(header, job.pull, leak)


LEAKY_DRIVE = measure.Drive(0.0, 1e4)


def leaky_level(header, hold, leak):
    """Z held through HOLD ohms against the leak, then drifting while the
    hold's conductance falls to zero over one step limit."""
    load, vdd = 20e-15, header.voltage
    window = decks.enable_window(5e-12, load, LEAKY_DRIVE.slew(load), header, "fall")
    release = window.start - window.release

    def slope(t, v):
        return [((vdd - v[0]) / leak - v[0] * (1.0 - t / release) / hold) / load]

    held = vdd * hold / (hold + leak)
    return solve_ivp(slope, (0.0, release), [held], rtol=1e-10, atol=1e-12).y[0, -1]


def leak_at(header, hold, share):
    """Leak in ohms that leaves Z SHARE of the settled limit from the rail,
    by bisection of the hand figure over a decade either side."""
    low, high = 1e5, 1e8
    for _ in range(60):
        middle = (low * high) ** 0.5
        if leaky_level(header, hold, middle) > share * measure.SETTLED * header.voltage:
            low = middle
        else:
            high = middle
    return (low * high) ** 0.5


def test_output_just_off_the_other_rail_at_the_enable_fails(tmp_path, header):
    probe, _ = leaky_enable(tmp_path, header, "probe_1", 1e6)
    job, hand = leaky_enable(tmp_path, header, "leaky_1", leak_at(header, probe.pull, 1.02))
    assert measure.SETTLED * header.voltage < hand < 1.03 * measure.SETTLED * header.voltage
    with pytest.raises(MeasureError, match=r"sky130_fd_sc_hd__leaky_1 TE_B to Z three_state_enable at "
                                           r"input slew 5 ps, load 20 fF: output rise did not start "
                                           r"at the other rail \(0\.00\d+ V\)") as error:
        tristate.run_enable(job)
    found = float(str(error.value).rsplit("(", 1)[1].split()[0])
    # the run's level lies 0.7% above the hand figure, from the step limit
    # over the release
    assert found == pytest.approx(hand, rel=0.01, abs=0)


def test_output_just_on_the_other_rail_at_the_enable_passes(tmp_path, header):
    probe, _ = leaky_enable(tmp_path, header, "probe_1", 1e6)
    job, hand = leaky_enable(tmp_path, header, "tight_1", leak_at(header, probe.pull, 0.98))
    assert 0.97 * measure.SETTLED * header.voltage < hand < measure.SETTLED * header.voltage
    found = tristate.run_enable(job)[0]
    assert all(found[edge][0] > 0.0 for edge in ("rise", "fall"))


def test_driver_that_sags_against_the_pull_fails(tmp_path, header):
    cell, netlist = made_up(tmp_path, "weak_1", SWITCH.format(far="middle") + "\nR1 middle Z 100k")
    jobs = tristate.disable_jobs(cell, netlist, "tt", header, [(5e-12, 20e-15)],
                                 {"Z": measure.Drive(0.0, 1e4)}, tmp_path, "weak")
    with pytest.raises(MeasureError, match=r"sky130_fd_sc_hd__weak_1 TE_B to Z three_state_disable "
                                           r"at input slew 5 ps, load 20 fF: output driven low "
                                           r"holds 0.9 V against the 100000 ohm pull, not within 10%"):
        tristate.run_disable(jobs[0])


def test_enable_that_never_drives_names_cell_arc_and_point(tmp_path, header):
    cell, netlist = made_up(tmp_path, "dead_1", "C1 Z VGND 1f")
    jobs = tristate.enable_jobs(cell, netlist, "tt", header, [(5e-12, 2e-15)],
                                {"Z": measure.Drive(1e-11, 1e4)}, tmp_path, "dead")
    with pytest.raises(runner.RunError, match=r"sky130_fd_sc_hd__dead_1 TE_B to Z three_state_enable "
                                              r"at input slew 5 ps, load 2 fF: Error"):
        tristate.run_enable(jobs[0])


def test_disable_that_never_moves_names_cell_arc_and_point(tmp_path, header):
    cell, netlist = made_up(tmp_path, "stuck_1", "E1 drive 0 A 0 1\nR1 drive Z 1")
    jobs = tristate.disable_jobs(cell, netlist, "tt", header, [(5e-12, 2e-15)],
                                 {"Z": measure.Drive(1e-11, 1e4)}, tmp_path, "stuck")
    with pytest.raises(runner.RunError, match=r"sky130_fd_sc_hd__stuck_1 TE_B to Z three_state_disable "
                                              r"at input slew 5 ps, load 2 fF: Error"):
        tristate.run_disable(jobs[0])


def test_garbled_netlist_names_the_cell_and_arc(tmp_path, header):
    cell, netlist = made_up(tmp_path, "garbled_1", "R1 A Z 10k\nQ9 A Z")
    jobs = tristate.enable_jobs(cell, netlist, "tt", header, [(5e-12, 2e-15)],
                                {"Z": measure.Drive(1e-11, 1e4)}, tmp_path, "garbled")
    with pytest.raises(runner.RunError, match="sky130_fd_sc_hd__garbled_1 TE_B to Z three_state_enable"):
        tristate.run_enable(jobs[0])


def test_missing_netlist_names_the_cell(tmp_path, header):
    cell, _ = made_up(tmp_path, "gone_1", "R1 A Z 10k")
    jobs = tristate.enable_jobs(cell, tmp_path / "nokit.spice", "tt", header, [(5e-12, 2e-15)],
                                {"Z": measure.Drive(1e-11, 1e4)}, tmp_path, "gone")
    with pytest.raises(Exception, match="sky130_fd_sc_hd__gone_1: netlist not found: .*nokit.spice"):
        tristate.run_enable(jobs[0])


# ----------------------------------------------------------------------
# ebufn_2 against a second simulation
# ----------------------------------------------------------------------

def second_run(tmp_path, edge, slew, load, pull):
    """One instance of ebufn_2 disabled while driving Z, written by hand:
    a PWL control ramp, Gear integration, the whole Z waveform in a raw
    file and the crossings found here. Returns the disable delay of the
    output EDGE with Z pulled through PULL ohms."""
    vdd = 1.8
    ramp = slew / 0.6
    start = 100e-12
    level = edge == "fall"
    lines = ["* second run of ebufn_2", ".option method=gear reltol=1e-4 chgtol=1e-17", ".temp 25"]
    lines += kit.model_includes("tt")
    lines += [f".include {EBUFN}", "vp VPWR 0 1.8", "vpb VPB 0 1.8", "vg VGND 0 0", "vnb VNB 0 0",
              f"va A 0 {vdd * level}", "x1 A TE_B VGND VNB VPB VPWR Z sky130_fd_sc_hd__ebufn_2",
              f"c1 Z 0 {load}", f"vt TE_B 0 pwl(0 0 {start} 0 {start + ramp} {vdd})",
              "vtop top 0 1.8", f"r1 Z {'top' if edge == 'rise' else '0'} {pull}"]
    stop = start + ramp + 2e-9
    lines += [".control", f"tran 0.1p {stop} 0 0.5p", "write out.raw v(te_b) v(z)", ".endc", ".end"]
    vectors = playback.simulate("\n".join(lines) + "\n", tmp_path, f"second_disable_{edge}",
                                f"second run of ebufn_2 disable {edge}", ["time", "v(z)", "v(te_b)"])
    time, z, control = vectors["time"], vectors["v(z)"], vectors["v(te_b)"]
    rising = edge == "rise"
    middle = playback.crossing(time, control, 0.9, True, after=start)
    held = float(np.interp(start, time, z))
    target = held + 0.18 if rising else held - 0.18
    return playback.crossing(time, z, target, rising, after=start) - middle


def history_run(tmp_path, edge, window, hold):
    """One instance of ebufn_2 through the enable history of WINDOW,
    written by hand with PWL sources and the hold as a switched resistor.
    Returns (delay, slew, Z at the enable edge) of the output EDGE."""
    vdd = 1.8
    side = vdd if edge == "rise" else 0.0
    other = vdd - side
    ramp = window.fall
    disable, data, release, start = window.disable, window.data, window.release, window.start
    lines = ["* ebufn_2 enable history by hand", ".option method=gear reltol=1e-4 chgtol=1e-17",
             ".temp 25"]
    lines += kit.model_includes("tt")
    lines += [f".include {EBUFN}", "vp VPWR 0 1.8", "vpb VPB 0 1.8", "vg VGND 0 0", "vnb VNB 0 0",
              "x1 A TE_B VGND VNB VPB VPWR Z sky130_fd_sc_hd__ebufn_2", f"c1 Z 0 {window.load}",
              f"vt TE_B 0 pwl(0 0 {disable} 0 {disable + ramp} {vdd} {start} {vdd} {start + ramp} 0)",
              f"va A 0 pwl(0 {other} {data} {other} {data + ramp} {side})",
              f"vrail rail 0 {other}",
              f"vgrip grip 0 pwl(0 1 {release} 1 {start} 0)",
              "s1 Z rail grip 0 grip",
              f".model grip sw vt=0.5 vh=0 ron={hold} roff=1e15"]
    lines += [".control", f"tran 0.1p {window.stop} 0 0.5p", "write out.raw v(te_b) v(z)", ".endc",
              ".end"]
    vectors = playback.simulate("\n".join(lines) + "\n", tmp_path, f"history_{edge}",
                                f"ebufn_2 enable history {edge}", ["time", "v(z)", "v(te_b)"])
    time, z, control = vectors["time"], vectors["v(z)"], vectors["v(te_b)"]
    rising = edge == "rise"
    middle = playback.crossing(time, control, 0.9, False, after=start)
    low, high = (0.36, 1.44) if rising else (1.44, 0.36)
    delay = playback.crossing(time, z, 0.9, rising, after=start) - middle
    slew = (playback.crossing(time, z, high, rising, after=start)
            - playback.crossing(time, z, low, rising, after=start))
    return delay, slew, float(np.interp(start, time, z))


def close(own, other):
    return abs(own - other) <= max(0.002 * abs(other), 0.5e-12)


def test_ebufn_disable_against_a_second_simulation(tmp_path, header, ebufn):
    cell, drives = ebufn
    slew, load = grid.geometric(grid.SLEW_LOW, grid.SLEW_HIGH)[2], 2e-15
    job = tristate.disable_jobs(cell, EBUFN, "tt", header, [(slew, load)], drives, tmp_path, "one")[0]
    found = tristate.run_disable(job)[0]
    other = {edge: second_run(tmp_path, edge, slew, load, tristate.PULL) for edge in ("rise", "fall")}
    # The edges differ by far more than the tolerance, so a swapped edge
    # or a doubled figure cannot pass.
    assert abs(other["rise"] - other["fall"]) > 0.05 * other["fall"]
    for edge in ("rise", "fall"):
        assert close(found[edge][0], other[edge]), (edge, found[edge], other[edge])


def test_ebufn_enable_against_its_history_by_hand(tmp_path, header, ebufn):
    cell, drives = ebufn
    slew, load = 60e-12, 0.87e-15
    job = tristate.enable_jobs(cell, EBUFN, "tt", header, [(slew, load)], drives, tmp_path, "one")[0]
    found = tristate.run_enable(job)[0]
    window = decks.enable_window(slew, load, drives["Z"].slew(load), header, "fall")
    other = {edge: history_run(tmp_path, edge, window, job.pull) for edge in ("rise", "fall")}
    assert abs(other["rise"][2]) < measure.SETTLED * 1.8
    assert abs(other["fall"][2] - 1.8) < measure.SETTLED * 1.8
    # The edges differ by far more than the tolerance, so a swapped edge
    # or a doubled figure cannot pass.
    assert abs(other["rise"][0] - other["fall"][0]) > 0.05 * other["fall"][0]
    for edge in ("rise", "fall"):
        assert close(found[edge][0], other[edge][0]), (edge, found[edge], other[edge])
        assert close(found[edge][1], other[edge][1]), (edge, found[edge], other[edge])


def test_ebufn_cannot_hold_its_output_against_the_plans_pull(tmp_path, header, ebufn):
    cell, drives = ebufn
    job = tristate.disable_jobs(cell, EBUFN, "tt", header, [(5e-12, 2e-15)], drives, tmp_path, "pull",
                                10e3)[0]
    with pytest.raises(MeasureError, match=r"sky130_fd_sc_hd__ebufn_2 TE_B to Z three_state_disable at "
                                           r"input slew 5 ps, load 2 fF: output driven low holds "
                                           r"0\.33\d* V against the 10000 ohm pull"):
        tristate.run_disable(job)
    job = tristate.disable_jobs(cell, EBUFN, "tt", header, [(5e-12, 2e-15)], drives, tmp_path, "pull")[0]
    found = tristate.run_disable(job)[0]
    assert all(found[edge][0] > 0.0 and found[edge][1] is None for edge in ("rise", "fall"))


def test_ebufn_off_state_capacitance_is_passive(tmp_path, header):
    cell = cells.cell("ebufn_2")
    job = tristate.capacitance_jobs(cell, EBUFN, "tt", header, tmp_path)[0]
    rise, fall = tristate.run_z_capacitance(job)
    # A disabled output is a passive node, so both swings move the same charge.
    assert 1e-15 < rise < 20e-15
    assert fall == pytest.approx(rise, rel=0.01)


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

SLEWS = [5e-12, 50e-12, 1.5e-9]
LOADS = [0.5e-15, 10e-15]


def table(measured, edge, position):
    return [[measured[(slew, load)][edge][position] for load in LOADS] for slew in SLEWS]


def three_state_model():
    cell = cells.cell("ebufn_2")
    enable = {(slew, load): {"rise": (100e-12 + slew + load * 1e4, 30e-12 + load * 1e4),
                             "fall": (90e-12 + slew + load * 5e3, 20e-12 + load * 5e3)}
              for slew in SLEWS for load in LOADS}
    disable = {(slew, load): {"rise": (60e-12 + load * 2e3, None), "fall": (40e-12 + load * 3e3, None)}
               for slew in SLEWS for load in LOADS}
    tables = {name: [[10e-12, 20e-12]] * 3 for name in writer.TABLES}
    model = writer.CellModel(cell, 11.2608, [({"A": 0, "TE_B": 0}, 4e-12)],
                             {"A": (2.1e-15, 2.2e-15), "TE_B": (4.3e-15, 4.4e-15), "Z": (4.7e-15, 4.8e-15)},
                             {"Z": 125e-15}, note=tristate.note())
    enabling = {"cell_rise": table(enable, "rise", 0), "cell_fall": table(enable, "fall", 0),
                "rise_transition": table(enable, "rise", 1),
                "fall_transition": table(enable, "fall", 1)}
    disabling = {"cell_rise": table(disable, "rise", 0), "cell_fall": table(disable, "fall", 0)}
    model.timings += [writer.Timing("A", "Z", "positive_unate", SLEWS, LOADS, tables),
                      writer.Timing("TE_B", "Z", "negative_unate", SLEWS, LOADS, enabling,
                                    "three_state_enable"),
                      writer.Timing("TE_B", "Z", "positive_unate", SLEWS, LOADS, disabling,
                                    "three_state_disable")]
    return model


def test_writer_writes_the_three_state_pin_and_arcs(header):
    text = writer.library_text("sorrel_tt", header, [three_state_model()])
    assert 'three_state : "TE_B";' in text
    assert "timing_type : three_state_enable;" in text
    assert "timing_type : three_state_disable;" in text
    assert "100 kOhm" in text and "10% of VDD" in text

    library = parse_liberty(text)
    cell = library.get_groups("cell")[0]
    pins = {str(pin.args[0]).strip('"'): pin for pin in cell.get_groups("pin")}
    assert float(pins["Z"]["rise_capacitance"]) == pytest.approx(0.0047)
    assert float(pins["Z"]["fall_capacitance"]) == pytest.approx(0.0048)
    timings = {str(group["timing_type"]): group for group in pins["Z"].get_groups("timing")}
    assert str(timings["three_state_enable"]["timing_sense"]) == "negative_unate"
    assert str(timings["three_state_disable"]["timing_sense"]) == "positive_unate"
    assert str(timings["three_state_disable"]["related_pin"]).strip('"') == "TE_B"

    enable = timings["three_state_enable"]
    rise = enable.get_groups("cell_rise")[0].get_array("values")
    assert rise[1][1] == pytest.approx(0.25)
    slew = enable.get_groups("fall_transition")[0].get_array("values")
    assert slew[2][0] == pytest.approx(0.0225)

    disable = timings["three_state_disable"]
    assert disable.get_groups("cell_fall")[0].get_array("values")[0][1] == pytest.approx(0.07)
    for name in ("rise_transition", "fall_transition"):
        group = disable.get_groups(name)[0]
        assert str(group.args[0]) == "scalar"
        assert group.get_array("values").tolist() == [[0.0]]


def test_three_state_output_without_its_capacitance_fails(header):
    model = three_state_model()
    del model.capacitance["Z"]
    with pytest.raises(writer.WriterError, match="no capacitance measured on Z with its driver off"):
        writer.library_text("sorrel_tt", header, [model])


def test_unknown_timing_type_fails(header):
    model = three_state_model()
    model.timings[1].timing_type = "three_state_nokit"
    with pytest.raises(writer.WriterError, match="timing type 'three_state_nokit' is not written"):
        writer.library_text("sorrel_tt", header, [model])


# ----------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------

IDEAL = Path(__file__).resolve().parent / "cases" / "tristate" / "nokit__ebufn_1.spice"

# Inner nodes of the ideal buffer that VPWR charges on each control edge
OFF, KEPT, ON = 20e-15, 5e-15, 10e-15


def ideal(netlist=IDEAL):
    pins = {"A": Pin("A", "input"), "TE_B": Pin("TE_B", "input"),
            "Z": Pin("Z", "output", "A", "TE_B")}
    cell = Cell("ebufn_1", "nokit__ebufn_1", PORTS, pins, SUPPLIES)
    cell.arcs = cells.arcs(cell)
    return cell, netlist


def pulled(monkeypatch, pull):
    """Put PULL ohms on the unpulled pair of every disable deck, the way
    the delay's pair is pulled."""
    build = decks.three_state_deck

    def deck(*args, **kwargs):
        text = build(*args, **kwargs)
        extra = (f"rpull_float_rise Z_float_rise pull_up {pull:g}\n"
                 f"rpull_float_fall Z_float_fall 0 {pull:g}\n")
        return text.replace("\n.control\n", f"\n{extra}\n.control\n", 1)

    monkeypatch.setattr(decks, "three_state_deck", deck)


def supply_energies(job):
    """{edge: supply energy less leakage} of the second pair of instances
    of one disable point, pulled or not, taken without run_disable's
    checks on the outputs."""
    result, names, windows = tristate._run(job, "three_state_disable", [])
    record = result.records["0"]
    return {edge: tristate.edge_energy(job, record, edge, names[0], windows[0], False)
            for edge in ("rise", "fall")}


def test_ideal_disable_energy_with_and_without_the_pull(tmp_path, header, monkeypatch):
    cell, netlist = ideal()
    vdd, slew, load, pull = header.voltage, 1.5e-9, 125e-15, 10e3
    job = tristate.disable_jobs(cell, netlist, "tt", header, [(slew, load)],
                                {"Z": measure.Drive(0.0, 1e3)}, tmp_path, "free", pull)[0]
    found = tristate.run_disable(job)[0]

    # Unpulled, the supply charges the inner nodes that the control
    # edge turns on, and the output floats with its load.
    hand = {"rise": OFF * vdd ** 2, "fall": (OFF + KEPT) * vdd ** 2}
    for edge in ("rise", "fall"):
        delay, transition, energy = found[edge]
        assert transition is None and delay > 0.0
        assert energy == pytest.approx(hand[edge], rel=0.005, abs=0), (edge, energy, hand[edge])

    # Pulled, VPWR feeds the pull on the falling output until the driver
    # turns off at the control's 50% point, half way through its ramp.
    # The rising output is charged by the pull, not by VPWR, and taking
    # its load's charge off as for a driven edge leaves it short.
    pulled(monkeypatch, pull)
    job.folder = tmp_path / "pulled"
    supplied = supply_energies(job)
    window = decks.three_state_window(slew, load, job.points[0][2], header, "rise")
    crowbar = vdd * vdd / (pull + 2.0) * window.rise / 2.0
    assert supplied["fall"] - found["fall"][2] == pytest.approx(crowbar, rel=0.03, abs=0)
    assert supplied["rise"] == pytest.approx(found["rise"][2], rel=0.005, abs=0)
    opened = window.stop - window.start - window.rise / 2.0
    carried = load * vdd * (1.0 - math.exp(-opened / (pull * load)))
    assert supplied["rise"] - vdd * carried < found["rise"][2] - 0.9 * load * vdd ** 2
    assert supplied["fall"] > found["fall"][2] + 0.9 * load * vdd ** 2


def test_ideal_enable_energy_against_the_hand_figure(tmp_path, header):
    cell, netlist = ideal()
    vdd, load = header.voltage, 50e-15
    job = tristate.enable_jobs(cell, netlist, "tt", header, [(50e-12, load)],
                               {"Z": measure.Drive(0.0, 1e3)}, tmp_path, "hand")[0]
    found = tristate.run_enable(job)[0]
    # ON charges on both edges. The rising output's load charge comes from
    # VPWR too and is taken off, so a missed or misplaced load would move
    # an edge by C_L VDD^2 (162 fJ).
    for edge in ("rise", "fall"):
        assert found[edge][2] == pytest.approx(ON * vdd ** 2, rel=0.005, abs=0), (edge, found[edge])


@pytest.mark.parametrize("slow", [False, True])
def test_disable_whose_inner_node_has_not_settled_fails(tmp_path, header, slow):
    # OFF charges with a time constant of 0.4 ns, or 2 ns when slowed,
    # from the control's 50% point, 4.45 ns before the end of the window
    # at 1.5 ns and 20 fF.
    netlist = tmp_path / IDEAL.name
    text = IDEAL.read_text()
    if slow:
        text = text.replace("- 0.9, 0) / 18e3\nB6", "- 0.9, 0) / 90e3\nB6")
        assert "/ 90e3" in text
    netlist.write_text(text)
    cell, _ = ideal(netlist)
    job = tristate.disable_jobs(cell, netlist, "tt", header, [(1.5e-9, 20e-15)],
                                {"Z": measure.Drive(0.0, 1e3)}, tmp_path, "slow")[0]
    if not slow:
        found = tristate.run_disable(job)[0]
        assert found["rise"][2] == pytest.approx(OFF * header.voltage ** 2, rel=0.005, abs=0)
        return
    with pytest.raises(power.PowerError, match=r"nokit__ebufn_1 TE_B to Z three_state_disable at "
                                               r"input slew 1500 ps, load 20 fF, output rise: the "
                                               r"current of VPWR had not returned to its leakage"):
        tristate.run_disable(job)


@pytest.mark.parametrize("leak, fails", [(19e3, True), (21e3, False)])
def test_unpulled_output_just_off_its_rail_fails(tmp_path, header, leak, fails):
    # A 20 ohm driver against LEAK ohms to VGND holds Z driven high
    # 1.8 V * 20 / (LEAK + 20) below VDD, 1.89 mV or 1.71 mV against
    # 0.1% of VDD (1.8 mV). Driven low, Z does not sag.
    netlist = tmp_path / IDEAL.name
    text = IDEAL.read_text().replace("ron=1 ", "ron=10 ")
    netlist.write_text(text.replace("\n.model", f"\nRleak Z VGND {leak:g}\n.model", 1))
    cell, _ = ideal(netlist)
    job = tristate.disable_jobs(cell, netlist, "tt", header, [(1.5e-9, 20e-15)],
                                {"Z": measure.Drive(0.0, 1e3)}, tmp_path, "leak")[0]
    if not fails:
        found = tristate.run_disable(job)[0]
        assert all(found[edge][0] > 0.0 for edge in ("rise", "fall"))
        return
    with pytest.raises(MeasureError, match=r"nokit__ebufn_1 TE_B to Z three_state_disable at input "
                                           r"slew 1500 ps, load 20 fF: unpulled output driven high holds "
                                           r"1\.798\d* V, not its rail"):
        tristate.run_disable(job)


def test_garbled_supply_current_of_a_disable_fails(tmp_path, header, monkeypatch):
    cell, netlist = ideal()
    build = decks.three_state_deck

    def deck(*args, **kwargs):
        return build(*args, **kwargs).replace("$&i_fall1_vpwr\"", "x$&i_fall1_vpwr\"")

    monkeypatch.setattr(decks, "three_state_deck", deck)
    job = tristate.disable_jobs(cell, netlist, "tt", header, [(5e-12, 2e-15)],
                                {"Z": measure.Drive(0.0, 1e3)}, tmp_path, "garbled")[0]
    with pytest.raises(runner.RunError, match=r"nokit__ebufn_1 TE_B to Z three_state_disable at "
                                              r"input slew 5 ps, load 2 fF: i_fall1_vpwr: garbled"):
        tristate.run_disable(job)
