# ----------------------------------------------------------------------
# __main__.py  Command line of the characterisation stage
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from .. import kit, runner
from .flow import CharacteriseError, characterise, library_name


def netlist_for(folder):
    def find(cell):
        return Path(folder) / f"{kit.full_name(cell)}.spice"
    return find


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sorrel.characterise")
    parser.add_argument("cells", nargs="+", help="cell names, e.g. inv_1")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--netlists", default="build/extracted",
                        help="folder of CELL.spice netlists")
    parser.add_argument("--out", help="Liberty file (default build/lib/CORNER/sorrel_CORNER.lib)")
    parser.add_argument("--jobs", type=int, default=min(3, runner.cores()))
    options = parser.parse_args(argv)
    corner = kit.corner(options.corner)
    out = Path(options.out or f"build/lib/{corner.name}/{library_name(corner.name)}.lib")
    try:
        report = characterise(options.cells, netlist_for(options.netlists), corner.name, out,
                              options.jobs)
    except (CharacteriseError, kit.KitError, RuntimeError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out} ({len(report['written'])} cells) in {report['seconds']} s")
    return 1 if report["failed"] else 0


if __name__ == "__main__":
    sys.exit(main())
