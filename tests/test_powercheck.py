# ----------------------------------------------------------------------
# test_powercheck.py  Energy of reduced netlists against the full ones
# ----------------------------------------------------------------------

import json

import pytest

from sorrel import median, power, powercheck, unseen

PERCENT = 3.0
FLOOR   = 1e-15
CELL    = "sky130_fd_sc_hd__mux4_2"


def row(full, reduced, point="mid1", edge="rise", slew=86.6, load=8.0):
    return {"full_fj": full, "reduced_fj": reduced, "error_fj": reduced - full, "bound_fj": 1.0,
            "point": point, "edge": edge, "slew_ps": slew, "load_ff": load, "pass": True}


def report(tmp_path, arcs, cell=CELL):
    path = tmp_path / "playback.json"
    path.write_text(json.dumps({"cells": {cell: {"energy": arcs}}}))
    return path


def pending_file(tmp_path, rows=()):
    path = tmp_path / "pending"
    path.write_text("".join(f"{key}   {reason}\n" for key, reason in rows))
    return path


# ----------------------------------------------------------------------
# Bound
# ----------------------------------------------------------------------

@pytest.mark.parametrize("full, reduced, passes", [
    (100.0, 102.99, True),    # inside 3% of a large energy
    (100.0, 103.01, False),   # just past 3%
    (100.0, 96.99, False),    # just past 3%, other sign
    (10.0, 10.99, True),      # the 1 fJ floor applies
    (10.0, 11.01, False),     # just past the 1 fJ floor
    (-10.0, -11.01, False),   # a negative energy takes the floor too
])
def test_bound_either_side(full, reduced, passes):
    judged = powercheck.judge([row(full, reduced)], PERCENT, FLOOR)
    assert judged[0]["pass"] is passes
    assert judged[0]["bound_fj"] == pytest.approx(max(abs(full) * 0.03, 1.0))


def test_verdict_rests_on_the_limits_not_on_the_report():
    """A row written as passing with a loose bound is judged afresh."""
    loose = row(10.0, 12.0)
    loose["bound_fj"], loose["pass"] = 5.0, True
    assert not powercheck.judge([loose], PERCENT, FLOOR)[0]["pass"]


def test_unseen_comparison_needs_an_energy_on_both_sides():
    assert unseen.compare_energy((1e-11, 2e-11, 5e-15), (1e-11, 2e-11, 5.1e-15), PERCENT, FLOOR)["pass"]
    with pytest.raises(unseen.UnseenError, match="reduced"):
        unseen.compare_energy((1e-11, 2e-11, 5e-15), (1e-11, 2e-11), PERCENT, FLOOR)
    with pytest.raises(unseen.UnseenError, match="full"):
        unseen.compare_energy((1e-11, 2e-11, None), (1e-11, 2e-11, 5e-15), PERCENT, FLOOR)
    with pytest.raises(power.PowerError, match="not a number"):
        unseen.compare_energy((1e-11, 2e-11, float("nan")), (1e-11, 2e-11, 5e-15), PERCENT, FLOOR)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_unequal_errors_in_both_orders(order):
    rows = [row(100.0, 102.0, "mid1"), row(10.0, 10.9, "mid2")]   # 0.67 and 0.9 of their bounds
    rows = rows if order == 0 else rows[::-1]
    cells, misses = powercheck.check({CELL: {"A0->X": rows}}, PERCENT, FLOOR)
    assert misses == {}
    assert cells[CELL]["worst"]["point"] == "mid2"


def test_grid_corners_hold_four_distinct_points():
    corners = unseen.grid_corners([1.0, 2.0, 3.0], [10.0, 20.0])
    assert corners == {"fast_light": (1.0, 10.0), "fast_heavy": (1.0, 20.0),
                       "slow_light": (3.0, 10.0), "slow_heavy": (3.0, 20.0)}


# ----------------------------------------------------------------------
# Report input
# ----------------------------------------------------------------------

def test_rows_are_read_for_every_cell(tmp_path):
    path = report(tmp_path, {"A0->X": [row(20.0, 20.1)]})
    assert powercheck.energy_rows(path, [CELL])[CELL]["A0->X"][0]["full_fj"] == 20.0


@pytest.mark.parametrize("content, message", [
    (None, "missing"),
    ("{not json", "not a report"),
    (json.dumps({"cells": {}}), "no energy rows of"),
    (json.dumps({"cells": {CELL: {"energy": {"A0->X": []}}}}), "has no energy rows"),
    (json.dumps({"cells": {CELL: {"energy": {"A0->X": [{"full_fj": 1.0}]}}}}), "row without"),
])
def test_missing_or_garbled_report_fails(tmp_path, content, message):
    path = tmp_path / "playback.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(powercheck.PowerCheckError, match=message):
        powercheck.energy_rows(path, [CELL])


# ----------------------------------------------------------------------
# Verdict against the list
# ----------------------------------------------------------------------

def test_a_miss_must_be_listed(tmp_path):
    path = report(tmp_path, {"A0->X": [row(20.0, 22.0, "seed", "fall")]})
    key = "power:mux4_2/A0->X/fall/seed:energy"
    assert not powercheck.run(["mux4_2"], path, tmp_path / "power.json", pending_file(tmp_path))
    assert powercheck.run(["mux4_2"], path, tmp_path / "power.json",
                          pending_file(tmp_path, [(key, "2.000 fJ over a 1 fJ bound")]))


def test_a_listed_row_that_passes_is_stale(tmp_path):
    path = report(tmp_path, {"A0->X": [row(20.0, 20.5, "seed", "fall")]})
    key = "power:mux4_2/A0->X/fall/seed:energy"
    assert not powercheck.run(["mux4_2"], path, tmp_path / "power.json",
                              pending_file(tmp_path, [(key, "2.000 fJ over a 1 fJ bound")]))


def test_a_report_that_cannot_be_read_fails_whatever_the_list_says(tmp_path):
    key = "power:mux4_2/*"
    assert not powercheck.run(["mux4_2"], tmp_path / "absent.json", tmp_path / "power.json",
                              pending_file(tmp_path, [(key, "every energy of the cell misses")]))


# ----------------------------------------------------------------------
# Leaving the internal power of an arc out
# ----------------------------------------------------------------------

LIBERTY = '''/*
 * made-up library
 */
library (made_up) {
  cell ("sky130_fd_sc_hd__mux4_2") {
    pin ("S0") {
      direction : "input";
      internal_power () {
        related_pg_pin : "VPWR";
        when : "!A0 | A1";
        rise_power (hidden_2) {
          values ("13, 14");
        }
      }
      internal_power () {
        related_pg_pin : "VPWR";
        when : "A0 | !A1";
        rise_power (hidden_2) {
          values ("15, 16");
        }
      }
    }
    pin ("X") {
      direction : "output";
      internal_power () {
        related_pin : "A0";
        rise_power (energy_2_2) {
          values ("1, 2", "3, 4");
        }
      }
      internal_power () {
        related_pin : "S0";
        when : "(A0 & !A1)";
        rise_power (energy_2_2) {
          values ("5, 6", "7, 8");
        }
      }
      internal_power () {
        related_pin : "S0";
        when : "(!A0 & A1)";
        rise_power (energy_2_2) {
          values ("9, 10", "11, 12");
        }
      }
      timing () {
        related_pin : "S0";
      }
    }
  }
}
'''


def test_missed_arc_leaves_its_groups_and_nothing_else():
    text = median.without_power(LIBERTY, {CELL: {("X", "S0", None)}}, "made_up.lib")
    assert text.count("internal_power") == 3
    assert 'related_pin : "A0";' in text and "values (\"1, 2\", \"3, 4\")" in text
    assert 'timing () {\n        related_pin : "S0";' in text
    assert text.count("{") == text.count("}")


def test_missed_hidden_group_leaves_alone():
    text = median.without_power(LIBERTY, {CELL: {("S0", None, "A0|!A1")}}, "made_up.lib")
    assert '"15, 16"' not in text and '"13, 14"' in text
    assert text.count("internal_power") == 4 and text.count("{") == text.count("}")


def test_missed_arcs_are_read_from_the_report(tmp_path):
    path = tmp_path / "power.json"
    path.write_text(json.dumps({"cells": {
        CELL: {"missed_arcs": ["S0->X.pos", "S0->X.neg", "hidden A0 when S0 | S1"]},
        "sky130_fd_sc_hd__ebufn_2": {"missed_arcs": ["TE_B->Z three_state_disable"]},
        "sky130_fd_sc_hd__fa_1": {"missed_arcs": ["hidden A up B down when !CIN"]}}}))
    assert powercheck.missed_arcs(path) == {CELL: {("X", "S0", None), ("A0", None, "S0|S1")},
                                            "sky130_fd_sc_hd__ebufn_2": {("Z", "TE_B", None)}}


@pytest.mark.parametrize("missed, message", [
    ({"sky130_fd_sc_hd__inv_1": {("Y", "A", None)}}, "no cell group"),
    ({CELL: {("Y", "S0", None)}}, "no pin Y"),
    ({CELL: {("X", "S1", None)}}, "no internal_power of S1"),
    ({CELL: {("S0", None, "A0")}}, "no hidden power when A0"),
])
def test_a_group_that_is_not_there_fails(missed, message):
    with pytest.raises(median.MedianError, match=message):
        median.without_power(LIBERTY, missed, "made_up.lib")
