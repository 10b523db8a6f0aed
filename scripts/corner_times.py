# ----------------------------------------------------------------------
# corner_times.py  ngspice run time at the four grid corners
# ----------------------------------------------------------------------
# Usage: .venv/bin/python scripts/corner_times.py CELL... [--repeat N] [--report JSON]
# Reads the grids of the characterisation report and times one arc run
# (both edges, one process, model load included) of the full and the
# reduced netlist at each corner of the grid, in the arc's first side
# state. A benchmark, not a test.

import argparse
import json
import statistics
import time
from pathlib import Path

from sorrel import kit
from sorrel.characterise import cells, grid, header, measure, scout
from sorrel.flow import extracted_netlist, reduced_netlist

RUNS = Path("build/runs/corner_times")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--repeat", type=int, default=3)
    parser.add_argument("--report", default="build/lib/tt/sorrel_tt.json")
    arguments = parser.parse_args()
    liberty = header.read_header(kit.liberty_file("tt"))
    report = json.loads(Path(arguments.report).read_text())
    print("cell      netlist  slew ps   load fF   seconds")
    for name in arguments.cells:
        cell = cells.cell(name)
        arc = cell.arcs[0]
        top = report["cells"][cell.full]["max_capacitance_ff"][arc.output] * 1e-15
        for which, path in (("full", extracted_netlist(name)), ("reduced", reduced_netlist(name))):
            drive = scout.scout(scout.LoadJob(cell, arc.output, path, "tt", liberty,
                                              RUNS / f"{name}_{which}_scout", grid.SLEW_HIGH))
            for slew in (grid.SLEW_LOW, grid.SLEW_HIGH):
                for load in (grid.LOAD_LOW, top):
                    times = []
                    for repeat in range(arguments.repeat):
                        job = measure.arc_jobs(cell, arc, path, "tt", liberty, [(slew, load)], drive,
                                               RUNS, f"{which}{repeat}", arc.states[0])
                        start = time.perf_counter()
                        measure.run_arc(job)
                        times.append(time.perf_counter() - start)
                    print(f"{name:<9} {which:<8} {slew * 1e12:>7.1f} {load * 1e15:>9.2f}   "
                          f"{statistics.median(times):.3f}")


if __name__ == "__main__":
    main()
