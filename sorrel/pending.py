# ----------------------------------------------------------------------
# pending.py  The list of unmet figures
# ----------------------------------------------------------------------

import re
from pathlib import Path

from . import kit

PENDING = Path("signoff/pending")


class PendingError(RuntimeError):
    pass


def load(path=PENDING):
    """{key: reason} of every row. A missing list fails: it is never empty
    by default."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"list of unmet figures missing: {path}")
    rows = {}
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or len(parts[1].split()) < 3:
            raise PendingError(f"{path}:{number}: row '{parts[0]}' needs a reason of three words or more")
        if parts[0] in rows:
            raise PendingError(f"{path}:{number}: row '{parts[0]}' is listed twice")
        rows[parts[0]] = parts[1].strip()
    return rows


def spaceless(text):
    """TEXT with each run of blanks as one underscore, so that an arc name
    such as "TE_B->Z three_state_enable" can stand in a key."""
    return "_".join(text.split())


def _matches(pattern, key):
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), key) is not None


def _held(row, kind, errors):
    """Whether a row lies on an item whose check could not run: its item
    is the item of an error, or lies under it (CELL/NETWORK under CELL)."""
    pattern = row[len(kind) + 1:].split(":")[0]
    for key in errors:
        item = key.split(":")[0]
        if _matches(pattern, item) or pattern.startswith(item + "/"):
            return True
    return False


def judge(kind, misses, rows, scope=None, errors=()):
    """Compare the misses of one check (item -> measured error) with the
    rows under KIND:. Returns (unlisted, stale): misses with no row, and
    rows that no longer cover a miss. Both fail the check. A run of part
    of the check gives SCOPE, the items it ran, and only rows whose item
    is one of them can be stale. ERRORS name the items whose check could
    not run; nothing was measured there, so their rows are not stale."""
    keys = {f"{kind}:{item}": error for item, error in misses.items()}
    own = [key for key in rows if key.startswith(kind + ":")]
    if scope is not None:
        own = [key for key in own
               if any(_matches(key[len(kind) + 1:].split(":")[0], item) for item in scope)]
    unlisted = {key: error for key, error in keys.items()
                if not any(_matches(row, key) for row in own)}
    stale = [row for row in own if not any(_matches(row, key) for key in keys)
             and not _held(row, kind, errors)]
    return unlisted, stale


def report(kind, misses, rows, scope=None, errors=None):
    """Print the verdict of one check; return True when it passes.
    MISSES (item -> measured error) are judged against the rows. ERRORS
    (item -> reason) are checks that could not run: a missing file or
    tool, a parse error, a crash or a time-out. Each fails the check
    whatever the list says, because only a measured miss can stand on it."""
    errors = dict(errors or {})
    both = sorted(set(misses) & set(errors))
    if both:
        raise ValueError(f"{kind}: {', '.join(both)} both measured and not run")
    unlisted, stale = judge(kind, misses, rows, scope, errors)
    for key, error in sorted(misses.items()):
        listed = f"{kind}:{key}" not in unlisted
        print(f"  {'listed miss' if listed else 'MISS'}  {kind}:{key}  {error}")
    for key, error in sorted(unlisted.items()):
        print(f"FAIL {key}: {error} (not in {PENDING})")
    for key, error in sorted(errors.items()):
        covering = [row for row in rows if row.startswith(kind + ":") and _matches(row, f"{kind}:{key}")]
        note = (f"; the row {covering[0]} of {PENDING} covers a measured miss only"
                if covering else "")
        print(f"FAIL {kind}:{key}: could not run: {error}{note}")
    for row in stale:
        print(f"FAIL {row}: listed in {PENDING} but nothing misses under it; remove the row")
    return not unlisted and not stale and not errors


def each_cell(cells, check):
    """({full name: entry}, misses, errors) of CHECK(full name), which
    returns (entry, misses), run on each cell. A cell whose check can't
    run is an error under its short name, so it fails whatever the list
    says."""
    entries, misses, errors = {}, {}, {}
    for cell in cells:
        try:
            entry, found = check(kit.full_name(cell))
        except Exception as error:  # a check that can't run fails, naming the cell
            errors[kit.short_name(cell)] = f"{type(error).__name__}: {error}"
            continue
        entries[kit.full_name(cell)] = entry
        misses.update(found)
    return entries, misses, errors
