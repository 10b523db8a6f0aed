# ----------------------------------------------------------------------
# limits.py  Reader of spec/limits.toml
# ----------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "spec" / "limits.toml"


class LimitsError(RuntimeError):
    pass


def section(name, keys, path=LIMITS):
    """{key: float} of the [NAME] table. A missing file, table or key,
    or a value that is not a finite number, fails naming the file."""
    path = Path(path)
    if not path.is_file():
        raise LimitsError(f"limits file missing: {path}")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise LimitsError(f"{path}: {error}") from None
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
