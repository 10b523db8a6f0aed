#!/usr/bin/env python3
# ----------------------------------------------------------------------
# reduction_bench.py  Reduction time and memory against node count
# ----------------------------------------------------------------------

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT  = Path(__file__).resolve().parent.parent
RUNS  = 3
CASES = ("tree_300", "tree_1000", "htree_2000", "bus_2400", "mesh_4000", "line_5000")

# One case in a fresh process, with one BLAS thread, so that the peak
# resident size belongs to that case alone.
PROBE = """
import json, resource, sys, time
from sorrel import claims, mna, netlist, reduce
limits = claims.load_limits()
network = mna.partition(netlist.read(sys.argv[1]), "0").networks[0]
base = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss
times = []
for _ in range(int(sys.argv[2])):
    started = time.perf_counter()
    model = reduce.reduce(network, limits)
    times.append(time.perf_counter() - started)
peak = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss
print(json.dumps({"n": network.n, "p": network.p, "q1": model.q1, "q2": model.q2,
                  "seconds": sorted(times)[len(times) // 2], "peak_mb": peak / 1024,
                  "added_mb": (peak - base) / 1024}))
"""


def measure(case, runs):
    environment = dict(os.environ, OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1",
                       MKL_NUM_THREADS="1", PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-c", PROBE, str(ROOT / "tests/cases/nets" / f"{case}.sp"),
                             str(runs)], capture_output=True, text=True, env=environment, cwd=ROOT)
    if result.returncode != 0:
        raise SystemExit(f"{case}: reduction failed: {result.stderr.strip().splitlines()[-1]}")
    return json.loads(result.stdout)


def main():
    parser = argparse.ArgumentParser(description="Reduction time and memory against node count")
    parser.add_argument("--runs", type=int, default=RUNS)
    parser.add_argument("--out", default=None, help="markdown file for the table")
    arguments = parser.parse_args()

    rows = {case: measure(case, arguments.runs) for case in CASES}
    nodes = np.array([row["n"] for row in rows.values()], dtype=float)
    seconds = np.array([row["seconds"] for row in rows.values()])
    exponent, _ = np.polyfit(np.log(nodes), np.log(seconds), 1)
    largest = max(rows, key=lambda case: rows[case]["n"])

    lines = ["| Case | n | p | q1 | q2 | Time (s) | Peak RSS (MB) | Added by the reduction (MB) |",
             "|---|---|---|---|---|---|---|---|"]
    for case, row in rows.items():
        lines.append(f"| {case} | {row['n']} | {row['p']} | {row['q1']} | {row['q2']} | "
                     f"{row['seconds']:.3f} | {row['peak_mb']:.0f} | {row['added_mb']:.1f} |")
    text = ("# Reduction benchmark\n\n"
            "This file is written by `scripts/reduction_bench.py --out reports/benchmark.md`, "
            f"run on a machine with {os.cpu_count()} cores.\n\n"
            "Table 1 gives the time of `sorrel.reduce.reduce` on each generated case (median of "
            f"{arguments.runs} runs, one process and one BLAS thread) and the peak resident size "
            "of that process.\n\n" + "\n".join(lines) + "\n\n"
            f"A least-squares fit of log time against log n gives a scaling exponent of "
            f"{exponent:.2f}. The largest case, {largest}, peaks at {rows[largest]['peak_mb']:.0f} MB "
            f"resident, {rows[largest]['added_mb']:.1f} MB above the process after loading it.\n")
    print(text, end="")
    if arguments.out:
        Path(arguments.out).write_text(text)


if __name__ == "__main__":
    main()
