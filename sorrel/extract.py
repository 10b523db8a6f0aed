# ----------------------------------------------------------------------
# extract.py  Magic RC extraction of kit cells
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import kit
from .netlist import NetlistError, value

TEMPLATE = Path(__file__).resolve().parent.parent / "templates" / "extract.tcl"

CELLS = [
    "mux4_2", "fa_1", "a222oi_1", "ebufn_2", "sdfxtp_1", "buf_8",
    "inv_1", "nand2_1", "dfxtp_1",
]


class ExtractError(RuntimeError):
    pass


def extract(cell, out_dir, run_root, library=kit.LIBRARY):
    """Extract one cell into out_dir/CELL.spice, ports in the kit's order."""
    name = kit.full_name(cell, library)
    ports = kit.kit_ports(cell, library)
    if shutil.which("magic") is None:
        raise ExtractError("magic not found on PATH")

    run_dir = Path(run_root) / f"extract_{cell}"
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    shutil.copy(kit.magicrc(), run_dir / ".magicrc")
    script = TEMPLATE.read_text().replace("{GDS}", str(kit.gds_file(library)))
    script = script.replace("{CELL}", name)
    (run_dir / "extract.tcl").write_text(script)

    # Magic reads .magicrc from the current folder and HOME. The kit's
    # magicrc falls back to a folder under HOME when PDK_ROOT is unset.
    env = dict(os.environ, HOME=str(run_dir), PDK_ROOT=str(kit.pdk_root()), PDK=kit.pdk_name())
    with open(run_dir / "magic.log", "w") as log:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "extract.tcl"],
            cwd=run_dir, stdout=log, stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL, env=env)
    netlist = run_dir / f"{name}.spice"
    log_text = (run_dir / "magic.log").read_text(errors="replace")
    missing = re.search(r"Could not find file '([^']*)'", log_text)
    if missing:
        raise ExtractError(f"{cell}: Magic could not find {missing.group(1)}, "
                           f"see {run_dir / 'magic.log'}")
    if result.returncode != 0 or not netlist.is_file():
        raise ExtractError(
            f"{cell}: Magic extraction failed (exit {result.returncode}), "
            f"see {run_dir / 'magic.log'}")

    text = canonical(reorder_ports(netlist.read_text(), name, ports, netlist), netlist)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    target = out_dir / f"{name}.spice"
    partial = target.with_suffix(".spice.part")
    partial.write_text(text)
    partial.replace(target)
    return target


def reorder_ports(text, name, ports, source):
    """Rewrite the .subckt line to the kit's port order."""
    pattern = re.compile(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$",
                         re.IGNORECASE | re.MULTILINE)
    match = pattern.search(text)
    if not match:
        raise ExtractError(f"{source}: no .subckt line for {name}")
    found = match.group(1).split()
    if sorted(found) != sorted(ports):
        raise ExtractError(
            f"{source}: ports {' '.join(found)} differ from the kit's "
            f"{' '.join(ports)}")
    header = f"* Extracted by sorrel extract with Magic (RC, extresist)\n"
    return header + pattern.sub(f".subckt {name} {' '.join(ports)}", text, count=1)


def canonical(text, source):
    """TEXT with its resistor and capacitor cards in one order. Magic
    writes the same cards in an order that changes from run to run, and
    the node order of a card with it, which moves every later figure by
    numerical noise. Each card's two nodes are sorted, the cards are
    sorted by nodes and value and numbered afresh, and they stand where
    the first of them stood. Devices keep Magic's order."""
    lines = text.splitlines()
    cards, places = {"R": [], "C": []}, []
    for number, line in enumerate(lines):
        kind = line[:1].upper()
        if kind not in cards:
            if line.startswith("+") and places and places[-1] == number - 1:
                raise ExtractError(f"{source}:{number + 1}: a continued {lines[number - 1][:1]} card")
            continue
        fields = line.split()
        if len(fields) != 4:
            raise ExtractError(f"{source}:{number + 1}: expected NAME NODE NODE VALUE, not '{line}'")
        try:
            amount = value(fields[3], f"{source}:{number + 1}")
        except NetlistError as error:
            raise ExtractError(str(error)) from None
        first, second = sorted(fields[1:3])
        cards[kind].append((first, second, amount, fields[3]))
        places.append(number)
    if not places:
        return text

    ordered = []
    for kind in ("R", "C"):
        for count, (first, second, _, written) in enumerate(sorted(cards[kind])):
            ordered.append(f"{kind}{count} {first} {second} {written}")
    taken = set(places)
    kept = [line for number, line in enumerate(lines) if number not in taken]
    at = places[0]
    return "\n".join(kept[:at] + ordered + kept[at:]) + "\n"
