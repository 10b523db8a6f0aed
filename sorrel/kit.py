# ----------------------------------------------------------------------
# kit.py  Paths into the sky130A PDK
# ----------------------------------------------------------------------

import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(RuntimeError):
    pass


LIBRARY = "sky130_fd_sc_hd"


# ----------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str       # short name used in build/lib/NAME
    liberty: str    # kit Liberty corner, e.g. tt_025C_1v80
    process: str    # section of libs.tech/combined/sky130.lib.spice
    vdd: float
    temp: float


CORNERS = {
    "tt": Corner("tt", "tt_025C_1v80", "tt", 1.8, 25.0),
}


def corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner '{name}' (known: {', '.join(CORNERS)})")
    return CORNERS[name]


# ----------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------

def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def pdk_name():
    return os.environ.get("PDK", "sky130A")


def kit_dir(library=LIBRARY):
    path = pdk_root() / pdk_name() / "libs.ref" / library
    if not path.is_dir():
        raise KitError(f"cell library '{library}' not found under {path.parent}")
    return path


def tech_dir():
    return pdk_root() / pdk_name() / "libs.tech"


def gds_file(library=LIBRARY):
    return _existing(kit_dir(library) / "gds" / f"{library}.gds")


def spice_file(library=LIBRARY):
    return _existing(kit_dir(library) / "spice" / f"{library}.spice")


def liberty_file(corner_name, library=LIBRARY):
    return _existing(kit_dir(library) / "lib" / f"{library}__{corner(corner_name).liberty}.lib")


def magicrc():
    return _existing(tech_dir() / "magic" / f"{pdk_name()}.magicrc")


def magic_tech():
    return _existing(tech_dir() / "magic" / f"{pdk_name()}.tech")


def _existing(path):
    if not path.is_file():
        raise KitError(f"kit file missing: {path}")
    return path


# ----------------------------------------------------------------------
# Cell names and ports
# ----------------------------------------------------------------------

def full_name(cell, library=LIBRARY):
    return cell if cell.startswith(library + "__") else f"{library}__{cell}"


def short_name(cell, library=LIBRARY):
    return cell.removeprefix(library + "__")


def kit_ports(cell, library=LIBRARY):
    """Port order of the cell's .subckt line in the kit's SPICE netlist."""
    name = full_name(cell, library)
    path = spice_file(library)
    pattern = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.IGNORECASE)
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line.strip())
            if match and match.group(1) == name:
                return match.group(2).split()
    raise KitError(f"cell '{name}' not found in {path}")


# ----------------------------------------------------------------------
# Device models
# ----------------------------------------------------------------------

def model_includes(corner_name):
    """Lines of the corner's section of combined/sky130.lib.spice, with
    include paths made absolute. Loading these directly avoids the .lib
    form, which costs about 9 s a process against 0.45 s."""
    section = corner(corner_name).process
    combined = tech_dir() / "combined"
    path = _existing(combined / "sky130.lib.spice")
    lines, inside = [], False
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if re.match(rf"^\.lib\s+{re.escape(section)}$", line, re.IGNORECASE):
                inside = True
                continue
            if inside and line.lower().startswith(".endl"):
                break
            if inside and line and not line.startswith("*"):
                match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
                if match:
                    line = f".include {combined / match.group(1).strip(chr(34))}"
                lines.append(line)
    if not lines:
        raise KitError(f"section '.lib {section}' not found in {path}")
    return lines
