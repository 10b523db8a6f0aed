# ----------------------------------------------------------------------
# test_synth.py  Yosys mapping onto a Liberty
# ----------------------------------------------------------------------

import json
import os
import time
from pathlib import Path

import pytest

from sorrel import cli, synth

ROOT    = Path(__file__).resolve().parent.parent
LIBERTY = ROOT / "tests" / "cases" / "liberty" / "mapping.lib"
SMALL   = ROOT / "tests" / "cases" / "paths" / "small.v"
FOREIGN = ROOT / "tests" / "cases" / "paths" / "foreign.v"

# two outputs, which ABC skips with a warning
HALF_ADDER = """  cell (test_half) {
    area : 6.0;
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (S) {
      direction : output;
      function : "A^B";
    }
    pin (C) {
      direction : output;
      function : "A&B";
    }
  }

"""

STAT = """
=== small ===

       41      162 cells
        4       64   test_dff
       13       26   test_inv
       24       72   test_nand2

   Chip area for module '\\small': 162.000000
"""


def liberty(tmp_path, name="mapping.lib", drop=(), add=""):
    """mapping.lib less the cells in DROP, with ADD before the flip-flop."""
    text = LIBERTY.read_text()
    for cell in drop:
        start = text.index(f"  cell ({cell})")
        text = text[:start] + text[text.index("\n  }\n", start) + 5:]
    text = text.replace("  cell (test_dff)", add + "  cell (test_dff)")
    path = tmp_path / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# ----------------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------------

def test_small_design_maps_onto_the_liberty_cells(tmp_path):
    counts, log = synth.map_design(LIBERTY, SMALL, tmp_path / "run")
    assert set(counts) <= synth.liberty_cells(LIBERTY)
    assert {"test_dff", "test_inv", "test_nand2"} <= set(counts)
    assert counts["test_dff"] == 4
    assert all(count > 0 for count in counts.values())
    assert log.is_file() and (tmp_path / "run" / "mapped.v").is_file()


def test_cell_outside_the_liberty_is_named(tmp_path):
    with pytest.raises(synth.MapMiss, match=r"foreign\.v.*mapping\.lib.*not in the Liberty: test_xor2"):
        synth.map_design(LIBERTY, FOREIGN, tmp_path / "run")


def test_internal_cells_count_as_outside(tmp_path):
    netlist = tmp_path / "mapped.json"
    netlist.write_text(json.dumps({"modules": {"small": {"cells": {
        "a": {"type": "test_inv"}, "b": {"type": "$_XOR_"}, "c": {"type": "$_DFF_P_"}}}}}))
    instances = synth.netlist_cells(netlist, "small")
    assert synth.outside(instances, synth.liberty_cells(LIBERTY)) == ["$_DFF_P_", "$_XOR_"]
    with pytest.raises(synth.MapError, match=r"mapped\.json: no module other"):
        synth.netlist_cells(netlist, "other")


def test_liberty_without_a_two_input_gate(tmp_path):
    short = liberty(tmp_path, drop=["test_nand2"])
    with pytest.raises(synth.MapMiss, match=r"only 2 combinational cell classes.*two-input gate"):
        synth.map_design(short, SMALL, tmp_path / "run")


def test_liberty_without_a_flip_flop(tmp_path):
    short = liberty(tmp_path, drop=["test_dff"])
    with pytest.raises(synth.MapMiss, match=r"no D flip-flop .* in .*mapping\.lib"):
        synth.map_design(short, SMALL, tmp_path / "run")


def test_missing_and_garbled_liberty_are_named(tmp_path):
    with pytest.raises(synth.MapError, match=r"Liberty file missing: .*absent\.lib") as raised:
        synth.map_design(tmp_path / "absent.lib", SMALL, tmp_path / "run")
    assert not isinstance(raised.value, synth.MapMiss)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBERTY.read_text()[:700] + "cell (x { pin\n")
    with pytest.raises(synth.MapError, match=r"cannot parse .*garbled\.lib.*line") as raised:
        synth.map_design(garbled, SMALL, tmp_path / "run")
    assert not isinstance(raised.value, synth.MapMiss)


def test_yosys_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(synth.MapError, match=r"small\.v with .*mapping\.lib: yosys not found"):
        synth.map_design(LIBERTY, SMALL, tmp_path / "run")


# ----------------------------------------------------------------------
# Terminal, time-out and leftover processes
# ----------------------------------------------------------------------

# Starts a child that outlives it, as yosys-abc outlives Yosys
STAND_IN = "#!/bin/sh\nsleep 30 &\necho $! > child.pid\necho $$ > yosys.pid\n{last}\n"


def stand_in(tmp_path, monkeypatch, last):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "yosys"
    script.write_text(STAND_IN.format(last=last))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


def ended(pid, wait=5.0):
    """Whether the process is gone (or a zombie) within WAIT seconds."""
    deadline = time.monotonic() + wait
    while True:
        try:
            state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
        except (FileNotFoundError, ProcessLookupError):
            return True
        if state in ("Z", "X"):
            return True
        if time.monotonic() > deadline:
            return False
        time.sleep(0.05)


def pids(run_folder):
    return [int((run_folder / name).read_text()) for name in ("yosys.pid", "child.pid")]


@pytest.mark.parametrize("term", [None, "dumb"])
def test_mapping_without_a_terminal_type(tmp_path, monkeypatch, term):
    # TERM unset or dumb and a long TMPDIR made Yosys and ABC wait on each other
    if term is None:
        monkeypatch.delenv("TERM", raising=False)
    else:
        monkeypatch.setenv("TERM", term)
    caller_temp = tmp_path / ("t" * 60)
    caller_temp.mkdir()
    monkeypatch.setenv("TMPDIR", str(caller_temp))
    monkeypatch.setattr(synth, "TIMEOUT", 60)
    run_folder = tmp_path / ("run" + "_" * 60)
    counts, _ = synth.map_design(LIBERTY, SMALL, run_folder)
    assert counts["test_dff"] == 4
    with pytest.raises(synth.MapMiss, match=r"only 2 combinational cell classes"):
        synth.map_design(liberty(tmp_path, drop=["test_nand2"]), SMALL, run_folder)
    assert list(caller_temp.iterdir()) == []


def test_long_private_temp_folder_without_a_terminal_type(tmp_path, monkeypatch):
    # the wide line alone keeps ABC's command in one piece; the folder is removed
    monkeypatch.delenv("TERM", raising=False)
    root = tmp_path / ("t" * 60)
    root.mkdir()
    monkeypatch.setattr(synth, "TEMP_ROOT", str(root))
    monkeypatch.setattr(synth, "TIMEOUT", 60)
    with pytest.raises(synth.MapMiss, match=r"only 2 combinational cell classes"):
        synth.map_design(liberty(tmp_path, drop=["test_nand2"]), SMALL, tmp_path / "run")
    assert list(root.iterdir()) == []


def test_leftover_child_is_ended_after_yosys_exits(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "exit 3")
    with pytest.raises(synth.MapError, match=r"yosys exit 3") as raised:
        synth.map_design(LIBERTY, SMALL, tmp_path / "run")
    assert not isinstance(raised.value, synth.MapMiss)
    assert all(ended(pid) for pid in pids(tmp_path / "run"))


# ----------------------------------------------------------------------
# Log and statistics
# ----------------------------------------------------------------------

def test_liberty_warning_is_a_measured_miss(tmp_path):
    wide = liberty(tmp_path, add=HALF_ADDER)
    with pytest.raises(synth.MapMiss, match=r'warns:\n  ABC: Warning: .*multi-output.*"test_half"'):
        synth.map_design(wide, SMALL, tmp_path / "run")


def test_warning_lines_of_a_log():
    log = ("1. Executing Liberty frontend.\n"
           "Warning: Cell type test_odd has no area in mapping.lib.\n"
           f"{synth.ABC_COMBINATIONAL}\n"
           "ABC: Warning: Templates are not defined.\n")
    assert synth.warnings(log) == ["Warning: Cell type test_odd has no area in mapping.lib.",
                                   "ABC: Warning: Templates are not defined."]
    assert synth.warnings(f"ABC: + scorr\n{synth.ABC_COMBINATIONAL}\n") == []


def test_statistics_read():
    assert synth.read_stat(STAT, "small") == {"test_dff": 4, "test_inv": 13, "test_nand2": 24}


@pytest.mark.parametrize("text, message", [
    (STAT.replace("       13       26   test_inv", "       13 test inv ?"), "cannot read the row"),
    (STAT.replace("=== small ===", "=== other ==="), "no statistics of module small"),
    (STAT.replace("162 cells", "162 gates"), "no cell total"),
    (STAT.replace("       41 ", "       40 "), "add up to 41, the total says 40"),
    ("", "no statistics"),
])
def test_garbled_statistics_fail(text, message):
    with pytest.raises(synth.MapError, match=message):
        synth.read_stat(text, "small")


# ----------------------------------------------------------------------
# Command line and the list of unmet figures
# ----------------------------------------------------------------------

def check_map(tmp_path, monkeypatch, rows, *liberties):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir(exist_ok=True)
    (tmp_path / "signoff" / "pending").write_text("# unmet figures\n" + rows)
    return cli.main(["check", "map", "--liberty", *liberties, "--design", str(SMALL),
                     "--out", str(tmp_path / "build")])


def test_check_map_against_the_list(tmp_path, monkeypatch):
    liberty(tmp_path, "lib/good.lib")
    liberty(tmp_path, "lib/short.lib", drop=["test_nand2"])
    assert check_map(tmp_path, monkeypatch, "", "lib/good.lib") == 0
    report = json.loads((tmp_path / "build" / "map.json").read_text())
    assert report["liberties"]["lib/good"]["cells"]["test_dff"] == 4

    # unlisted miss, listed miss, stale row
    assert check_map(tmp_path, monkeypatch, "", "lib/good.lib", "lib/short.lib") == 1
    listed = "map:lib/short   ABC needs a two-input gate\n"
    assert check_map(tmp_path, monkeypatch, listed, "lib/good.lib", "lib/short.lib") == 0
    report = json.loads((tmp_path / "build" / "map.json").read_text())
    assert "two-input gate" in report["liberties"]["lib/short"]["error"]
    # a row of a Liberty that maps is stale; a row of one not mapped here is not judged
    stale = "map:lib/good   ABC needs a two-input gate\n"
    assert check_map(tmp_path, monkeypatch, stale, "lib/good.lib") == 1
    assert check_map(tmp_path, monkeypatch, listed, "lib/good.lib") == 0


@pytest.mark.parametrize("case", ["garbled", "missing", "no yosys"])
def test_mapping_that_cannot_run_fails_though_listed(tmp_path, monkeypatch, capsys, case):
    path = liberty(tmp_path, "lib/x.lib")
    if case == "garbled":
        path.write_text(LIBERTY.read_text()[:700] + "cell (x { pin\n")
    elif case == "missing":
        path.unlink()
    else:
        monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    listed = "map:lib/x   ABC needs a two-input gate\n"
    assert check_map(tmp_path, monkeypatch, listed, "lib/x.lib") == 1
    printed = capsys.readouterr().out
    assert "FAIL map:lib/x: could not run" in printed and "listed miss" not in printed
    assert "remove the row" not in printed
    report = json.loads((tmp_path / "build" / "map.json").read_text())
    assert list(report["errors"]) == ["lib/x"] and report["misses"] == {}


def test_time_out_fails_though_listed_and_ends_the_process_group(tmp_path, monkeypatch, capsys):
    stand_in(tmp_path, monkeypatch, "exec sleep 30")
    monkeypatch.setattr(synth, "TIMEOUT", 1)
    liberty(tmp_path, "lib/x.lib")
    listed = "map:lib/x   ABC needs a two-input gate\n"
    started = time.monotonic()
    assert check_map(tmp_path, monkeypatch, listed, "lib/x.lib") == 1
    assert time.monotonic() - started < 10
    assert "FAIL map:lib/x: could not run: mapping" in capsys.readouterr().out
    report = json.loads((tmp_path / "build" / "map.json").read_text())
    assert "ran past 1 s" in report["errors"]["lib/x"]
    assert all(ended(pid) for pid in pids(tmp_path / "build" / "runs" / "map" / "lib_x"))
