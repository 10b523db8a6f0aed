# ----------------------------------------------------------------------
# cli.py  Command line of the SORREL flow
# ----------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from . import kit
from .extract import CELLS


def cores():
    return len(os.sched_getaffinity(0))


# ----------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------

def do_extract(arguments):
    from concurrent.futures import ProcessPoolExecutor
    from . import extract
    jobs = max(1, min(arguments.jobs, len(arguments.cells)))
    with ProcessPoolExecutor(jobs) as pool:
        futures = {cell: pool.submit(extract.extract, cell, arguments.out, "build/runs")
                   for cell in arguments.cells}
        failed = False
        for cell, future in futures.items():
            try:
                print(f"extracted {cell}: {future.result()}")
            except (extract.ExtractError, kit.KitError) as error:
                print(f"FAIL extract {cell}: {error}", file=sys.stderr)
                failed = True
    return 1 if failed else 0


def do_claims(arguments):
    from . import claims
    ok = claims.run_claims(arguments.cells, jobs=arguments.jobs)
    return 0 if ok else 1


def do_playback(arguments):
    from . import flow
    return 0 if flow.playback(arguments.cells) else 1


def do_unseen(arguments):
    from . import unseen
    ok = unseen.run(arguments.cells, arguments.corner, jobs=arguments.jobs)
    return 0 if ok else 1


def do_characterise(arguments):
    from . import flow
    out = arguments.out or f"build/lib/{arguments.corner}/sorrel_{arguments.corner}.lib"
    ok = flow.characterise(arguments.cells, arguments.corner, out, arguments.jobs,
                           arguments.netlists)
    return 0 if ok else 1


# ----------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------

def _stage(group, name, function, help_text, corner=False):
    sub = group.add_parser(name, help=help_text)
    sub.add_argument("--cells", nargs="+", default=CELLS)
    sub.add_argument("--jobs", type=int, default=cores())
    if corner:
        sub.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    sub.set_defaults(function=function)
    return sub


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sorrel")
    stages = parser.add_subparsers(dest="stage", required=True)

    _stage(stages, "extract", do_extract, "Magic RC extraction").add_argument(
        "--out", default="build/extracted")
    _stage(stages, "playback", do_playback, "write reduced cell netlists")
    sub = _stage(stages, "characterise", do_characterise, "Liberty from reduced netlists", corner=True)
    sub.add_argument("--out", default=None)
    sub.add_argument("--netlists", default=None, help="folder of CELL.spice in place of build/reduced")

    checks = stages.add_parser("check", help="judge the project's own figures").add_subparsers(
        dest="check", required=True)
    _stage(checks, "claims", do_claims, "reduction claims and passivity")
    _stage(checks, "playback", do_unseen, "full against reduced at unseen points", corner=True)

    arguments = parser.parse_args(argv)
    return arguments.function(arguments)


if __name__ == "__main__":
    sys.exit(main())
