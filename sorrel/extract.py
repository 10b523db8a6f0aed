# ----------------------------------------------------------------------
# extract.py  Magic RC extraction of kit cells
# ----------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import conserve, kit
from .netlist import NetlistError, value

TEMPLATES  = Path(__file__).resolve().parent.parent / "templates"
TEMPLATE   = TEMPLATES / "extract.tcl"
C_TEMPLATE = TEMPLATES / "extract_c.tcl"

CELLS = [
    "mux4_2", "fa_1", "a222oi_1", "ebufn_2", "sdfxtp_1", "buf_8",
    "inv_1", "nand2_1", "dfxtp_1",
]


class ExtractError(RuntimeError):
    pass


def extract(cell, out_dir, run_root, library=kit.LIBRARY, limits_path=conserve.LIMITS):
    """Extract one cell twice, RC and C-only, and write out_dir/CELL.spice,
    the RC netlist with the C-only capacitance, ports in the kit's order.
    The two extractions are kept in out_dir/raw-rc and out_dir/c-only."""
    name = kit.full_name(cell, library)
    ports = kit.kit_ports(cell, library)
    if shutil.which("magic") is None:
        raise ExtractError("magic not found on PATH")
    relative, absolute = _limits(limits_path)

    out_dir = Path(out_dir)
    raw_rc = _magic(cell, name, ports, TEMPLATE, Path(run_root) / f"extract_{cell}",
                    "RC, extresist", library)
    c_only = _magic(cell, name, ports, C_TEMPLATE, Path(run_root) / f"extract_{cell}_c",
                    "C-only", library)
    substrate = _conserve(conserve.substrate_of, c_only.with_suffix(".ext"))
    raw_path = _write(out_dir / "raw-rc" / f"{name}.spice", raw_rc.read_text())
    c_path = _write(out_dir / "c-only" / f"{name}.spice", c_only.read_text())

    rc, cards = _conserve(conserve.correct, raw_path, c_path, substrate)
    text = _conserve(conserve.corrected_text, raw_path.read_text(), cards,
                     f"raw-rc/{name}.spice", f"c-only/{name}.spice", raw_path)
    text = canonical(text, raw_path)
    checked = Path(run_root) / f"extract_{cell}" / f"{name}.corrected.spice"
    checked.write_text(text)
    found = _conserve(conserve.misses, checked, c_path, substrate, relative, absolute)
    if found:
        raise ExtractError(f"{cell}: corrected capacitance differs from the C-only extraction: "
                           + "; ".join(found))
    return _write(out_dir / f"{name}.spice", text)


def _limits(path):
    try:
        return conserve.limits(path)
    except conserve.ConserveError as error:
        raise ExtractError(str(error)) from None


def _conserve(function, *arguments):
    try:
        return function(*arguments)
    except conserve.ConserveError as error:
        raise ExtractError(str(error)) from None


def _write(target, text):
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_suffix(".spice.part")
    partial.write_text(text)
    partial.replace(target)
    return target


def _magic(cell, name, ports, template, run_dir, kind, library):
    """Run one Magic extraction of the cell in RUN_DIR. Returns the path
    of its netlist there, ports in the kit's order and cards in one
    order, with the .ext file beside it."""
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)
    shutil.copy(kit.magicrc(), run_dir / ".magicrc")
    script = template.read_text().replace("{GDS}", str(kit.gds_file(library)))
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
            f"{cell}: Magic {kind} extraction failed (exit {result.returncode}), "
            f"see {run_dir / 'magic.log'}")
    text = canonical(reorder_ports(netlist.read_text(), name, ports, netlist, kind), netlist)
    netlist.write_text(text)
    return netlist


def reorder_ports(text, name, ports, source, kind="RC, extresist"):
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
    header = f"* Extracted by sorrel extract with Magic ({kind})\n"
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
