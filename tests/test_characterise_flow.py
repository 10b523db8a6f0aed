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
    share, floor, margin = flow.limits()
    assert share == pytest.approx(0.05) and floor == pytest.approx(2e-12)
    assert margin == pytest.approx(0.8)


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
