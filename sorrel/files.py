# ----------------------------------------------------------------------
# files.py  Reports written whole or not at all
# ----------------------------------------------------------------------

import json
import os
import tomllib
from pathlib import Path


def write(path, text):
    """Write TEXT under a temporary name and rename it, so that an
    interrupted run leaves no half file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + f".part{os.getpid()}")
    partial.write_text(text)
    partial.replace(path)
    return path


def write_json(path, data, indent=1, default=None):
    return write(path, json.dumps(data, indent=indent, default=default) + "\n")


def read_toml(path, error, what):
    """Parsed TOML of PATH. A missing or garbled file raises ERROR, naming
    WHAT and the path."""
    return _read(path, error, what, tomllib.loads, tomllib.TOMLDecodeError)


def read_json(path, error, what):
    """Parsed JSON of PATH, with the same failures as read_toml."""
    return _read(path, error, what, json.loads, json.JSONDecodeError)


def _read(path, error, what, parse, garbled):
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} missing: {path}")
    try:
        return parse(path.read_text())
    except garbled as problem:
        raise error(f"{path}: {problem}") from None
