# ----------------------------------------------------------------------
# test_kitconstraints.py  Constraints against the kit's tables
# ----------------------------------------------------------------------

import json

import pytest

from sorrel.characterise import kitconstraints
from sorrel.characterise.kitconstraints import KitConstraintError

PS = 1e-12

# kit table with every corner different, indices in seconds
KIT = {("D", "setup_rising"): {
    "rise_constraint": ([10 * PS, 500 * PS, 1500 * PS], [10 * PS, 500 * PS, 1500 * PS],
                        [[50 * PS, 160 * PS, 240 * PS],
                         [-20 * PS, 80 * PS, 150 * PS],
                         [-45 * PS, 50 * PS, 110 * PS]])},
       ("CLK", "min_pulse_width"): {
    "rise_constraint": ([10 * PS, 500 * PS, 1500 * PS], None, [[170 * PS, 830 * PS, 2500 * PS]])}}


def own(pin, kind, clocks, datas, rows):
    return {"pin": pin, "timing_type": kind, "clock_slews_ps": clocks, "data_slews_ps": datas,
            "tables_ps": {"rise_constraint": rows}, "states": [""]}


def test_off_grid_in_both_axes_and_in_the_last_interval():
    entry = own("D", "setup_rising", [5.0, 250.0, 1000.0], [5.0, 1000.0, 1500.0],
                [[0.0] * 3, [0.0] * 3, [0.0] * 3])
    rows, outside = kitconstraints.compare([entry], KIT, "cell")
    found = {(round(row[4] / PS), round(row[5] / PS)): row[7] / PS for row in rows}
    # 5 ps lies below the kit's index in both axes, and its five points are left out
    assert set(found) == {(250, 1000), (250, 1500), (1000, 1000), (1000, 1500)}
    assert outside == 5
    # by hand: u = 240/490 between rows 0 and 1, v = 0.5 between columns 1 and 2
    u = 240 / 490
    first = 160 + 0.5 * (240 - 160)
    second = 80 + 0.5 * (150 - 80)
    assert found[(250, 1000)] == pytest.approx(first + u * (second - first))
    # last interval of both axes: u = 0.5 between rows 1 and 2, v = 0.5
    assert found[(1000, 1000)] == pytest.approx(0.25 * (80 + 150 + 50 + 110))


def test_width_row_off_grid_and_in_its_last_interval():
    entry = own("CLK", "min_pulse_width", [5.0, 255.0, 1000.0], None, [[1.0, 2.0, 3.0]])
    rows, outside = kitconstraints.compare([entry], KIT, "cell")
    found = {round(row[4] / PS): (row[6] / PS, row[7] / PS) for row in rows}
    assert outside == 1
    assert found[255] == pytest.approx((2.0, 170 + 0.5 * (830 - 170)))
    assert found[1000] == pytest.approx((3.0, 830 + 0.5 * (2500 - 830)))


def test_a_group_the_kit_lacks_fails():
    entry = own("SCE", "hold_rising", [250.0], [250.0], [[1.0]])
    with pytest.raises(KitConstraintError, match="SCE"):
        kitconstraints.compare([entry], KIT, "cell")


def test_histogram_just_past_a_bin_edge():
    counts = dict(kitconstraints.histogram([-0.001 * PS, 0.0, 24.999 * PS, 25.001 * PS]))
    assert counts["-25 .. +0"] == 1
    assert counts["+0 .. +25"] == 2
    assert counts["+25 .. +50"] == 1


def test_missing_report_fails(tmp_path):
    with pytest.raises(KitConstraintError, match="missing"):
        kitconstraints.run(tmp_path / "none.json", "tt", tmp_path / "constraints.txt")


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"cells": {')
    with pytest.raises(KitConstraintError, match="report.json"):
        kitconstraints.run(path, "tt", tmp_path / "constraints.txt")


def test_a_flip_flop_with_no_point_inside_the_kit_index_fails(tmp_path):
    entry = own("D", "hold_rising", [5.0], [5.0], [[0.0]])
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"cells": {"sky130_fd_sc_hd__dfxtp_1": {"constraints": [entry]}}}))
    with pytest.raises(KitConstraintError, match=r"dfxtp_1: no constraint point .*\(1 left out\)"):
        kitconstraints.run(path, "tt", tmp_path / "constraints.txt")


def test_dfxtp_1_against_the_kit_at_one_point_by_hand(tmp_path):
    # kit hold_rising rise_constraint of dfxtp_1 at 0.5 ns, 0.5 ns is -0.0602559 ns
    entry = own("D", "hold_rising", [500.0], [500.0], [[0.0]])
    entry["tables_ps"]["fall_constraint"] = [[0.0]]
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"cells": {"sky130_fd_sc_hd__dfxtp_1": {"constraints": [entry]}}}))
    rows = kitconstraints.run(path, "tt", tmp_path / "constraints.txt")
    rise = [row for row in rows if row[3] == "rise_constraint"][0]
    assert rise[7] / PS == pytest.approx(-60.2559, abs=1e-3)
    assert "dfxtp_1: 2 points, 0 outside the kit's index left out" in (tmp_path / "constraints.txt").read_text()
