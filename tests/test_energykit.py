# ----------------------------------------------------------------------
# test_energykit.py  Internal energy against the kit's tables
# ----------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from sorrel import cli, energykit, kit
from sorrel.characterise.header import read_header
from sorrel.energykit import EnergyKitError, Row

CASES = Path(__file__).parent / "cases" / "energykit"
OWN   = CASES / "own.lib"
KIT   = CASES / "kit.lib"
FLOOR = 1e-15
HALF  = 0.5 * 1.8 ** 2          # half of C VDD^2 per pF, pJ


def compare(own=OWN, kit_lib=KIT, cells=("cell_a", "cell_b")):
    return energykit.entries(own, kit_lib, list(cells), FLOOR)


def found(rows, pin, when, slew, load=None):
    hits = [row for row in rows if row.pin == pin and row.when == when
            and abs(row.slew_ns - slew) < 1e-12
            and (load is None or abs(row.load_pf - load) < 1e-12)]
    assert len(hits) == 1, hits
    return hits[0]


def variant(tmp_path, source, old, new, count=1):
    text = source.read_text()
    assert text.count(old) == count, old
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


# ----------------------------------------------------------------------
# Points by hand
# ----------------------------------------------------------------------

def test_output_point_off_the_grid_in_the_last_interval_by_hand():
    rows, _ = compare()
    row = found(rows, "Y", "", 1.2, 0.08)

    # own index 0.005, 0.1, 1.5 ns by 0.0005, 0.01, 0.1 pF, last interval in both
    u = (1.2 - 0.1) / (1.5 - 0.1)
    v = (0.08 - 0.01) / (0.1 - 0.01)
    rise = (1 - u) * (1 - v) * 12.0 + u * (1 - v) * 17.0 + (1 - u) * v * 83.0 + u * v * 91.0
    fall = (1 - u) * (1 - v) * 2.3 + u * (1 - v) * 4.1 + (1 - u) * v * 5.6 + u * v * 7.7
    assert rise + fall == pytest.approx(79.448413, abs=1e-6)
    assert row.own_fj == pytest.approx(rise + fall, rel=1e-12)

    # kit's tables at 1.2 ns, 0.08 pF
    assert row.kit_fj == pytest.approx(199.6 - 123.6, rel=1e-12)
    assert row.error_pct == pytest.approx((79.448413 - 76.0) / 76.0 * 100.0, abs=1e-5)
    assert row.error_pct == pytest.approx(4.537385, abs=1e-5)


def test_input_point_off_the_grid_in_the_last_interval_by_hand():
    rows, _ = compare()
    row = found(rows, "A", "B", 1.2)
    u = (1.2 - 0.1) / (1.5 - 0.1)
    own = (2.2 + u * (3.1 - 2.2)) + (4.3 + u * (5.5 - 4.3))
    assert own == pytest.approx(8.15, abs=1e-9)
    assert row.own_fj == pytest.approx(own, rel=1e-12)
    assert row.kit_fj == pytest.approx(3.0 + 5.2, rel=1e-12)
    assert row.load_pf is None
    assert row.error_pct == pytest.approx((8.15 - 8.2) / 8.2 * 100.0, rel=1e-9)


def test_rise_plus_fall_cancels_the_split_of_the_load_energy():
    rows, _ = compare()
    row = found(rows, "Y", "", 1.2, 0.08)

    # the kit's tables hold the internal energy plus and minus half of C VDD^2
    half = HALF * 0.08 * 1000.0
    assert half == pytest.approx(129.6)
    kit_rise, kit_fall = 199.6, -123.6
    assert kit_rise - half == pytest.approx(70.0)
    assert kit_fall + half == pytest.approx(6.0)
    assert row.kit_fj == pytest.approx((kit_rise - half) + (kit_fall + half), rel=1e-12)

    # compared table by table, the convention would dominate the error
    u, v = (1.2 - 0.1) / 1.4, 0.07 / 0.09
    own_rise = (1 - u) * (1 - v) * 12.0 + u * (1 - v) * 17.0 + (1 - u) * v * 83.0 + u * v * 91.0
    own_fall = row.own_fj - own_rise
    rise_error = energykit.error_pct(own_rise, kit_rise, 1.0)
    fall_error = energykit.error_pct(own_fall, kit_fall, 1.0)
    assert rise_error == pytest.approx(-63.4, abs=0.1)
    assert fall_error == pytest.approx(105.2, abs=0.1)
    assert abs(row.error_pct) < 5.0


def test_kit_points_outside_our_index_are_left_out_and_counted():
    rows, accounts = compare()
    slews = {round(row.slew_ns, 9) for row in rows if row.cell == "cell_a"}
    assert slews == {0.01, 0.05, 1.2}
    assert len([row for row in rows if row.pin == "Y"]) == 9

    # 2.0 ns lies beyond our 1.5 ns: three loads of Y and one point of each of the two A groups
    assert accounts["cell_a"].outside == 5
    assert accounts["cell_b"].outside == 0


def test_no_point_inside_our_index_fails(tmp_path):
    own = variant(tmp_path, OWN, '"0.01, 0.5"', '"0.6, 0.9"', count=10)
    with pytest.raises(EnergyKitError, match=r"own.lib: cell_b has no point to compare"):
        compare(own, cells=("cell_b",))


# ----------------------------------------------------------------------
# Groups and their `when`
# ----------------------------------------------------------------------

def test_each_own_side_state_meets_the_kit_group_without_when():
    rows, accounts = compare()
    assert {row.when for row in rows if row.pin == "A"} == {"B", "!B"}
    assert found(rows, "A", "!B", 1.2).kit_fj == found(rows, "A", "B", 1.2).kit_fj
    assert accounts["cell_a"].shared == ["A: A when B, A when !B"]


def test_when_on_both_sides_must_agree():
    rows, accounts = compare()
    account = accounts["cell_b"]
    assert {row.when for row in rows if row.related_pin == "TE"} == {"A"}
    assert found(rows, "Z", "A", 0.01, 0.001).kit_fj == pytest.approx(4.0)
    assert account.unmatched_kit == ["Z from TE when !A"]
    assert account.unmatched_own == ["Z from C"]
    assert account.two_output == 1


def test_own_group_without_when_meets_each_kit_side_state():
    rows, _ = compare()
    on, off = found(rows, "Z", "C", 0.01, 0.001), found(rows, "Z", "!C", 0.01, 0.001)
    assert on.own_fj == off.own_fj == pytest.approx(2.6)
    assert (on.kit_fj, off.kit_fj) == (pytest.approx(2.4), pytest.approx(2.1))


def test_kit_sum_below_the_floor_is_taken_over_the_floor():
    rows, _ = compare()
    row = found(rows, "Z", "", 0.01, 0.001)
    assert row.kit_fj == pytest.approx(0.4)
    assert row.error_pct == pytest.approx((1.0 - 0.4) / 1.0 * 100.0)


@pytest.mark.parametrize("own, kit_value, expected", [
    (1.9, 0.9, 100.0),                  # just below the floor
    (1.9, 1.1, 0.8 / 1.1 * 100.0),      # just above it
    (0.1, -0.9, 100.0),
    (0.1, -1.1, 1.2 / 1.1 * 100.0),
    (0.5, 1.5, -1.0 / 1.5 * 100.0),
])
def test_error_over_the_larger_of_kit_and_floor(own, kit_value, expected):
    assert energykit.error_pct(own * FLOOR, kit_value * FLOOR, FLOOR) == pytest.approx(expected)


def test_floor_is_read_from_the_limits(tmp_path):
    assert energykit.load_floor() == pytest.approx(1e-15)
    path = tmp_path / "limits.toml"
    path.write_text("[power]\nkit_floor_fj = 0.0\n")
    with pytest.raises(EnergyKitError, match="not positive"):
        energykit.load_floor(path)
    path.write_text("[playback]\nenergy_fj = 1.0\n")
    with pytest.raises(EnergyKitError, match=r"no \[power\] table"):
        energykit.load_floor(path)


# ----------------------------------------------------------------------
# Medians
# ----------------------------------------------------------------------

def rows_of(errors):
    return [Row(cell, "Y", "A", "", 0.01 * k, 0.001, 1.0, 1.0, error)
            for k, (cell, error) in enumerate(errors)]


@pytest.mark.parametrize("order", [1, -1])
def test_medians_and_worst_in_both_orders(order):
    rows = rows_of([("x", 10.0), ("x", -30.0), ("x", 20.0), ("y", 5.0), ("y", -2.0)])[::order]
    per_cell, library = energykit.figures(rows)
    assert (per_cell["x"].median_abs_pct, per_cell["x"].median_signed_pct) == (20.0, 10.0)
    assert (per_cell["y"].median_abs_pct, per_cell["y"].median_signed_pct) == (3.5, 1.5)
    assert per_cell["x"].worst.error_pct == -30.0
    assert per_cell["y"].worst.error_pct == 5.0
    assert (library.entries, library.median_abs_pct, library.median_signed_pct) == (5, 10.0, 5.0)
    assert library.worst.cell == "x" and library.worst.error_pct == -30.0


def test_median_of_no_entry_fails():
    with pytest.raises(EnergyKitError, match="no entry"):
        energykit.figure([])


# ----------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------

def test_cell_without_power_groups_fails():
    with pytest.raises(EnergyKitError, match=r"own.lib: cell_c has no internal_power group"):
        compare(cells=("cell_c",))
    with pytest.raises(EnergyKitError, match=r"own.lib: cell_c has no internal_power group"):
        compare(KIT, OWN, cells=("cell_c",))


def test_missing_table_of_a_group_fails(tmp_path):
    own = variant(tmp_path, OWN, "fall_power (energy_3_3)", "fall_other (energy_3_3)")
    with pytest.raises(EnergyKitError, match=r"own.lib: cell_a pin Y internal_power from A: "
                                             r"0 fall_power tables"):
        compare(own)


@pytest.mark.parametrize("old, new, message", [
    ('"0.0045, 0.0120, 0.0830"', '"0.0045, 0.0120, 0.08x0"', "values does not parse"),
    ('"0.0045, 0.0120, 0.0830"', '"0.0045, 0.0120, nan"', "values holds a value that is not a finite"),
    ('"0.0045, 0.0120, 0.0830"', '"0.0045, 0.0120"', "values are 3 rows of"),
])
def test_garbled_table_fails(tmp_path, old, new, message):
    own = variant(tmp_path, OWN, old, new)
    with pytest.raises(EnergyKitError, match=rf"own.lib: cell_a pin Y internal_power from A "
                                             rf"rise_power: {message}"):
        compare(own)


def test_index_out_of_order_fails(tmp_path):
    own = variant(tmp_path, OWN, '"0.0005, 0.01, 0.1"', '"0.0005, 0.1, 0.01"', count=2)
    with pytest.raises(EnergyKitError, match="index_2 is not increasing"):
        compare(own)


def test_kit_tables_on_different_indices_fail(tmp_path):
    # the fall table of Y moves its second slew, the rise table keeps it
    anchor = 'fall_power ("power_outputs_1") {\n          index_1 ("0.0100000000, 0.05'
    kit_lib = variant(tmp_path, KIT, anchor, anchor.replace("0.05", "0.06"))
    with pytest.raises(EnergyKitError, match="different indices"):
        compare(kit_lib=kit_lib)


def test_missing_file_or_cell_fails(tmp_path):
    with pytest.raises(EnergyKitError, match=r"Liberty missing: .*absent.lib"):
        compare(tmp_path / "absent.lib")
    with pytest.raises(EnergyKitError, match=r"kit's Liberty missing: .*absent.lib"):
        compare(kit_lib=tmp_path / "absent.lib")
    with pytest.raises(EnergyKitError, match=r"own.lib: no cell cell_z"):
        compare(cells=("cell_z",))
    kit_lib = variant(tmp_path, KIT, 'cell ("cell_b")', 'cell ("cell_q")')
    with pytest.raises(EnergyKitError, match=r"kit.lib: no cell cell_b"):
        compare(kit_lib=kit_lib)


# ----------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------

def test_reports_and_histogram(tmp_path):
    label = "own.lib at test"
    library = energykit.run(OWN, tmp_path, label, cells=["cell_a", "cell_b"], kit_lib=KIT)
    assert library.entries == 31

    png = (tmp_path / "energy_kit.png").read_bytes()
    assert png[:8] == b"\x89PNG\r\n\x1a\n"
    data = json.loads((tmp_path / "energy_kit.json").read_text())
    assert data["label"] == label and data["floor_fj"] == 1.0
    assert data["cells"]["cell_a"]["outside"] == 5
    assert sum(data["histogram"]["counts"]) == 31
    text = (tmp_path / "energy_kit.txt").read_text()
    assert text.splitlines()[0] == f"Internal energy against the kit's tables, {label}"

    rows, _ = compare()
    figure = energykit.histogram_figure(rows, label)
    assert figure.axes[0].get_title() == f"Internal energy against the kit, {label}"


def test_run_needs_a_label(tmp_path):
    with pytest.raises(EnergyKitError, match="label"):
        energykit.run(OWN, tmp_path, " ", cells=["cell_a"], kit_lib=KIT)


# ----------------------------------------------------------------------
# The kit's own tables
# ----------------------------------------------------------------------

def test_kit_rise_plus_fall_of_inv_1():
    # sky130_fd_sc_hd__inv_1, Y from A, first and last slew at the least load, pJ
    assert (0.0077341 + -0.0020153) * 1000 == pytest.approx(5.7188, abs=1e-9)
    assert (0.0117396 + 0.0018716) * 1000 == pytest.approx(13.6112, abs=1e-9)

    path = kit.liberty_file("tt")
    groups, _ = energykit.read_groups(path, "sky130_fd_sc_hd__inv_1", read_header(path))
    points = {(round(slew * 1e9, 6), round(load * 1e12, 6)): value / 1e-15
              for slew, load, value in energykit.kit_points(groups[0], path)}
    assert points[(0.01, 0.0005)] == pytest.approx(5.7188, abs=1e-9)
    assert points[(1.5, 0.0005)] == pytest.approx(13.6112, abs=1e-9)


def test_command_on_the_kit_against_itself(tmp_path, capsys):
    path = kit.liberty_file("tt")
    status = cli.main(["check", "energy-kit", "--liberty", str(path), "--cells",
                       "sky130_fd_sc_hd__inv_1", "--label", "kit against itself",
                       "--out", str(tmp_path)])
    assert status == 0
    data = json.loads((tmp_path / "energy_kit.json").read_text())
    assert data["library"]["entries"] == 49
    assert data["library"]["median_abs_pct"] == 0.0

    status = cli.main(["check", "energy-kit", "--liberty", str(tmp_path / "absent.lib"),
                       "--label", "none", "--out", str(tmp_path)])
    assert status == 1
    assert "FAIL energy-kit: Liberty missing" in capsys.readouterr().err
