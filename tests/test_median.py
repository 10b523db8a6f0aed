# ----------------------------------------------------------------------
# test_median.py  Kit median of the library and its leave-outs
# ----------------------------------------------------------------------

import json
import sys
import tomllib

import pytest

from sorrel import cli, median, pending

HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps\n"
BUF    = "sky130_fd_sc_hd__buf_8"
DFF    = "sky130_fd_sc_hd__dfxtp_1"
MUX    = "sky130_fd_sc_hd__mux4_2"


def rows(cell, within, beyond):
    """CSV rows of a cell: WITHIN entries 5% off the kit, BEYOND 15% off."""
    line = f"{cell},A-X,combinational,cell_rise,0 0,{{own}},100.0\n"
    return line.format(own=105.0) * within + line.format(own=115.0) * beyond


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def bound():
    return median.load_bound()


def test_bound_is_the_specification(bound):
    assert bound == 10.0


# ----------------------------------------------------------------------
# Leave-outs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("order", [(BUF, DFF, MUX), (MUX, DFF, BUF)])
def test_review_case_leaves_mux4_only(tmp_path, bound, order):
    made = {BUF: (160, 36), DFF: (40, 156), MUX: (500, 676)}
    text = HEADER + "".join(rows(cell, *made[cell]) for cell in order)
    errors = median.read_entries(write(tmp_path, "reference.tt.csv", text), list(order))
    counts = median.tally(errors, bound)
    assert [counts[cell].excess for cell in (BUF, DFF, MUX)] == [-124, 116, 176]
    outcome = median.leave_outs(errors, bound)
    assert outcome.median > bound
    assert outcome.left == [MUX] and outcome.holds
    assert outcome.final == pytest.approx(5.0)


def test_a_cell_that_misses_at_unseen_points_leaves_first(tmp_path, bound):
    made = {BUF: (160, 36), DFF: (40, 156), MUX: (500, 676)}
    text = HEADER + "".join(rows(cell, *made[cell]) for cell in made)
    errors = median.read_entries(write(tmp_path, "reference.tt.csv", text), list(made))
    report = write(tmp_path, "playback.json", json.dumps({"cells": {
        BUF: {"missed": []}, MUX: {"missed": []},
        DFF: {"missed": ["dfxtp_1/CLK->Q/rise/mid1:delay"]}}}))
    missed = median.unseen_misses(report, list(made))
    assert list(missed) == [DFF]
    # without dfxtp_1, buf_8 and mux4_2 miss together and mux4_2 leaves
    outcome = median.leave_outs(median.without(errors, missed), bound)
    assert outcome.left == [MUX] and outcome.holds
    rows_expected = median.expected_rows("sorrel", "tt", outcome, median.tally(errors, bound),
                                         bound, missed)
    assert list(rows_expected) == [f"sorrel:liberty:{DFF}/tt/present",
                                   f"sorrel:liberty:{MUX}/tt/present"]
    assert "misses at unseen points" in rows_expected[f"sorrel:liberty:{DFF}/tt/present"]


def test_unseen_report_missing_garbled_or_short_fails(tmp_path):
    with pytest.raises(median.MedianError, match="unseen-point report missing"):
        median.unseen_misses(tmp_path / "none.json", [BUF])
    garbled = write(tmp_path, "garbled.json", '{"cells": ')
    with pytest.raises(median.MedianError, match="not a report of unseen points"):
        median.unseen_misses(garbled, [BUF])
    short = write(tmp_path, "short.json", json.dumps({"cells": {BUF: {"missed": []}}}))
    with pytest.raises(median.MedianError, match=f"no unseen points of {MUX}"):
        median.unseen_misses(short, [BUF, MUX])
    listless = write(tmp_path, "listless.json", json.dumps({"cells": {BUF: {}}}))
    with pytest.raises(median.MedianError, match="has no list of misses"):
        median.unseen_misses(listless, [BUF])


def test_a_library_that_holds_loses_nothing(bound):
    outcome = median.leave_outs({"a": [20.0, 20.0, 5.0], "b": [5.0] * 5}, bound)
    assert outcome.left == [] and outcome.holds


def test_ties_leave_by_name(bound):
    errors = {"b": [20.0] * 3, "a": [20.0] * 3, "c": [5.0] * 5}
    assert median.leave_outs(errors, bound).left == ["a"]


def test_zero_excess_never_leaves(bound):
    outcome = median.leave_outs({"z": [20.0, 5.0], "y": [20.0, 20.0, 5.0, 5.0]}, bound)
    assert outcome.left == [] and not outcome.holds


@pytest.mark.parametrize("deciding, left", [(9.999, []), (10.001, ["b"])])
def test_just_past_the_bound(bound, deciding, left):
    errors = {"a": [5.0, 5.0], "b": [20.0] * 3, "c": [deciding, 4.0]}
    outcome = median.leave_outs(errors, bound)
    assert outcome.median == deciding
    assert outcome.left == left and outcome.holds


# ----------------------------------------------------------------------
# Entries
# ----------------------------------------------------------------------

@pytest.mark.parametrize("line, message", [
    (f"{BUF},A-X,combinational,cell_rise,0 0,105.0\n", "6 fields"),
    (f"{BUF},A-X,combinational,cell_rise,0 0,fast,100.0\n", "not a number"),
    (f"{BUF},A-X,combinational,cell_rise,0 0,105.0,0.0\n", "kit_ps 0.0"),
])
def test_garbled_row_fails(tmp_path, line, message):
    path = write(tmp_path, "reference.tt.csv", HEADER + rows(BUF, 1, 0) + line)
    with pytest.raises(median.MedianError, match=f"reference.tt.csv:3: .*{message}"):
        median.read_entries(path, [BUF])


def test_constraints_stay_out_of_the_median_and_an_unknown_table_fails(tmp_path):
    lines = (rows(BUF, 1, 0) + f"{BUF},D-CLK,setup_rising,rise_constraint,0 0,-12.7,-64.5\n"
             + f"{BUF},CLK-CLK,min_pulse_width,fall_constraint,0,186.1,208.2\n")
    path = write(tmp_path, "reference.tt.csv", HEADER + lines)
    assert len(median.read_entries(path, [BUF])[BUF]) == 1
    path = write(tmp_path, "reference.tt.csv",
                 HEADER + lines + f"{BUF},A-X,combinational,cell_delay,0 0,1.0,1.0\n")
    with pytest.raises(median.MedianError, match="cell_delay"):
        median.read_entries(path, [BUF])


def test_missing_csv_or_cell_fails(tmp_path):
    with pytest.raises(median.MedianError, match="reference entries missing"):
        median.read_entries(tmp_path / "reference.tt.csv", [BUF])
    path = write(tmp_path, "reference.tt.csv", HEADER + rows(BUF, 2, 1))
    with pytest.raises(median.MedianError, match=f"no entry of {MUX}"):
        median.read_entries(path, [BUF, MUX])


def test_configuration_error_of_the_run_fails(tmp_path):
    config = write(tmp_path, "trial-sorrel.toml", "")
    with pytest.raises(median.MedianError, match="exited 2"):
        median.run_trial(config, "trial-sorrel", "tt",
                         command=(sys.executable, "-c", "import sys; sys.exit(2)"))


# ----------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------

LIBERTY = """/*
 * made_up.lib: written by hand
 */
library (made_up) {
  cell ("a") {
    pin (Y) { function : "{not a brace"; }
  }
  /* cell ("b") { */
  cell ("b") {
    /* a } in a comment */
    area : 1.0;
  }
  cell ("c") { area : 2.0; }
}
"""


def test_cell_groups_ignore_strings_and_comments():
    assert list(median.cell_groups(LIBERTY, "made_up.lib")) == ["a", "b", "c"]
    text = median.without_cells(LIBERTY, ["b"], "Left out: b.", "made_up.lib")
    assert list(median.cell_groups(text, "made_up.lib")) == ["a", "c"]
    assert "area : 1.0" not in text and '"{not a brace"' in text
    assert text.startswith("/*\n * made_up.lib: written by hand\n * Left out: b.\n */\n")


def test_missing_group_or_unbalanced_braces_fail():
    with pytest.raises(median.MedianError, match="made_up.lib: no cell group of d"):
        median.without_cells(LIBERTY, ["d"], "note", "made_up.lib")
    with pytest.raises(median.MedianError, match="made_up.lib: unbalanced braces"):
        median.cell_groups(LIBERTY.rstrip()[:-1], "made_up.lib")
    with pytest.raises(median.MedianError, match="made_up.lib: unbalanced braces"):
        median.cell_groups(LIBERTY + "}\n", "made_up.lib")


# ----------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------

ROW = ("median 12.00% against the kit's tables at tt, 676 of 1176 entries beyond 10% "
       f"(excess 176, first to leave); {median.SLOW}")

PENDING = f"""sorrel:liberty:{MUX}/tt/present      {ROW}
sorrel:liberty:{BUF}/ss/present      another corner here
other:liberty:{DFF}/tt/present       another configuration here
sorrel:liberty:tt/present            a whole corner
cell:dfxtp_1                         not built yet
"""


@pytest.fixture
def expected(bound):
    outcome = median.Outcome(20.0, [(MUX, 5.0)], True)
    counts = {MUX: median.Count(1176, 500, 676, 176, 12.0)}
    return median.expected_rows("sorrel", "tt", outcome, counts, bound)


def test_pending_rows_compared_by_key_and_reason(tmp_path, expected):
    listed = pending.load(write(tmp_path, "pending", PENDING))
    assert expected == {f"sorrel:liberty:{MUX}/tt/present": ROW}
    assert median.compare_rows(expected, listed, "sorrel", "tt") == ({}, [], {})

    missing = {**expected, f"sorrel:liberty:{DFF}/tt/present": "r"}
    assert median.compare_rows(missing, listed, "sorrel", "tt") == (
        {f"sorrel:liberty:{DFF}/tt/present": "r"}, [], {})
    assert median.compare_rows({}, listed, "sorrel", "tt") == (
        {}, [f"sorrel:liberty:{MUX}/tt/present"], {})


def test_a_listed_row_with_another_figure_differs(tmp_path, expected):
    listed = pending.load(write(tmp_path, "pending", PENDING.replace("12.00%", "24.60%")))
    assert median.compare_rows(expected, listed, "sorrel", "tt") == (
        {}, [], {f"sorrel:liberty:{MUX}/tt/present": ROW})


def test_rows_are_printed_as_the_list_holds_them(tmp_path, expected):
    text = median.rows_text(expected)
    assert pending.load(write(tmp_path, "pending", text)) == expected
    assert median.rows_text({}) == ""


# ----------------------------------------------------------------------
# Trial configuration
# ----------------------------------------------------------------------

CONFIG = """kind = "models"
kit  = "sky130hd"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 25
lib     = ["build/lib/tt/*.lib"]

[library]
cells   = ["sky130_fd_sc_hd__inv_1"]
netlist = "build/extracted/{cell}.spice"

[models]
wider = {slew = {factor = 2, reason = "a \\"quoted\\" reason"}}

[[cell]]
name    = "sky130_fd_sc_hd__inv_1"
step_ns = 5

[[cell]]
name    = "sky130_fd_sc_hd__buf_8"
step_ns = 4

[[rebuilt]]
committed = "lib/sorrel_tt.lib"
built     = "build/lib/tt/sorrel_tt.lib"

[[fault]]
name    = "least_dominant"
command = "make faults"
says    = ":dominance"
"""


def test_trial_configuration(tmp_path):
    config = write(tmp_path, "sorrel.toml", CONFIG)
    path = median.write_trial_config(config, "tt", "build/trial/sorrel/tt/sorrel_tt.lib",
                                     [BUF, MUX], tmp_path / "trial")
    assert path == tmp_path / "trial" / "sorrel" / "tt" / "trial-sorrel.toml"
    trial = tomllib.loads(path.read_text())
    original = tomllib.loads(CONFIG)
    assert trial["name"] == "trial-sorrel"
    assert trial["library"] == {**original["library"], "cells": [BUF, MUX]}
    assert trial["corner"] == [{**original["corner"][0], "lib": ["build/trial/sorrel/tt/sorrel_tt.lib"]}]
    assert trial["cell"] == original["cell"][1:]
    assert "rebuilt" not in trial and "fault" not in trial
    assert trial["models"] == original["models"] and trial["kit"] == "sky130hd"
    with pytest.raises(median.MedianError, match="0 \\[\\[corner\\]\\] named 'ss'"):
        median.trial_config(config, "ss", "x.lib", [BUF])


def test_histogram_bins_hold_their_upper_edge():
    assert median.histogram([0.0, 5.0, 5.001, 10.0, 10.001, 50.0, 50.001, 400.0]) == [
        2, 2, 1, 0, 0, 0, 0, 0, 0, 1, 2]


# ----------------------------------------------------------------------
# Whole stage, signoff stood in for
# ----------------------------------------------------------------------

# Writes what signoff's reference check leaves: three cells 5% and 15% off
STAND_IN = """import json, pathlib, sys
folder = pathlib.Path("build/signoff/trial-sorrel")
(folder / "models").mkdir(parents=True, exist_ok=True)
(folder / "models" / "reference.tt.csv").write_text(sys.argv[1])
(folder / "report.json").write_text(json.dumps({"name": "trial-sorrel",
    "checks": {"reference": {"status": "fail", "items": []}},
    "figures": {"kit_median_error_tt_extracted_pct": float(sys.argv[2])}}))
print("SIGNOFF FAIL trial-sorrel")
sys.exit(1)
"""

TRIAL_LIBERTY = "/*\n * trial\n */\nlibrary (trial) {\n" + "".join(
    f'  cell ("{cell}") {{ area : 1.0; }}\n' for cell in (BUF, DFF, MUX)) + "}\n"


@pytest.fixture
def stage(tmp_path, monkeypatch):
    """Run the stage in TMP_PATH on the review case, the list holding
    PENDING_TEXT. Returns (passed, final Liberty)."""
    monkeypatch.chdir(tmp_path)
    made = {BUF: (160, 36), DFF: (40, 156), MUX: (500, 676)}
    entries = HEADER + "".join(rows(cell, *made[cell]) for cell in made)
    write(tmp_path, "sorrel.toml", CONFIG)
    write(tmp_path, "trial.lib", TRIAL_LIBERTY)
    write(tmp_path, "stand_in.py", STAND_IN)
    unseen = write(tmp_path, "playback.json",
                   json.dumps({"cells": {cell: {"missed": []} for cell in made}}))
    command = (sys.executable, str(tmp_path / "stand_in.py"), entries, "15.0")

    def run(pending_text):
        listed = write(tmp_path, "pending", pending_text)
        out = tmp_path / "final.lib"
        passed = median.run("sorrel.toml", "tt", "trial.lib", out, unseen, pending_path=listed,
                            reports=tmp_path / "reports", command=command)
        return passed, out
    return run


MUX_ROW = (f"sorrel:liberty:{MUX}/tt/present   median 15.00% against the kit's tables at tt, "
           f"676 of 1176 entries beyond 10% (excess 176, first to leave); {median.SLOW}\n")


def test_stage_writes_the_liberty_when_the_rows_agree(stage, capsys):
    passed, out = stage(MUX_ROW)
    assert passed and out.is_file()
    assert MUX not in median.cell_groups(out.read_text(), out)
    printed = capsys.readouterr().out
    assert MUX_ROW.split()[0] in printed and "median 15.00% against" in printed


def test_stage_fails_on_a_row_with_another_figure(stage, capsys):
    passed, out = stage(MUX_ROW.replace("15.00%", "24.60%"))
    assert not passed and not out.exists()
    assert "but this run gives" in capsys.readouterr().out


def test_stage_fails_on_a_missing_row(stage):
    passed, out = stage("")
    assert not passed and not out.exists()


def test_unseen_report_is_required():
    with pytest.raises(SystemExit):
        cli.main(["check", "median", "--config", "signoff/sorrel.toml"])


# ----------------------------------------------------------------------
# Text around a left-out cell
# ----------------------------------------------------------------------

def test_left_out_cell_takes_its_whole_lines_and_the_blank_line_above():
    text = median.without_cells(LIBERTY, ["b"], "Left out: b.", "made_up.lib")
    assert text.endswith('    pin (Y) { function : "{not a brace"; }\n'
                         '  }\n'
                         '  /* cell ("b") { */\n'
                         '  cell ("c") { area : 2.0; }\n'
                         '}\n')
    spaced = LIBERTY.replace('  cell ("c")', '\n  cell ("c")')
    text = median.without_cells(spaced, ["c"], "Left out: c.", "made_up.lib")
    assert text.endswith("    area : 1.0;\n  }\n}\n")
