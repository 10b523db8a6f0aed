# ----------------------------------------------------------------------
# test_files.py  Whole-file writes and reads of TOML and JSON
# ----------------------------------------------------------------------

import pytest

from sorrel import files


class MadeUpError(RuntimeError):
    pass


@pytest.mark.parametrize("read, text, garbled, value", [
    (files.read_toml, 'bound = 1.5\n', 'bound = \n', {"bound": 1.5}),
    (files.read_json, '{"bound": 1.5}\n', '{"bound": \n', {"bound": 1.5}),
])
def test_good_missing_and_garbled_files(tmp_path, read, text, garbled, value):
    path = files.write(tmp_path / "made_up.txt", text)
    assert read(path, MadeUpError, "made-up file") == value
    with pytest.raises(MadeUpError, match=r"made-up file missing: .*none\.txt"):
        read(tmp_path / "none.txt", MadeUpError, "made-up file")
    files.write(path, garbled)
    with pytest.raises(MadeUpError, match=r"made_up\.txt: "):
        read(path, MadeUpError, "made-up file")


def test_write_leaves_no_partial_file(tmp_path):
    path = files.write_json(tmp_path / "report.json", {"a": 1})
    assert files.read_json(path, MadeUpError, "report") == {"a": 1}
    assert [item.name for item in tmp_path.iterdir()] == ["report.json"]
