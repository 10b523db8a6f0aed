# ----------------------------------------------------------------------
# test_limits.py  Reader of the project's bounds
# ----------------------------------------------------------------------

import pytest

from sorrel import limits


def write(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


def test_section_is_read(tmp_path):
    path = write(tmp_path, "[a]\nx = 5\ny = 2.5e-3\n")
    assert limits.section("a", ("x", "y"), path) == {"x": 5.0, "y": 2.5e-3}


@pytest.mark.parametrize("text, message", [
    ("[a]\nx = 5\n", r"\[a\] has no y"),
    ("[b]\nx = 5\ny = 1\n", r"no \[a\] table"),
    ("[a]\nx = 5\ny = 'five'\n", "is not a number"),
    ("[a]\nx = 5\ny = true\n", "is not a number"),
    ("[a]\nx = 5\ny = nan\n", "is not a number"),
    ("[a\nx = 5\n", "limits.toml"),
])
def test_garbled_or_incomplete_fails(tmp_path, text, message):
    with pytest.raises(limits.LimitsError, match=message):
        limits.section("a", ("x", "y"), write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(limits.LimitsError, match="limits file missing"):
        limits.section("a", ("x",), tmp_path / "absent.toml")
