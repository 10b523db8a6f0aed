# ----------------------------------------------------------------------
# lef.py  Cell area from the kit's LEF
# ----------------------------------------------------------------------

import re

from .. import kit


class LefError(RuntimeError):
    pass


def lef_file(library=kit.LIBRARY):
    path = kit.kit_dir(library) / "lef" / f"{library}.lef"
    if not path.is_file():
        raise LefError(f"kit LEF missing: {path}")
    return path


def area(cell, path=None, library=kit.LIBRARY):
    """Width times height of the cell's SIZE, in square micrometres."""
    path = path or lef_file(library)
    name = kit.full_name(cell, library)
    inside = False
    with open(path, errors="replace") as handle:
        for line in handle:
            words = line.split()
            if words[:2] == ["MACRO", name]:
                inside = True
            elif inside and words[:1] == ["END"] and words[1:2] == [name]:
                break
            elif inside and words[:1] == ["SIZE"]:
                match = re.match(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", line)
                if not match:
                    raise LefError(f"{path}: garbled SIZE of {name}: {line.strip()}")
                return float(match.group(1)) * float(match.group(2))
    if inside:
        raise LefError(f"{path}: MACRO {name} has no SIZE")
    raise LefError(f"{path}: no MACRO {name}")
