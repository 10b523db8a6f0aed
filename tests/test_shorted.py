# ----------------------------------------------------------------------
# test_shorted.py  Shorted corrected netlist against the C-only one
# ----------------------------------------------------------------------

import json
from pathlib import Path

import pytest

from sorrel import kit, shorted

ROOT      = Path(__file__).resolve().parent.parent
CASES     = ROOT / "tests" / "cases" / "shorted"
EXTRACTED = ROOT / "tests" / "cases" / "extracted"
RUNS      = ROOT / "build" / "runs" / "test_shorted"


# ----------------------------------------------------------------------
# Bound
# ----------------------------------------------------------------------

@pytest.mark.parametrize("c_only_ps, shorted_ps, passes", [
    (200.0, 201.98, True),    # +0.99%
    (200.0, 202.02, False),   # +1.01%
    (200.0, 198.02, True),    # -0.99%
    (200.0, 197.98, False),   # -1.01%
])
def test_bound_either_side(c_only_ps, shorted_ps, passes):
    rows = shorted.compare((c_only_ps * 1e-12, 50e-12), (shorted_ps * 1e-12, 50e-12), 1.0)
    assert [row["figure"] for row in rows] == ["delay", "slew"]
    assert rows[0]["pass"] is passes
    assert rows[0]["error_pct"] == pytest.approx((shorted_ps - c_only_ps) / 2.0, abs=1e-9)
    assert rows[1]["pass"] and rows[1]["error_pct"] == 0.0


def test_slew_judged_on_its_own():
    rows = shorted.compare((100e-12, 40e-12), (100e-12, 40.5e-12), 1.0)
    assert rows[0]["pass"] and not rows[1]["pass"]
    assert rows[1]["error_pct"] == pytest.approx(1.25)
    assert rows[1]["c_only_ps"] == pytest.approx(40.0)


def test_not_a_number_or_zero_reference_fails():
    with pytest.raises(shorted.ShortedError, match="not a number"):
        shorted.compare((float("nan"), 1e-12), (1e-12, 1e-12), 1.0)
    with pytest.raises(shorted.ShortedError, match="C-only netlist is 0 ps"):
        shorted.compare((0.0, 1e-12), (1e-12, 1e-12), 1.0)


@pytest.mark.parametrize("errors", [(0.2, -0.7, 0.4), (0.4, -0.7, 0.2), (-0.7, 0.2, 0.4)])
def test_worst_is_the_largest_either_way(errors):
    rows = [{"figure": "delay", "error_pct": error, "edge": edge}
            for error, edge in zip(errors, ("rise", "fall", "rise"))]
    rows.append({"figure": "slew", "error_pct": 3.0, "edge": "rise"})
    assert shorted.worst(rows, "delay")["error_pct"] == -0.7
    assert shorted.worst(rows, "slew")["error_pct"] == 3.0
    assert shorted.worst(list(reversed(rows)), "delay")["error_pct"] == -0.7


def test_project_bound_is_the_specification():
    assert shorted.load_limits() == 1.0


def test_missing_limits_fail(tmp_path, capsys):
    path = tmp_path / "limits.toml"
    path.write_text("[extract]\nconserved_pct = 0.1\n")
    with pytest.raises(shorted.ShortedError, match="has no shorted_pct"):
        shorted.load_limits(path)
    listed = tmp_path / "pending"
    listed.write_text("# unmet figures\n")
    assert not shorted.run(["inv_1"], pending_path=listed, out=tmp_path / "shorted.json",
                           limits_path=tmp_path / "absent.toml")
    assert "FAIL shorted:inv_1: could not run: limits:" in capsys.readouterr().out


# ----------------------------------------------------------------------
# Resistor rewrite
# ----------------------------------------------------------------------

def test_every_resistor_is_shorted_and_nothing_else_moves(tmp_path):
    target = tmp_path / "shorted.spice"
    assert shorted.short_resistors(CASES / "made_up.spice", target) == 4
    before = (CASES / "made_up.spice").read_text().splitlines()
    after = target.read_text().splitlines()
    assert after[0].startswith("* ") and len(after) == len(before) + 1

    # by hand: R0 to R3 at 1m, each on its own nodes
    assert [line for line in after if line[0] in "Rr"] == [
        "R0 A A.t0 1m", "r1 A A.t1 1m", "R2 Y Y.t0 1m", "R3 Y Y.t1 1m"]
    kept = [line for line in before if line[0] not in "Rr"]
    assert [line for line in after[1:] if line[0] not in "Rr"] == kept
    assert "C3 Y.t1 VNB -0.016f" in after
    assert sum(line.startswith("X") for line in after) == 2


def test_garbled_resistor_fails_naming_file_and_line(tmp_path):
    with pytest.raises(shorted.ShortedError, match=r"garbled\.spice:7: garbled resistor card 'R2 Y Y\.t0'"):
        shorted.short_resistors(CASES / "garbled.spice", tmp_path / "shorted.spice")
    assert not (tmp_path / "shorted.spice").exists()


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(shorted.ShortedError, match="netlist not found"):
        shorted.short_resistors(tmp_path / "absent.spice", tmp_path / "shorted.spice")
    with pytest.raises(shorted.ShortedError, match="netlist not found: .*c-only"):
        shorted.check_cell("inv_1", "tt", 1.0, 1, tmp_path / "runs", tmp_path)


def test_missing_netlist_fails_the_check_though_listed(tmp_path, capsys):
    listed = tmp_path / "pending"
    listed.write_text("shorted:inv_1/A->Y/rise:delay   made-up miss of a cell with no netlist\n")
    assert not shorted.run(["inv_1"], jobs=1, run_root=tmp_path / "runs", pending_path=listed,
                           netlists=tmp_path, out=tmp_path / "shorted.json")
    printed = capsys.readouterr().out
    assert "FAIL shorted:inv_1: could not run: ShortedError: netlist not found" in printed
    assert "remove the row" not in printed
    assert "inv_1" in json.loads((tmp_path / "shorted.json").read_text())["errors"]


# ----------------------------------------------------------------------
# Verdict against the list of unmet figures, ngspice runs stubbed
# ----------------------------------------------------------------------

def stub_check(late):
    """check_cell with one arc and made-up figures; the shorted rise delay
    is LATE percent slower."""
    def check_cell(cell, corner_name, percent, jobs, run_root, folder):
        entry = {"resistors": 1, "seconds": {"c_only": 0.0, "shorted": 0.0}, "rows": [], "missed": []}
        misses = {}
        for edge in ("rise", "fall"):
            delay = 100e-12 * (1.0 + late / 100.0) if edge == "rise" else 100e-12
            for row in shorted.compare((100e-12, 50e-12), (delay, 50e-12), percent):
                row.update(arc="A->Y", state="", edge=edge)
                entry["rows"].append(row)
                if not row["pass"]:
                    misses[shorted.item(cell, row)] = "made-up miss"
        entry["worst"] = {figure: shorted.worst(entry["rows"], figure) for figure in ("delay", "slew")}
        return entry, misses
    return check_cell


def verdict(tmp_path, monkeypatch, late, rows):
    monkeypatch.setattr(shorted, "check_cell", stub_check(late))
    listed = tmp_path / "pending"
    listed.write_text("# unmet figures\n" + rows)
    return shorted.run(["inv_1"], pending_path=listed, out=tmp_path / "shorted.json")


def test_miss_fails_unless_listed(tmp_path, monkeypatch):
    row = "shorted:inv_1/A->Y/rise:delay   made-up miss of the shorted netlist\n"
    assert verdict(tmp_path, monkeypatch, 0.5, "")
    assert not verdict(tmp_path, monkeypatch, 1.5, "")
    assert verdict(tmp_path, monkeypatch, 1.5, row)
    # a row under which nothing misses is stale
    assert not verdict(tmp_path, monkeypatch, 0.5, row)
    assert not verdict(tmp_path, monkeypatch, 1.5, "shorted:*   every made-up miss at once\n")
    outside = "shorted:mux4_2/A0->X/!A1&!A2&!A3&!S0&!S1/rise:delay   a miss of a cell not run here\n"
    assert verdict(tmp_path, monkeypatch, 0.5, outside)


# ----------------------------------------------------------------------
# ngspice runs of the committed netlists
# ----------------------------------------------------------------------

@pytest.mark.parametrize("cell, arcs", [("inv_1", 1), ("mux4_2", 64)])
def test_shorted_netlist_times_like_c_only(cell, arcs):
    entry, misses = shorted.check_cell(kit.full_name(cell), "tt", 1.0, 2, RUNS, EXTRACTED)
    assert misses == {} and entry["missed"] == []
    assert len(entry["rows"]) == arcs * 2 * 2
    assert all(row["pass"] for row in entry["rows"])
    assert all(row["c_only_ps"] > 0.0 for row in entry["rows"])
    assert abs(entry["worst"]["delay"]["error_pct"]) <= 1.0
    assert abs(entry["worst"]["slew"]["error_pct"]) <= 1.0
    decks = list((RUNS / f"shorted_{cell}").glob("*/*/deck.sp"))
    assert len(decks) == 2 * arcs
    assert not any(" klu " in deck.read_text() for deck in decks)


def test_shorted_decks_run_without_klu(tmp_path):
    """The check's decks drop KLU, and a deck without the option line
    fails."""
    from sorrel.characterise import decks
    text = "* title\n.option klu noinit reltol=1e-4\n.end\n"
    assert decks.sparse(text) == "* title\n.option noinit reltol=1e-4\n.end\n"
    with pytest.raises(decks.DeckError, match="no .option line with klu"):
        decks.sparse("* title\n.option noinit reltol=1e-4\n.end\n")
