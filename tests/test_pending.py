# ----------------------------------------------------------------------
# test_pending.py  List of unmet figures
# ----------------------------------------------------------------------

import pytest

from sorrel import pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_load_rows(tmp_path):
    rows = pending.load(write(tmp_path, "# note\nclaims:a/x:rows  a listed miss here\n\n"))
    assert rows == {"claims:a/x:rows": "a listed miss here"}


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        pending.load(tmp_path / "absent")


@pytest.mark.parametrize("text, message", [
    ("claims:a/x  too short\n", "three words"),
    ("claims:a/x\n", "three words"),
    ("claims:a  one two three\nclaims:a  one two three\n", "listed twice"),
])
def test_garbled_rows_fail(tmp_path, text, message):
    with pytest.raises(pending.PendingError, match=message):
        pending.load(write(tmp_path, text))


def test_unlisted_miss_and_stale_row():
    rows = {"claims:buf_8/X:admittance": "r r r", "claims:inv_1/*": "r r r", "other:z": "r r r"}
    misses = {"buf_8/X:admittance": "2e-3", "fa_1/S:moments": "1e-5"}
    unlisted, stale = pending.judge("claims", misses, rows)
    assert unlisted == {"claims:fa_1/S:moments": "1e-5"}
    assert stale == ["claims:inv_1/*"]


def test_wildcard_covers_and_passes():
    rows = {"claims:inv_1/*": "r r r"}
    unlisted, stale = pending.judge("claims", {"inv_1/Y:pr": "x"}, rows)
    assert unlisted == {} and stale == []
    assert pending.report("claims", {"inv_1/Y:pr": "x"}, rows)
    assert not pending.report("claims", {}, rows)


def test_scope_limits_stale_rows_to_the_items_run():
    rows = {"claims:buf_8/X:admittance": "r r r", "claims:fa_1/*": "r r r", "claims:fa_1:netlist": "r r r"}
    unlisted, stale = pending.judge("claims", {}, rows, scope=["buf_8/X"])
    assert unlisted == {} and stale == ["claims:buf_8/X:admittance"]
    unlisted, stale = pending.judge("claims", {}, rows, scope=["fa_1/A", "fa_1"])
    assert stale == ["claims:fa_1/*", "claims:fa_1:netlist"]
    unlisted, stale = pending.judge("claims", {}, rows, scope=[])
    assert stale == []


def test_check_that_could_not_run_fails_though_a_row_matches(capsys):
    rows = {"map:lib/short": "r r r", "map:lib/other": "r r r"}
    errors = {"lib/short": "Syntax error in liberty file"}
    assert not pending.report("map", {}, rows, scope=["lib/short"], errors=errors)
    printed = capsys.readouterr().out
    assert "FAIL map:lib/short: could not run: Syntax error in liberty file" in printed
    assert "listed miss" not in printed and "remove the row" not in printed
    # the same row covers a measured miss
    assert pending.report("map", {"lib/short": "only 1 cell classes"}, rows, scope=["lib/short"])


def test_rows_under_an_item_that_could_not_run_are_not_stale():
    rows = {"claims:fa_1/S:moments": "r r r", "claims:fa_1/*": "r r r", "claims:buf_8/X:pr": "r r r",
            "claims:inv_1/Y:pr": "r r r"}
    errors = {"fa_1:netlist": "x", "inv_1/Y:reduce": "y"}
    unlisted, stale = pending.judge("claims", {}, rows, errors=errors)
    assert unlisted == {} and stale == ["claims:buf_8/X:pr"]


def test_item_both_measured_and_not_run_is_refused():
    with pytest.raises(ValueError, match="both measured and not run"):
        pending.report("map", {"lib/a": "x"}, {}, errors={"lib/a": "y"})


def test_each_cell_keeps_a_check_that_cannot_run_apart():
    def check(name):
        if name.endswith("inv_1"):
            raise OSError("no netlist")
        return {"rows": 1}, {f"{name}/A:delay": "6% against 5%"}

    entries, misses, errors = pending.each_cell(["inv_1", "buf_8"], check)
    assert entries == {"sky130_fd_sc_hd__buf_8": {"rows": 1}}
    assert misses == {"sky130_fd_sc_hd__buf_8/A:delay": "6% against 5%"}
    assert errors == {"inv_1": "OSError: no netlist"}
