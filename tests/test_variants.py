# ----------------------------------------------------------------------
# test_variants.py  Plain netlists and the table of netlist variants
# ----------------------------------------------------------------------

import json
import statistics
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from sorrel import median, variants

CASES   = Path(__file__).resolve().parent / "cases" / "variants"
KIT     = CASES / "kit.spice"
GARBLED = CASES / "garbled.spice"
INV     = "sky130_fd_sc_hd__inv_1"
NAND    = "sky130_fd_sc_hd__nand2_1"
LABEL   = {"commit": "abc1234", "dirty": False, "text": "abc1234 (clean tree)"}


# ----------------------------------------------------------------------
# Plain netlist
# ----------------------------------------------------------------------

def test_plain_netlist_by_hand(tmp_path):
    path = variants.write_plain("nand2_1", tmp_path, KIT)
    assert path == tmp_path / f"{NAND}.spice"
    lines = path.read_text().splitlines()
    assert lines[0] == f"* Plain netlist of {NAND}, no parasitics"
    assert str(KIT) in lines[1]
    body = lines[lines.index(f".subckt {NAND} A B VGND VNB VPB VPWR Y"):]
    assert body == [
        f".subckt {NAND} A B VGND VNB VPB VPWR Y",
        "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
        "X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15",
        "X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
        "X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15",
        ".ends",
    ]


def test_plain_netlist_takes_only_its_cell(tmp_path):
    text = variants.write_plain("inv_1", tmp_path, KIT).read_text()
    assert NAND not in text
    assert "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" in text
    assert text.count("\nX") == 2


def test_missing_cell_names_file_and_cell(tmp_path):
    with pytest.raises(variants.VariantError) as error:
        variants.write_plain("buf_8", tmp_path, KIT)
    assert str(KIT) in str(error.value) and "sky130_fd_sc_hd__buf_8" in str(error.value)
    assert not (tmp_path / "sky130_fd_sc_hd__buf_8.spice").exists()


def test_missing_kit_file_names_file_and_cell(tmp_path):
    with pytest.raises(variants.VariantError) as error:
        variants.write_plain("inv_1", tmp_path, CASES / "nokit.spice")
    assert "nokit.spice" in str(error.value) and INV in str(error.value)


@pytest.mark.parametrize("cell, says", [
    ("inv_1", "l='abc' is not a number"),
    ("buf_1", "parameter 'ad=0.1'"),
    ("nand2_1", "never ends"),
])
def test_garbled_subckt_names_file_and_cell(tmp_path, cell, says):
    with pytest.raises(variants.VariantError) as error:
        variants.write_plain(cell, tmp_path, GARBLED)
    message = str(error.value)
    assert str(GARBLED) in message and f"sky130_fd_sc_hd__{cell}" in message and says in message
    assert not list(tmp_path.iterdir())


# ----------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------

def count(value, entries):
    return median.Count(entries, entries, 0, -entries, value)


def results():
    rc = variants.Result("rc", "corrected RC", counts={INV: count(13.8, 40), NAND: count(15.25, 80)},
                         library=14.9, entries=120)
    c_only = variants.Result("c-only", "C-only", counts={INV: count(9.7, 40)},
                             failed={NAND: "characterisation: ngspice time-out"},
                             library=9.7, entries=40)
    plain = variants.Result("plain", "plain", counts={INV: count(3.25, 40), NAND: count(4.5, 80)},
                            library=4.0, entries=120)
    return [rc, c_only, plain]


def row(text, name):
    return next(line for line in text.splitlines() if line.split()[:1] == [name])


def test_table_gives_each_cell_median_per_column():
    text = variants.table_text(results(), ["inv_1", "nand2_1"], LABEL, "tt")
    assert "abc1234 (clean tree)" in text.splitlines()[0]
    assert row(text, "inv_1").split() == ["inv_1", "13.80%", "40", "9.70%", "40", "3.25%", "40"]
    assert row(text, "nand2_1").split() == ["nand2_1", "15.25%", "80", "FAILED", "4.50%", "80"]


def test_failed_cell_is_a_failure_in_table_and_library():
    text = variants.table_text(results(), ["inv_1", "nand2_1"], LABEL, "tt")
    assert row(text, "library").split() == ["library", "14.90%", "120", "FAILED", "4.00%", "120"]
    assert "C-only, nand2_1: FAILED, characterisation: ngspice time-out" in text
    assert "C-only: library median of the 1 cells with entries 9.70% over 40 entries" in text


def test_json_names_the_run_and_the_failure():
    data = variants.table_json(results(), ["inv_1", "nand2_1"], LABEL, "tt")
    assert data["run"] == {"commit": "abc1234", "dirty": False}
    assert data["variants"]["c-only"]["cells"][NAND] == {"failed": "characterisation: ngspice time-out"}
    assert "failed" in data["variants"]["c-only"]["library"]
    assert data["variants"]["plain"]["library"] == {"median_pct": 4.0, "entries": 120}
    assert data["variants"]["rc"]["cells"][INV]["median_pct"] == 13.8


def test_result_with_a_failed_cell_is_not_ok():
    rc, c_only, plain = results()
    assert rc.ok and plain.ok and not c_only.ok


# ----------------------------------------------------------------------
# Same points
# ----------------------------------------------------------------------

def test_differing_grids_are_a_note():
    made = results()
    made[0].grids = {INV: {"A->Y": ((5.0, 50.0), (0.5, 20.0))}}
    made[1].grids = {INV: {"A->Y": ((5.0, 50.0), (0.5, 20.0))}}
    assert variants.grid_notes(made, [INV]) == []
    made[2].grids = {INV: {"A->Y": ((5.0, 50.0), (0.5, 30.0))}}
    assert variants.grid_notes(made, [INV]) == [
        "inv_1: slew or load grids differ between variants in 1 of 1 arcs, so an index is not "
        "the same point in each (largest load rc 20 fF, c-only 20 fF, plain 30 fF)"]


def test_grids_of_a_characterisation_report():
    report = {"cells": {INV: {"arcs": {"A->Y": {"slews_ps": [5.0, 50.0], "loads_ff": [0.5, 9.0]}}}}}
    assert variants.grids(report) == {INV: {"A->Y": ((5.0, 50.0), (0.5, 9.0))}}


def test_reference_keys_leave_constraints_out():
    keys = variants.read_keys(CASES / "reference.csv")
    assert keys[INV] == {("A-Y", "combinational", "cell_rise", "0 0"): [pytest.approx(10.0)],
                         ("A-Y", "combinational", "cell_fall", "0 0"): [pytest.approx(5.0)],
                         ("A-Y", "combinational", "rise_transition", "0 1"): [pytest.approx(20.0)]}
    assert list(keys["sky130_fd_sc_hd__dfxtp_1"]) == [("CLK-Q", "rising_edge", "cell_rise", "0 0")]


def test_same_keys_give_no_note():
    made = results()
    keys = variants.read_keys(CASES / "reference.csv")
    for result in made:
        result.keys = {INV: dict(keys[INV])}
    assert variants.same_points(made, [INV]) == []
    text = variants.table_text(made, ["inv_1"], LABEL, "tt", [])
    assert "same (arc, timing type, table, index) keys and table grids in every variant" in text


def test_differing_keys_are_a_note_with_medians_at_shared_keys():
    made = results()
    keys = variants.read_keys(CASES / "reference.csv")[INV]
    for result in made:
        result.keys = {INV: dict(keys)}
    made[2].keys[INV] = {**keys, ("A-Y", "combinational", "cell_rise", "1 1"): [90.0]}
    notes = variants.same_points(made, [INV])
    assert notes == ["inv_1: reference keys differ between variants "
                     "(rc 3, c-only 3, plain 4 entries, 3 at keys all share), "
                     "medians there: rc 10.00%, c-only 10.00%, plain 10.00%"]
    text = variants.table_text(made, ["inv_1"], LABEL, "tt", notes)
    assert notes[0] in text
    assert "same (arc, timing type, table, index) keys" not in text


# ----------------------------------------------------------------------
# Stage with stand-ins for characterisation and sign-off
# ----------------------------------------------------------------------

ERRORS = {"rc": [12.0, 14.0, 16.0], "c-only": [8.0, 9.0, 10.0], "plain": [2.0, 3.0, 4.0]}


def fake_characterise(broken, calls):
    def characterise(cells, corner_name, liberty, jobs, netlists, grids=None):
        variant = Path(liberty).parent.parent.name
        calls.append((variant, list(cells), grids))
        failed = {cell: "ngspice time-out" for cell in cells if (variant, cell) in broken}
        written = [cell for cell in cells if cell not in failed]
        groups = "".join(f"  cell ({cell}) {{\n  }}\n" for cell in written)
        Path(liberty).parent.mkdir(parents=True, exist_ok=True)
        Path(liberty).write_text(f"/* stand-in */\nlibrary (sorrel) {{\n{groups}}}\n")
        Path(liberty).with_suffix(".json").write_text(
            json.dumps({"written": written, "failed": failed}))
        return not failed
    return characterise


def fake_trial(config, name, corner_name, command):
    table = tomllib.loads(Path(config).read_text())
    errors = ERRORS[name.removeprefix("variants-")]
    lines = [",".join(median.COLUMNS)]
    for cell in table["library"]["cells"]:
        lines += [f"{cell},A-Y,combinational,cell_rise,0 {number},{100 + error},100"
                  for number, error in enumerate(errors)]
    folder = Path(config).parent
    csv_path = folder / "reference.csv"
    csv_path.write_text("\n".join(lines) + "\n")
    report = folder / "report.json"
    report.write_text(json.dumps({"name": name, "checks": {"reference": {"status": "fail"}},
                                  "figures": {f"kit_median_error_{corner_name}_extracted_pct":
                                              statistics.median(errors)}}))
    return csv_path, report


@pytest.fixture
def staged(tmp_path, monkeypatch):
    from sorrel import flow
    extracted = tmp_path / "extracted"
    for folder in (extracted, extracted / "c-only"):
        folder.mkdir(parents=True, exist_ok=True)
        for cell in (INV, NAND):
            (folder / f"{cell}.spice").write_text("* stand-in\n")
    monkeypatch.setattr(median, "run_trial", fake_trial)
    monkeypatch.setattr(variants, "run_label", lambda: LABEL)

    def run(broken=(), source=KIT, calls=None):
        calls = [] if calls is None else calls
        monkeypatch.setattr(flow, "characterise", fake_characterise(set(broken), calls))
        ok = variants.run(["inv_1", "nand2_1"], "tt", 1, out_dir=tmp_path / "variants",
                          reports=tmp_path / "reports", extracted=extracted, source=source)
        return ok, (tmp_path / "reports" / "variants.txt").read_text()
    return run


def test_stage_reports_every_variant(staged):
    ok, text = staged()
    assert ok
    assert row(text, "nand2_1").split() == ["nand2_1", "14.00%", "3", "9.00%", "3", "3.00%", "3"]
    assert row(text, "library").split() == ["library", "14.00%", "6", "9.00%", "6", "3.00%", "6"]


def test_stage_fails_on_a_failed_cell_and_reports_the_rest(staged):
    ok, text = staged(broken=[("c-only", NAND)])
    assert not ok
    assert row(text, "nand2_1").split() == ["nand2_1", "14.00%", "3", "FAILED", "3.00%", "3"]
    assert row(text, "inv_1").split() == ["inv_1", "14.00%", "3", "9.00%", "3", "3.00%", "3"]
    assert row(text, "library").split()[3] == "FAILED"
    assert "C-only, nand2_1: FAILED, characterisation: ngspice time-out" in text


def test_stage_fails_on_a_garbled_kit_file(staged):
    ok, text = staged(source=GARBLED)
    assert not ok
    assert row(text, "inv_1").split() == ["inv_1", "14.00%", "3", "9.00%", "3", "FAILED"]
    assert row(text, "library").split() == ["library", "14.00%", "6", "9.00%", "6", "FAILED"]
    assert f"plain, inv_1: FAILED, {GARBLED}:4: {INV}" in text
    assert "plain: FAILED, no cell was characterised" in text


def test_stage_takes_the_corrected_rc_grids_for_the_other_variants(staged, tmp_path):
    calls = []
    ok, _ = staged(calls=calls)
    assert ok
    grids = tmp_path / "variants" / "rc" / "tt" / "sorrel_tt.json"
    assert calls == [("rc", [INV, NAND], None), ("c-only", [INV, NAND], grids),
                     ("plain", [INV, NAND], grids)]


def test_cell_without_a_corrected_rc_grid_fails_in_every_variant(staged, tmp_path):
    calls = []
    ok, text = staged(broken=[("rc", NAND)], calls=calls)
    assert not ok
    assert [cells for _, cells, _ in calls] == [[INV, NAND], [INV], [INV]]
    assert row(text, "nand2_1").split() == ["nand2_1", "FAILED", "FAILED", "FAILED"]
    assert row(text, "inv_1").split() == ["inv_1", "14.00%", "3", "9.00%", "3", "3.00%", "3"]
    for title in ("C-only", "plain"):
        assert (f"{title}, nand2_1: FAILED, no grid, because the corrected RC characterisation "
                f"did not write the cell") in text
