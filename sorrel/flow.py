# ----------------------------------------------------------------------
# flow.py  Playback and characterisation stages of the flow
# ----------------------------------------------------------------------

import sys
import time
from pathlib import Path

from . import files, kit, mna, netlist, reduce
from . import playback as writer

EXTRACTED = Path("build/extracted")
REDUCED   = Path("build/reduced")
REPORTS   = Path("build/reports")


def extracted_netlist(cell):
    return EXTRACTED / f"{kit.full_name(cell)}.spice"


def reduced_netlist(cell):
    return REDUCED / f"{kit.full_name(cell)}.spice"


# ----------------------------------------------------------------------
# Playback
# ----------------------------------------------------------------------

def playback(cells):
    """Write build/reduced/CELL.spice from the reduced models of stage 3.
    Returns False when a cell could not be written."""
    records, ok = [], True
    for cell in cells:
        short = kit.short_name(cell)
        try:
            subckt = netlist.read(extracted_netlist(short))
            part = mna.partition(subckt)
            models = {network.name: reduce.load(reduce.model_path(REDUCED, short, network.name))
                      for network in part.networks}
            counts = writer.write_cell(subckt, part, models, reduced_netlist(short))
        except (netlist.NetlistError, mna.PartitionError, reduce.ReductionError,
                writer.PlaybackError) as error:
            print(f"FAIL playback {short}: {error}", file=sys.stderr)
            ok = False
            continue
        records.append(counts)
        print(f"playback {short}: {len(counts['networks_reduced'])} networks replaced, "
              f"{len(counts['networks_kept'])} kept; nodes {counts['full_nodes']} -> "
              f"{counts['reduced_nodes']}, elements {counts['full_elements']} -> "
              f"{counts['reduced_elements']}")
    files.write_json(REPORTS / "netlists.json", records)
    return ok


# ----------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------

def characterise(cells, corner_name, out_path, jobs, netlists=None, grids=None):
    """Trial Liberty of the corner from the reduced netlists (or those in
    the folder NETLISTS), with every cell that was characterised. The kit
    median stage writes the Liberty from it. GRIDS is the report of
    another characterisation whose slews and loads every table takes."""
    from .characterise import flow as characterisation, kitconstraints as constraints
    started = time.time()
    chosen = [kit.short_name(cell) for cell in cells]
    netlist_for = reduced_netlist
    if netlists:
        def netlist_for(cell):
            return Path(netlists) / f"{kit.full_name(cell)}.spice"
    source = netlists or REDUCED
    comment = (f"{Path(out_path).name}: written by `sorrel characterise --corner {corner_name}` "
               f"from the netlists in {source}.\n"
               f"Every table comes from ngspice runs of those netlists with the kit's "
               f"{kit.corner(corner_name).process} device models.")
    if grids:
        comment += (f"\nEvery table index is that of the same table in {grids}, and "
                    f"max_capacitance is this netlist's own.")
    report = characterisation.characterise(chosen, netlist_for, corner_name, out_path, jobs,
                                           comment=comment, grids=grids)
    try:
        constraints.run(Path(out_path).with_suffix(".json"), corner_name,
                        Path(out_path).with_name("constraints.txt"))
    except constraints.KitConstraintError as error:
        print(f"FAIL characterise {corner_name}: constraints against the kit: {error}",
              file=sys.stderr)
        return False
    print(f"characterise {corner_name}: {len(report['written'])} cells written in "
          f"{time.time() - started:.0f} s")
    for cell, error in report["failed"].items():
        print(f"FAIL characterise {cell}: {error}", file=sys.stderr)
    return not report["failed"]
