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


def do_generate(arguments):
    from . import generate
    try:
        counts = generate.write(arguments.cases, arguments.out, arguments.tech)
    except generate.TechError as error:
        print(f"FAIL generate: {error}", file=sys.stderr)
        return 1
    for case, (nodes, ports) in counts.items():
        print(f"generated {case}: {nodes} nodes, {ports} ports")
    return 0


def do_report(arguments):
    from . import report
    try:
        report.run(summary=arguments.summary, label=arguments.label)
    except report.ReportError as error:
        print(f"FAIL report: {error}", file=sys.stderr)
        return 1
    return 0


def do_claims(arguments):
    from . import claims
    ok = claims.run_claims(arguments.cells, out_dir=arguments.out, jobs=arguments.jobs,
                           cases=arguments.cases, only=arguments.only)
    return 0 if ok else 1


def do_transient(arguments):
    from . import waveform
    ok = waveform.run(arguments.cells, arguments.cases, arguments.corner, jobs=arguments.jobs,
                      out_dir=arguments.out)
    return 0 if ok else 1


def do_driver(arguments):
    from . import driver
    try:
        records = driver.run(arguments.cells, arguments.case, arguments.corner, jobs=arguments.jobs,
                             out=Path(arguments.out) / "driver.json")
    except driver.DriverError as error:
        print(f"FAIL driver: {error}", file=sys.stderr)
        return 1
    return 0 if records else 1


def do_acref(arguments):
    from . import acref
    return 0 if acref.run(arguments.cells, arguments.cases, out_dir=arguments.out) else 1


def do_map(arguments):
    from . import synth
    return 0 if synth.run(arguments.liberty, arguments.design, out_dir=arguments.out) else 1


def do_playback(arguments):
    from . import flow
    return 0 if flow.playback(arguments.cells) else 1


def do_unseen(arguments):
    from . import unseen
    from .median import config_name, read_config
    name = config_name(arguments.config, read_config(arguments.config))
    grids = arguments.grids or f"build/trial/{name}/{arguments.corner}/sorrel_{arguments.corner}.json"
    ok = unseen.run(arguments.cells, arguments.corner, jobs=arguments.jobs, grids=grids,
                    name=name, out=Path(arguments.out) / "playback.json")
    return 0 if ok else 1


def do_power(arguments):
    from . import pending, powercheck
    try:
        ok = powercheck.run(arguments.cells, unseen=Path(arguments.unseen),
                            out=Path(arguments.out) / "power.json")
    except pending.PendingError as error:
        print(f"FAIL power: {error}", file=sys.stderr)
        return 1
    return 0 if ok else 1


def do_shorted(arguments):
    from . import pending, shorted
    try:
        ok = shorted.run(arguments.cells, arguments.corner, jobs=arguments.jobs,
                         netlists=arguments.netlists, out=Path(arguments.out) / "shorted.json")
    except pending.PendingError as error:
        print(f"FAIL shorted: {error}", file=sys.stderr)
        return 1
    return 0 if ok else 1


def do_characterise(arguments):
    from . import flow
    from .characterise.flow import CharacteriseError
    out = arguments.out or f"build/lib/{arguments.corner}/sorrel_{arguments.corner}.lib"
    try:
        ok = flow.characterise(arguments.cells, arguments.corner, out, arguments.jobs,
                               arguments.netlists, arguments.grids)
    except CharacteriseError as error:
        print(f"FAIL characterise {arguments.corner}: {error}", file=sys.stderr)
        return 1
    return 0 if ok else 1


def do_variants(arguments):
    from . import median, variants
    try:
        ok = variants.run(arguments.cells, arguments.corner, arguments.jobs,
                          config=arguments.config, out_dir=Path(arguments.out),
                          reports=Path(arguments.reports))
    except (variants.VariantError, median.MedianError, kit.KitError) as error:
        print(f"FAIL variants: {error}", file=sys.stderr)
        return 1
    return 0 if ok else 1


def do_median(arguments):
    from . import median, pending
    try:
        name = median.config_name(arguments.config, median.read_config(arguments.config))
        trial = arguments.trial or f"build/trial/{name}/{arguments.corner}/{name}_{arguments.corner}.lib"
        out = arguments.out or f"build/lib/{arguments.corner}/{name}_{arguments.corner}.lib"
        ok = median.run(arguments.config, arguments.corner, trial, out, arguments.unseen,
                        reports=Path(trial).parent, energy=arguments.energy)
    except (median.MedianError, pending.PendingError) as error:
        print(f"FAIL median: {error}", file=sys.stderr)
        return 1
    return 0 if ok else 1


def do_energy_kit(arguments):
    from . import energykit
    try:
        energykit.run(arguments.liberty, arguments.out, arguments.label, arguments.corner,
                      arguments.cells)
    except (energykit.EnergyKitError, kit.KitError) as error:
        print(f"FAIL energy-kit: {error}", file=sys.stderr)
        return 1
    return 0


def do_fault_energy(arguments):
    from . import faultenergy
    try:
        faultenergy.run(arguments.corner, arguments.jobs, report=arguments.report,
                        data=Path(arguments.out) / "fault_energy.json")
    except faultenergy.FaultEnergyError as error:
        print(f"FAIL fault-energy: {error}", file=sys.stderr)
        return 1
    return 0


# ----------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------

def _stage(group, name, function, help_text, corner=False):
    sub = group.add_parser(name, help=help_text)
    sub.add_argument("--cells", nargs="*", default=CELLS)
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
    sub = stages.add_parser("report", help="reduction report and error histograms")
    sub.add_argument("--summary", default="build/reports/reduction.md")
    sub.add_argument("--label", default=None, help="the run named in the summary")
    sub.set_defaults(function=do_report)
    sub = stages.add_parser("generate", help="RC nets from the kit's layer values")
    sub.add_argument("--cases", nargs="+", default=None)
    sub.add_argument("--out", default="tests/cases/nets")
    sub.add_argument("--tech", default=None, help="Magic tech file in place of the kit's")
    sub.set_defaults(function=do_generate)
    sub = _stage(stages, "driver", do_driver, "ramp-behind-resistance driver of each arc",
                 corner=True)
    sub.add_argument("--case", default="tree_300", help="generated net the driver is tried on")
    sub.add_argument("--out", default="build/reports", help="folder of the report")
    sub = _stage(stages, "characterise", do_characterise, "Liberty from reduced netlists", corner=True)
    sub.add_argument("--out", default=None)
    sub.add_argument("--netlists", default=None, help="folder of CELL.spice in place of build/reduced")
    sub.add_argument("--grids", default=None, metavar="REPORT", help="JSON report of another "
                     "characterisation, whose slews and loads every table takes")

    sub = _stage(stages, "variants", do_variants, "kit median of the corrected RC, C-only and "
                 "plain netlists", corner=True)
    sub.add_argument("--config", default="signoff/library.toml", help="sign-off configuration "
                                                                      "the trials are made from")
    sub.add_argument("--out", default="build/variants", help="folder of the plain netlists, "
                                                             "Liberty files and trials")
    sub.add_argument("--reports", default="build/reports", help="folder of variants.txt and .json")

    sub = stages.add_parser("fault-energy", help="energy of buf_8 A to X with the zeroth-moment "
                                                 "fault in the reduction")
    sub.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    sub.add_argument("--jobs", type=int, default=2)
    sub.add_argument("--report", default="reports/fault_energy.txt")
    sub.add_argument("--out", default="build/reports", help="folder of fault_energy.json")
    sub.set_defaults(function=do_fault_energy)

    checks = stages.add_parser("check", help="judge the project's own figures").add_subparsers(
        dest="check", required=True)
    sub = _stage(checks, "claims", do_claims, "reduction claims and passivity")
    sub.add_argument("--cases", nargs="*", default=[], help="generated nets in tests/cases/nets")
    sub.add_argument("--only", nargs="+", default=None, metavar="NAME/NETWORK",
                     help="check these networks alone")
    sub.add_argument("--out", default="build", help="folder of the models and reports")
    sub = _stage(checks, "acref", do_acref, "MNA admittance against an ngspice AC run")
    sub.add_argument("--cases", nargs="*", default=[], help="generated nets in tests/cases/nets")
    sub.add_argument("--out", default="build", help="folder of the reports")
    sub = _stage(checks, "transient", do_transient, "own solver against ngspice", corner=True)
    sub.add_argument("--cases", nargs="*", default=[], help="generated nets in tests/cases/nets")
    sub.add_argument("--out", default="build", help="folder of the reports")
    sub = checks.add_parser("map", help="Yosys mapping of a small design onto each Liberty")
    sub.add_argument("--liberty", nargs="+", required=True)
    sub.add_argument("--design", default="tests/cases/paths/small.v")
    sub.add_argument("--out", default="build/reports", help="folder of the report")
    sub.set_defaults(function=do_map)
    sub = _stage(checks, "playback", do_unseen, "full against reduced at unseen points", corner=True)
    sub.add_argument("--config", default="signoff/sorrel.toml", help="sign-off configuration of the set")
    sub.add_argument("--grids", default=None, help="characterisation report with the grids")
    sub.add_argument("--out", default="build/reports", help="folder of the report")
    sub = _stage(checks, "shorted", do_shorted, "corrected netlist, resistors shorted, against C-only",
                 corner=True)
    sub.add_argument("--netlists", default="build/extracted",
                     help="folder of CELL.spice and c-only/CELL.spice")
    sub.add_argument("--out", default="build/reports", help="folder of the report")
    sub = checks.add_parser("power", help="energy of reduced netlists against the full ones")
    sub.add_argument("--cells", nargs="*", default=CELLS)
    sub.add_argument("--unseen", default="build/reports/playback.json",
                     help="report of `sorrel check playback`, which holds the energies")
    sub.add_argument("--out", default="build/reports", help="folder of the report")
    sub.set_defaults(function=do_power)
    sub = checks.add_parser("median", help="kit median of the trial Liberty and its leave-outs")
    sub.add_argument("--config", default="signoff/sorrel.toml")
    sub.add_argument("--corner", default="tt")
    sub.add_argument("--trial", default=None, help="default build/trial/NAME/CORNER/NAME_CORNER.lib")
    sub.add_argument("--out", default=None, help="default build/lib/CORNER/NAME_CORNER.lib")
    sub.add_argument("--unseen", required=True, help="report of `sorrel check playback`; its "
                                                     "cells that miss are left out first")
    sub.add_argument("--energy", default=None, help="report of `sorrel check power`; the internal "
                                                    "power of its missed arcs is left out")
    sub.set_defaults(function=do_median)
    sub = checks.add_parser("energy-kit", help="internal energy, rise plus fall, against the "
                                               "kit's tables (reported, not judged)")
    sub.add_argument("--liberty", required=True)
    sub.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    sub.add_argument("--cells", nargs="*", default=None,
                     help="cell names as in the Liberty, default every cell of it")
    sub.add_argument("--label", required=True, help="the run named in the reports, e.g. the "
                                                    "Liberty and the commit")
    sub.add_argument("--out", default="build/reports", help="folder of energy_kit.json, .txt "
                                                            "and .png")
    sub.set_defaults(function=do_energy_kit)

    arguments = parser.parse_args(argv)
    return arguments.function(arguments)


if __name__ == "__main__":
    sys.exit(main())
