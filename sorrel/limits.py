# ----------------------------------------------------------------------
# limits.py  Reader of spec/limits.toml
# ----------------------------------------------------------------------

import math
from pathlib import Path

from . import files

LIMITS = Path(__file__).resolve().parent.parent / "spec" / "limits.toml"


class LimitsError(RuntimeError):
    pass


def section(name, keys, path=LIMITS):
    """{key: float} of the [NAME] table. A missing file, table or key,
    or a value that is not a finite number, fails naming the file."""
    path = Path(path)
    table = files.read_toml(path, LimitsError, "limits file")
    if name not in table:
        raise LimitsError(f"{path}: no [{name}] table")
    missing = [key for key in keys if key not in table[name]]
    if missing:
        raise LimitsError(f"{path}: [{name}] has no {', '.join(missing)}")
    values = {}
    for key in keys:
        value = table[name][key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise LimitsError(f"{path}: [{name}] {key} = {value!r} is not a number")
        values[key] = float(value)
    return values
