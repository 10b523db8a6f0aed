# ----------------------------------------------------------------------
# opensta.py  OpenSTA's reading of a Liberty file, for the tests
# ----------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path


def warnings_of(path):
    """Lines of OpenSTA's log that warn or err when it reads the Liberty
    file at PATH. A read that does not finish fails."""
    assert shutil.which("sta"), "OpenSTA (sta) not found on PATH"
    path = Path(path)
    script = path.with_suffix(".tcl")
    script.write_text(f"read_liberty {path}\nputs \"read done\"\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=60, cwd=path.parent)
    output = done.stdout + done.stderr
    assert done.returncode == 0 and "read done" in output, output
    return [line for line in output.splitlines() if re.search(r"warning|error", line, re.I)]
