# ----------------------------------------------------------------------
# test_characterise_flow.py  Between-point check and limits
# ----------------------------------------------------------------------

import pytest

from sorrel.characterise import cells, flow, grid
from sorrel.characterise.flow import ArcWork, CharacteriseError

SLEWS = grid.geometric(5e-12, 1.5e-9)
LOADS = grid.geometric(0.5e-15, 130e-15)


def work_of(function):
    """An arc whose every delay and slew is FUNCTION(slew, load)."""
    cell = cells.cell("inv_1")
    work = ArcWork(cell, cell.arcs[0], None, None, list(SLEWS), list(LOADS))
    for slew, load in flow.grid_wanted(work) + flow.between_wanted(work):
        value = function(slew, load)
        work.measured[(slew, load)] = {"rise": (value, value), "fall": (value, value)}
    return work


def test_bilinear_surface_needs_no_points():
    work = work_of(lambda slew, load: 20e-12 + 0.3 * slew + 2e3 * load + 1e15 * slew * load)
    assert flow.check_between(work, 0.05, 2e-12, 0.8) == (set(), set())
    assert work.worst[0] < 1e-6


# A knee at 100 ps input slew lies in the interval from 86.6 to 224 ps,
# and one at 10 fF in the interval from 8.06 to 20.4 fF.

def knee_in_slew(slew, load):
    return 20e-12 + 1e2 * load + min(slew, 100e-12)


def knee_in_load(slew, load):
    return 20e-12 + 1e-3 * slew + 1e4 * min(load, 10e-15)


def test_knee_along_the_slews_splits_that_slew_interval_only():
    assert flow.check_between(work_of(knee_in_slew), 0.05, 2e-12, 0.8) == ({3}, set())


def test_knee_along_the_loads_splits_that_load_interval_only():
    assert flow.check_between(work_of(knee_in_load), 0.05, 2e-12, 0.8) == (set(), {3})


def test_worst_miss_is_kept_with_its_table():
    work = work_of(knee_in_slew)
    work.measured[(SLEWS[0], LOADS[0])]["fall"] = (1e-9, 1e-9)
    flow.check_between(work, 0.05, 2e-12, 0.8)
    assert work.worst[1] in ("cell_fall", "fall_transition")


def test_tables_hold_slews_in_rows():
    work = work_of(lambda slew, load: slew + 1e3 * load)
    table = flow.tables(work)["cell_rise"]
    assert len(table) == len(SLEWS) and len(table[0]) == len(LOADS)
    assert table[1][0] == pytest.approx(SLEWS[1] + 1e3 * LOADS[0])


def test_limits_are_read():
    share, floor, margin, side, predict = flow.limits()
    assert predict == pytest.approx(0.5)
    assert share == pytest.approx(0.05, rel=1e-6, abs=0) and floor == pytest.approx(2e-12, rel=1e-6, abs=0)
    assert margin == pytest.approx(0.8) and side == pytest.approx(0.02)


def test_limits_without_a_section_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[playback]\ndelay_pct = 5.0\n")
    with pytest.raises(CharacteriseError, match="no \\[characterise\\] table"):
        flow.limits(path)


def test_limits_without_a_bound_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[characterise]\nbetween_pct = 5.0\n")
    with pytest.raises(CharacteriseError, match="between_ps"):
        flow.limits(path)


def test_library_name():
    assert flow.library_name("tt") == "sorrel_tt"


@pytest.mark.parametrize("target, split", [(0.799, False), (0.801, True)])
def test_interval_is_split_just_past_the_margin(target, split):
    work = work_of(lambda slew, load: 20e-12 + 0.3 * slew + 2e3 * load)
    x, y, kind, i, j = grid.between_points(work.slews, work.loads)[0]
    interpolated = work.measured[(x, y)]["rise"][0]
    # near 20 ps the 2 ps floor is the bound
    missed = interpolated + target * 2e-12
    assert 0.05 * missed < 2e-12
    work.measured[(x, y)]["rise"] = (missed, interpolated)
    along_slew, along_load = flow.check_between(work, 0.05, 2e-12, 0.8)
    assert work.worst[0] == pytest.approx(target)
    assert bool(along_slew or along_load) is split


# ----------------------------------------------------------------------
# Side states
# ----------------------------------------------------------------------

KEYS = [(corner, edge) for corner in range(4) for edge in ("rise", "fall")]


def delays(*values):
    """A state's delays at every corner and edge, from one value each."""
    return [{key: value for key in KEYS} for value in values]


@pytest.mark.parametrize("first, second, slowest", [(10.0, 12.0, 1), (12.0, 10.0, 0)])
def test_slowest_state_in_either_order(first, second, slowest):
    assert flow.pick_states(delays(first, second), 0.5) == [slowest]


def test_slowest_state_is_the_one_slowest_at_most_corners():
    states = delays(10.0, 11.0)
    states[0][(0, "rise")] = 12.0          # state 0 slower at one of eight
    assert flow.pick_states(states, 0.5)[0] == 1


@pytest.mark.parametrize("excess, kept", [(1.0199, [0]), (1.0201, [0, 1])])
def test_state_just_past_two_percent_is_kept(excess, kept):
    states = delays(10.0, 9.0)
    states[1][(3, "fall")] = 10.0 * excess
    assert flow.pick_states(states, 0.02) == kept


def test_no_state_fails():
    with pytest.raises(CharacteriseError, match="no side state"):
        flow.pick_states([], 0.02)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_table_takes_the_slower_state_and_its_slew(order):
    points = [{"rise": (10e-12, 30e-12), "fall": (8e-12, 20e-12)},
              {"rise": (12e-12, 25e-12), "fall": (7e-12, 40e-12)}]
    points = [points[k] for k in order]
    merged, source = flow.slower(points)
    assert merged == {"rise": (12e-12, 25e-12), "fall": (8e-12, 20e-12)}
    assert source == {"rise": order.index(1), "fall": order.index(0)}


def test_corners_of_the_grid():
    assert flow.corners([1, 2, 3], [4, 5]) == [(1, 4), (1, 5), (3, 4), (3, 5)]


def test_between_points_are_run_only_where_a_miss_is_predicted():
    plain = work_of(lambda slew, load: 20e-12 + 0.3 * slew + 2e3 * load + 1e15 * slew * load)
    assert flow.between_wanted(plain, 0.05, 2e-12, 0.5) == []
    knee = work_of(knee_in_slew)
    chosen = flow.between_wanted(knee, 0.05, 2e-12, 0.5)
    # the quadratics that hold the knee's interval reach one interval out
    assert all(SLEWS[2] < slew < SLEWS[5] for slew, _ in chosen)
    assert any(SLEWS[3] < slew < SLEWS[4] for slew, _ in chosen)
    assert len(flow.between_wanted(knee, 0.05, 2e-12, None)) == len(grid.between_points(SLEWS, LOADS))


# ----------------------------------------------------------------------
# Internal power tables
# ----------------------------------------------------------------------

def energy_work(cell_name, arc_name, states):
    cell = cells.cell(cell_name)
    arc = next(arc for arc in cell.arcs if arc.name == arc_name)
    work = ArcWork(cell, arc, None, None, SLEWS[:2], LOADS[:2], [arc.states[k] for k in states])
    for number in range(len(states)):
        work.by_state[number] = {(slew, load): {"rise": (1e-11, 2e-11, (number + 1) * slew * 1e-3),
                                                "fall": (1e-11, 2e-11, -load * 1e-3)}
                                 for slew in work.slews for load in work.loads}
    return work


def test_power_tables_take_each_state_and_edge():
    work = energy_work("mux4_2", "A0->X", [0, 1])
    powers = flow.power_tables(work)
    assert [item.when for item in powers] == [cells.when(work.states[0]), cells.when(work.states[1])]
    assert powers[1].tables["rise_power"][1][0] == pytest.approx(2 * SLEWS[1] * 1e-3, abs=0)
    assert powers[0].tables["fall_power"][0][1] == pytest.approx(-LOADS[1] * 1e-3, abs=0)


def test_one_state_needs_no_when_unless_the_input_has_both_senses():
    assert [item.when for item in flow.power_tables(energy_work("inv_1", "A->Y", [0]))] == [""]
    split = energy_work("mux4_2", "S0->X.pos", [0])
    expected = " | ".join(f"({cells.when(state)})" for state in split.arc.states)
    assert [item.when for item in flow.power_tables(split)] == [expected]


def test_a_point_without_energy_fails_named():
    work = energy_work("inv_1", "A->Y", [0])
    point = (SLEWS[1], LOADS[0])
    work.by_state[0][point] = {"rise": (1e-11, 2e-11), "fall": (1e-11, 2e-11, 1e-15)}
    with pytest.raises(CharacteriseError, match=r"inv_1 A->Y: no rise energy at 12\.94 ps, 0\.5 fF"):
        flow.power_tables(work)


def three_state_pair(disable_slews=None):
    cell = cells.cell("ebufn_2")
    works = {}
    for arc, kind in flow.three_state_arcs(cell):
        slews = disable_slews if kind == "three_state_disable" and disable_slews else SLEWS[:2]
        work = ArcWork(cell, arc, None, None, list(slews), LOADS[:2], [{}], kind=kind)
        # enable 1 fJ, disable 2 fJ, rise and fall told apart by the sign
        size = 1e-15 if kind == "three_state_enable" else 2e-15
        work.by_state[0] = {(slew, load): {"rise": (1e-11, 2e-11, size), "fall": (1e-11, None, -size)}
                            for slew in work.slews for load in work.loads}
        works[kind] = work
    return works["three_state_enable"], works["three_state_disable"]


def test_three_state_groups_take_the_kit_form():
    """The group of A (Z driven high) holds the enable that drives Z high
    and the disable of a high Z; the group of !A the other two."""
    powers = flow.three_state_powers(*three_state_pair())
    assert [item.when for item in powers] == ["A", "!A"]
    assert powers[0].tables["rise_power"][0][0] == 1e-15 and powers[0].tables["fall_power"][0][0] == -2e-15
    assert powers[1].tables["rise_power"][1][1] == 2e-15 and powers[1].tables["fall_power"][1][1] == -1e-15


def test_three_state_groups_need_one_index():
    with pytest.raises(CharacteriseError, match="different indices"):
        flow.three_state_powers(*three_state_pair(SLEWS[:3]))


def test_enable_and_disable_are_run_on_the_union_of_their_indices(monkeypatch):
    enable, disable = three_state_pair(SLEWS[:3])
    asked = []
    monkeypatch.setattr(flow, "run_points", lambda live, wanted, *rest: asked.append(
        [(work.kind, len(points)) for work, points in zip(live, wanted)]) or {})
    assert flow.align_three_state([enable, disable], "tt", None, None, 1, {}) == {}
    assert enable.slews == disable.slews == SLEWS[:3] and enable.loads == disable.loads == LOADS[:2]
    assert asked == [[("three_state_enable", 6)]]
    assert ("aligned", "slew", SLEWS[2]) in enable.added
