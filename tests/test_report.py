# ----------------------------------------------------------------------
# test_report.py  Reduction report on made-up claims files
# ----------------------------------------------------------------------

import json
import math

import pytest

from sorrel import report
from sorrel.claims import ROWS
from sorrel.reduce import frequency_grid

PNG = b"\x89PNG\r\n\x1a\n"
POINTS = len(frequency_grid())


def case(name="tree_9", **changes):
    record = {
        "cell": name, "kind": "case", "network": name, "nets": [name], "n": 9, "p": 2, "n_internal": 7,
        "q1": 4, "q2": 3, "k": 2, "m": 1, "reason": None, "poles": [-2.0], "faults": [],
        "rows": {key: {"figure": 1e-6, "pass": True, "bound": "at most 1", "detail": ""}
                 for key, _, _, _ in ROWS},
        "level_one_moments": [1e-15, 2e-15, 3e-14, 4e-13],
        "final_moments": [1e-15, 2e-15, 5e-3, 6e-2],
        "pole_errors": [1e-3, 4e-3, 2e-2],
        "kept_pole_errors": [1e-3],
        "level_one_poles": [-2.0, -30.0, -400.0],
        "full_slowest_poles": [-2.0, -5.0, -9.0],
        "curves": {entry: {model: [1.0 + i / POINTS for i in range(POINTS)]
                           for model in ("full", "level_one", "final")}
                   for entry in ("Y11", "Y21")},
        "prima_order": 6, "prima_met": True, "seconds": 0.1,
    }
    record.update(changes)
    return record


def cell(network="n1", **changes):
    return case("inv_1", kind="cell", network=network, **changes)


def failed(network="n2", reason="reduction failed: LinAlgError: singular G"):
    return {"cell": "inv_1", "kind": "cell", "network": network, "n": 5, "p": 3, "n_internal": 2,
            "q1": None, "q2": None, "k": None, "m": None, "reason": reason, "seconds": 0.1}


def claims_file(tmp_path, records):
    path = tmp_path / "claims.json"
    path.write_text(json.dumps({"limits": {}, "seconds": 1.0, "workers": 1, "cells": [], "networks": records}))
    return path


def run(tmp_path, records, label=None):
    path = claims_file(tmp_path, records)
    return report.run(path, tmp_path / "build", tmp_path / "reduction.md", label)


# ----------------------------------------------------------------------
# Decade bins
# ----------------------------------------------------------------------

def test_value_on_a_decade_edge_opens_that_decade():
    for exponent in range(-20, 6):
        edge = float(f"1e{exponent}")
        assert report.decade(edge) == exponent
        assert report.decade(math.nextafter(edge, math.inf)) == exponent
        assert report.decade(math.nextafter(edge, 0.0)) == exponent - 1


def test_histogram_counts_by_decade():
    zeros, counts = report.histogram([1e-3, math.nextafter(1e-3, 0.0), 2e-3, 9.9e-6])
    assert zeros == 0
    assert counts == {-6: 1, -5: 0, -4: 1, -3: 2}


def test_zeros_counted_apart():
    zeros, counts = report.histogram([0.0, 0.0, 5e-4])
    assert zeros == 2
    assert counts == {-4: 1}
    text = report.histogram_text("Pole errors", [0.0, 0.0, 5e-4])
    assert "3 errors, 2 of them zero" in text
    assert text.splitlines()[2].split() == ["zero", "2", "##"]


# ----------------------------------------------------------------------
# Worst and median
# ----------------------------------------------------------------------

@pytest.mark.parametrize("errors", [[1e-3, 4e-3, 2e-2], [2e-2, 4e-3, 1e-3]])
def test_worst_and_median_of_pole_errors(errors):
    line = report.case_lines([case(pole_errors=errors)])[0]
    assert line[-2:] == ["2.00e-02", "4.00e-03"]


@pytest.mark.parametrize("final", [[0.0, 0.0, 3e-2, 5e-4], [0.0, 0.0, 5e-4, 3e-2]])
def test_worst_moment_beyond_matched(final):
    record = case(level_one_moments=[9e-1, 9e-1, 7e-12, 2e-13], final_moments=final)
    line = report.case_lines([record])[0]
    assert line[11:13] == ["7.00e-12", "3.00e-02"]


def test_empty_list_shown_as_dash(tmp_path):
    assert run(tmp_path, [case(pole_errors=[], poles=[], level_one_poles=[])])
    text = (tmp_path / "reduction.md").read_text()
    assert "| tree_9 | tree_9 | 9 | 2 | 4 | 3 | 2 | 1 | 6 | yes | 4.00e-13 | 6.00e-02 | - | - |" in text


def test_histogram_by_hand(tmp_path):
    # pole errors 1e-3, 4e-3, 2e-2 of two cases put four in 1e-3 .. 1e-2
    assert run(tmp_path, [case("tree_9"), case("tree_10")])
    text = (tmp_path / "build" / "reduction" / "histograms.txt").read_text()
    poles = text.split("Pole errors")[1].splitlines()
    assert "6 errors, none of them zero" in poles[0]
    assert poles[3].split() == ["1e-3", "..", "1e-2", "4", "####"]
    assert poles[4].split() == ["1e-2", "..", "1e-1", "2", "##"]


# ----------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------

def test_failed_record_listed_with_reason(tmp_path, capsys):
    assert run(tmp_path, [case(), cell(), failed()], label="test run") is False
    printed = capsys.readouterr().out
    text = (tmp_path / "reduction.md").read_text()
    for output in (printed, text):
        assert "inv_1/n2" in output
        assert "reduction failed: LinAlgError: singular G" in output
    assert "test run" in text


def test_missed_row_fails_the_run(tmp_path):
    record = case()
    record["rows"]["admittance"] = {"figure": 2e-3, "pass": False, "bound": "at most 0.001", "detail": ""}
    assert run(tmp_path, [record]) is False
    assert "miss: admittance" in (tmp_path / "reduction.md").read_text()


def test_clean_run_passes(tmp_path):
    assert run(tmp_path, [case(), cell()]) is True


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(report.ReportError, match="absent.json"):
        report.run(tmp_path / "absent.json", tmp_path / "build", tmp_path / "reduction.md")


def test_garbled_file(tmp_path):
    path = tmp_path / "claims.json"
    path.write_text('{"networks": [')
    with pytest.raises(report.ReportError, match="claims.json: not JSON"):
        report.run(path, tmp_path / "build", tmp_path / "reduction.md")


def test_missing_field_names_file_and_network(tmp_path):
    record = case()
    del record["pole_errors"]
    with pytest.raises(report.ReportError, match=r"claims.json: network tree_9/tree_9: no field 'pole_errors'"):
        run(tmp_path, [record])
    assert not (tmp_path / "reduction.md").exists()


def test_missing_figure_is_not_printed_as_zero(tmp_path):
    record = case()
    del record["rows"]["dominance"]["figure"]
    with pytest.raises(report.ReportError, match="tree_9/tree_9: no figure and verdict for row dominance"):
        run(tmp_path, [record])


@pytest.mark.parametrize("value", [math.inf, math.nan])
def test_non_finite_error(tmp_path, value):
    with pytest.raises(report.ReportError, match="inv_1/n1: final_moments"):
        run(tmp_path, [cell(final_moments=[0.0, 0.0, value])])


# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

def test_png_files_written(tmp_path):
    assert run(tmp_path, [case(), cell()])
    folder = tmp_path / "build" / "reduction"
    for name in ("hist_moments", "hist_poles", "poles_tree_9", "admittance_tree_9"):
        assert (folder / f"{name}.png").read_bytes().startswith(PNG)
    assert not list(tmp_path.rglob("*.part"))


def test_interrupted_write_leaves_old_file(tmp_path):
    path = tmp_path / "reduction.md"
    path.write_text("old\n")

    def broken(stream):
        stream.write(b"half")
        raise KeyboardInterrupt

    with pytest.raises(KeyboardInterrupt):
        report.replace(path, broken)
    assert path.read_text() == "old\n"
    assert list(tmp_path.iterdir()) == [path]


def test_cell_networks_table_gives_ports_internal_nodes_and_orders():
    lines = report.network_lines([cell("A+1", nets=["A", "Y"], p=6, n_internal=2, q1=2, q2=2),
                                  cell("B", nets=["B"], p=2, n_internal=9, q1=4, q2=3),
                                  case()])
    assert lines == [["inv_1", "A+1", "A Y", "6", "2", "2", "2", "no"],
                     ["inv_1", "B", "B", "2", "9", "4", "3", "yes"]]


def test_record_without_its_nets_fails(tmp_path):
    with pytest.raises(report.ReportError, match="nets"):
        run(tmp_path, [cell(nets=[])])
