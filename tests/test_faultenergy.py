# ----------------------------------------------------------------------
# test_faultenergy.py  Energy shift of the zeroth-moment fault
# ----------------------------------------------------------------------

import json
import sys
from pathlib import Path

import pytest

from sorrel import cli, faultenergy
from sorrel.faultenergy import FaultEnergyError

ROOT      = Path(__file__).resolve().parent.parent
COMMITTED = ROOT / "reports" / "fault_energy.txt"
BEFORE    = "        block = lu.solve(B.toarray() if last is None else C_mna @ last)"
AFTER     = "        block = lu.solve(C_mna @ lu.solve(B.toarray()) if last is None else C_mna @ last)"


@pytest.fixture
def extracted(tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    return folder


# ----------------------------------------------------------------------
# Patched copy
# ----------------------------------------------------------------------

def test_patch_changes_the_arnoldi_start_only(tmp_path, extracted):
    folder = faultenergy.make_copy(tmp_path / "copy", extracted=extracted)
    assert faultenergy.changes(ROOT, folder) == {}
    faultenergy.apply_patch(folder)
    assert faultenergy.changes(ROOT, folder) == {"sorrel/reduce/arnoldi.py": ([BEFORE], [AFTER])}
    assert faultenergy.changes(ROOT, folder, "templates") == {}
    assert (folder / "spec" / "limits.toml").read_text() == (ROOT / "spec" / "limits.toml").read_text()
    assert (folder / "build" / "extracted").resolve() == extracted.resolve()


def test_a_patch_that_does_not_apply_fails_naming_it(tmp_path, extracted):
    folder = faultenergy.make_copy(tmp_path / "copy", extracted=extracted)
    stale = tmp_path / "stale.patch"
    stale.write_text("--- a/sorrel/reduce/arnoldi.py\n+++ b/sorrel/reduce/arnoldi.py\n"
                     "@@ -136,3 +136,3 @@\n"
                     "     last = None\n"
                     "-    k = 7\n"
                     "+    k = 8\n"
                     "     while True:\n")
    with pytest.raises(FaultEnergyError, match="stale.patch does not apply"):
        faultenergy.apply_patch(folder, stale)
    with pytest.raises(FaultEnergyError, match="patch missing: .*absent.patch"):
        faultenergy.apply_patch(folder, tmp_path / "absent.patch")


def test_a_patch_applied_twice_fails(tmp_path, extracted):
    folder = faultenergy.make_copy(tmp_path / "copy", extracted=extracted)
    faultenergy.apply_patch(folder)
    with pytest.raises(FaultEnergyError, match="zeroth_moment.patch does not apply"):
        faultenergy.apply_patch(folder)


def test_copy_without_extracted_netlists_fails(tmp_path):
    with pytest.raises(FaultEnergyError, match="extracted netlists missing: .*nowhere"):
        faultenergy.make_copy(tmp_path / "copy", extracted=tmp_path / "nowhere")


def test_changes_name_a_file_in_one_tree_only(tmp_path):
    for side in ("ours", "theirs"):
        (tmp_path / side / "sorrel").mkdir(parents=True)
        (tmp_path / side / "sorrel" / "same.py").write_text("x = 1\n")
    (tmp_path / "theirs" / "sorrel" / "extra.py").write_text("y = 2\n")
    assert faultenergy.changes(tmp_path / "ours", tmp_path / "theirs") == {
        "sorrel/extra.py": ([], ["y = 2"])}


# ----------------------------------------------------------------------
# Steps in the copy
# ----------------------------------------------------------------------

# Stand-in for the copy's command line: claims writes the report held in
# claims.json beside it, or none, and playback writes the netlist or not.
STAND_IN = """
import json, shutil, sys
from pathlib import Path
here = Path(__file__).resolve().parent.parent
plan = json.loads((here / "plan.json").read_text())
if sys.argv[1] == "check":
    if plan["claims"] is not None:
        Path("build/reports").mkdir(parents=True)
        Path("build/reports/claims.json").write_text(json.dumps(plan["claims"]))
    sys.exit(1)
if plan["playback"]:
    Path("build/reduced").mkdir(parents=True, exist_ok=True)
    Path("build/reduced/sky130_fd_sc_hd__buf_8.spice").write_text("* netlist\\n")
    sys.exit(0)
sys.exit(1)
"""


def stand_in(tmp_path, claims, playback):
    folder = tmp_path / "copy"
    (folder / "sorrel").mkdir(parents=True)
    (folder / "sorrel" / "__init__.py").write_text("")
    (folder / "sorrel" / "cli.py").write_text(STAND_IN)
    (folder / "plan.json").write_text(json.dumps({"claims": claims, "playback": playback}))
    return folder


def test_rebuild_passes_a_claims_run_that_misses(tmp_path):
    report = {"errors": {}, "networks": []}
    folder = stand_in(tmp_path, report, True)
    found, seconds = faultenergy.rebuild(folder, "buf_8", 2)
    assert found == report
    assert set(seconds) == {"import", "claims", "playback"}


@pytest.mark.parametrize("claims, playback, message", [
    (None, True, "claims: no report written"),
    ({"errors": {"buf_8/X+1:reduce": "G is singular"}}, True, "claims: .*buf_8/X\\+1:reduce: G is singular"),
    ({"errors": {}, "networks": []}, False, "playback: buf_8 not written"),
])
def test_rebuild_fails_naming_the_step(tmp_path, claims, playback, message):
    folder = stand_in(tmp_path, claims, playback)
    with pytest.raises(FaultEnergyError, match=message):
        faultenergy.rebuild(folder, "buf_8", 2)


def test_rebuild_of_a_copy_without_sources_fails(tmp_path):
    folder = tmp_path / "copy"
    folder.mkdir()
    with pytest.raises(FaultEnergyError, match="import: cannot run .*-absent"):
        faultenergy.rebuild(folder, "buf_8", 2, python=sys.executable + "-absent")


def test_rebuild_refuses_sources_from_outside_the_copy(tmp_path):
    folder = tmp_path / "copy"
    folder.mkdir()
    with pytest.raises(FaultEnergyError, match="import: (the copy in .* runs sorrel from /|"
                                               "sorrel does not import)"):
        faultenergy.rebuild(folder, "buf_8", 2)


# ----------------------------------------------------------------------
# Claims rows
# ----------------------------------------------------------------------

LIMITS = {"block_moments": 1e-6, "dc_first_moment": 1e-9, "level_one_admittance": 1e-4}


def record(network, moment, dc, first, admittance):
    return {"cell": "buf_8", "network": network, "n_internal": 40, "q1": 21, "reason": None,
            "level_one_moments": [moment, 0.5], "final_moments": [dc, first, 0.7],
            "rows": {"level-one-admittance": {"figure": admittance}}}


def claims_report():
    return {"limits": dict(LIMITS), "networks": [
        record("X+1", 0.9e-6, 0.9e-9, 0.9e-9, 0.9e-4),
        record("VPWR", 1.1e-6, 1.1e-9, 0.9e-9, 1.1e-4),
        record("VGND", 0.9e-6, 0.9e-9, 1.1e-9, 0.9e-4),
        dict(record("A", 1.0, 1.0, 1.0, 1.0), cell="fa_1")]}


def test_claims_rows_just_past_each_limit():
    rows, bounds = faultenergy.claims_rows(claims_report(), "buf_8", "claims.json")
    assert bounds == {"block_moment_0": 1e-6, "dc_admittance": 1e-9, "first_moment": 1e-9,
                      "level_one_admittance": 1e-4}
    assert [row["network"] for row in rows] == ["X+1", "VPWR", "VGND"]
    assert [row["misses"] for row in rows] == [
        [], ["block_moment_0", "dc_admittance", "level_one_admittance"], ["first_moment"]]
    assert rows[1]["block_moment_0"] == 1.1e-6 and rows[2]["first_moment"] == 1.1e-9


@pytest.mark.parametrize("change, message", [
    (lambda report: report["networks"].pop(0), "no record of buf_8/X\\+1"),
    (lambda report: report["limits"].pop("dc_first_moment"), "no limit dc_first_moment"),
    (lambda report: report["networks"][1].update(final_moments=[1e-9]), "buf_8/VPWR has no figure"),
    (lambda report: report["networks"][2].update(final_moments=["x", 0, 0]),
     "buf_8/VGND dc_admittance is not a number"),
    (lambda report: report["networks"][0].update(reason="reduction failed: G is singular"),
     "buf_8/X\\+1: reduction failed"),
])
def test_claims_rows_of_a_bad_report_fail(change, message):
    report = claims_report()
    change(report)
    with pytest.raises(FaultEnergyError, match=f"claims.json: {message}"):
        faultenergy.claims_rows(report, "buf_8", "claims.json")


# ----------------------------------------------------------------------
# Shift arithmetic
# ----------------------------------------------------------------------

@pytest.mark.parametrize("full, other, joules, percent", [
    (50e-15, 51.5e-15, 1.5, 3.0),
    (50e-15, 48e-15, -2.0, -4.0),
    (-20e-15, -19e-15, 1.0, 5.0),
    (-20e-15, -21e-15, -1.0, -5.0),
])
def test_shift_by_hand(full, other, joules, percent):
    assert faultenergy.shift(full, other) == (pytest.approx(joules), pytest.approx(percent))


@pytest.mark.parametrize("full, other, message", [
    (0.0, 1e-15, "full netlist is 0 J"),
    (float("nan"), 1e-15, "full netlist is not a number"),
    (1e-15, None, "other netlist is not a number"),
    (1e-15, True, "other netlist is not a number"),
])
def test_shift_of_a_bad_energy_fails(full, other, message):
    with pytest.raises(FaultEnergyError, match=message):
        faultenergy.shift(full, other)


def energies(faulted_rise, faulted_fall):
    return {"full":    {"rise": 50e-15, "fall": 20e-15},
            "reduced": {"rise": 50.2e-15, "fall": 19.9e-15},
            "faulted": {"rise": faulted_rise, "fall": faulted_fall}}


def test_edge_rows_against_the_bound_either_side():
    rows = faultenergy.edge_rows(energies(51.49e-15, 18.99e-15), 3.0, 1e-15)
    assert rows["rise"]["bound_fj"] == pytest.approx(1.5)
    assert rows["fall"]["bound_fj"] == pytest.approx(1.0)
    assert rows["rise"]["faulted_shift_fj"] == pytest.approx(1.49)
    assert rows["fall"]["faulted_shift_pct"] == pytest.approx(-5.05)
    assert rows["rise"]["reduced_shift_pct"] == pytest.approx(0.4)
    assert (rows["rise"]["faulted_within"], rows["fall"]["faulted_within"]) == (True, False)
    rows = faultenergy.edge_rows(energies(48.49e-15, 19.01e-15), 3.0, 1e-15)
    assert (rows["rise"]["faulted_within"], rows["fall"]["faulted_within"]) == (False, True)


def test_edge_rows_without_an_edge_fail():
    measured = energies(50e-15, 20e-15)
    del measured["faulted"]["fall"]
    with pytest.raises(FaultEnergyError, match="no fall energy of the faulted netlist"):
        faultenergy.edge_rows(measured, 3.0, 1e-15)


# ----------------------------------------------------------------------
# Report text
# ----------------------------------------------------------------------

def made_up():
    rows, bounds = faultenergy.claims_rows(claims_report(), "buf_8", "claims.json")
    return {"cell": "buf_8", "arc": "A->X", "corner": "tt",
            "command": "sorrel fault-energy --corner tt --jobs 2", "commit": "abc1234 (clean tree)",
            "slew_ps": 86.6, "load_ff": 100.0, "energy_pct": 3.0, "energy_fj": 1.0,
            "edges": faultenergy.edge_rows(energies(51.49e-15, 18.99e-15), 3.0, 1e-15),
            "claims": rows, "claims_bounds": bounds,
            "seconds": {"copy": 0.1, "claims": 3.0, "playback": 0.9, "full": 1.7, "reduced": 3.4,
                        "faulted": 2.9, "total": 12.3}}


def test_report_text_round_trip():
    result = made_up()
    text = faultenergy.report_text(result)
    parsed = faultenergy.parse_text(text, "report")
    assert parsed["total"] == 12.0
    for key in ("cell", "arc", "corner", "command", "commit", "slew_ps", "load_ff", "energy_pct",
                "energy_fj", "claims_bounds"):
        assert parsed[key] == result[key]
    for edge, row in result["edges"].items():
        assert parsed["edges"][edge] == {key: value if isinstance(value, bool)
                                         else pytest.approx(value, abs=5e-5)
                                         for key, value in row.items()}
    assert len(parsed["claims"]) == len(result["claims"])
    for found, row in zip(parsed["claims"], result["claims"]):
        assert found == {key: pytest.approx(value, rel=5e-3) if isinstance(value, float) else value
                         for key, value in row.items()}


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Point: input slew", "Point: slew"), "0 lines of the point"),
    (lambda text: text.replace("  fall ", "  rise "), "energy row of rise given twice"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("  fall")),
     "no energy row of fall"),
    (lambda text: text.replace("miss j = 0, DC, L1 adm", "miss j = 0, DC, L2"),
     "VPWR misses unknown figures \\['L2'\\]"),
    (lambda text: text.replace("  VGND ", "  VGND x "), "claims row does not parse:  *VGND x"),
    (lambda text: text.replace("network ", "networks "), "no claims table"),
])
def test_garbled_report_text_fails(change, message):
    text = faultenergy.report_text(made_up())
    with pytest.raises(FaultEnergyError, match=f"report: {message}"):
        faultenergy.parse_text(change(text), "report")


def test_committed_report_holds_its_own_arithmetic():
    parsed = faultenergy.parse_text(COMMITTED.read_text(), COMMITTED)
    assert (parsed["cell"], parsed["arc"], parsed["slew_ps"], parsed["load_ff"]) == \
        ("buf_8", "A->X", 86.6, 100.0)
    assert "X+1" in [row["network"] for row in parsed["claims"]]
    for row in parsed["edges"].values():
        for which in ("reduced", "faulted"):
            assert row[f"{which}_shift_fj"] == pytest.approx(row[f"{which}_fj"] - row["full_fj"],
                                                             abs=2e-4)
        bound = max(parsed["energy_pct"] / 100.0 * abs(row["full_fj"]), parsed["energy_fj"])
        assert row["bound_fj"] == pytest.approx(bound, abs=1e-4)
        assert row["faulted_within"] == (abs(row["faulted_shift_fj"]) <= row["bound_fj"])


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_command_that_cannot_run_fails(monkeypatch, capsys):
    def refuse(corner_name, jobs, report, data):
        assert (corner_name, jobs, str(data)) == ("tt", 2, "build/reports/fault_energy.json")
        raise FaultEnergyError("patch tests/faults/zeroth_moment.patch does not apply")
    monkeypatch.setattr(faultenergy, "run", refuse)
    assert cli.main(["fault-energy"]) == 1
    assert "FAIL fault-energy: patch tests/faults/zeroth_moment.patch" in capsys.readouterr().err
