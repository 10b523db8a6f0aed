# ----------------------------------------------------------------------
# files.py  Reports written whole or not at all
# ----------------------------------------------------------------------

import json
import os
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
