# Reduction benchmark

This file is written by `scripts/reduction_bench.py --out reports/benchmark.md`, run on a machine with 8 cores.

Table 1 gives the time of `sorrel.reduce.reduce` on each generated case (median of 3 runs, one process and one BLAS thread) and the peak resident size of that process.

| Case | n | p | q1 | q2 | Time (s) | Peak RSS (MB) | Added by the reduction (MB) |
|---|---|---|---|---|---|---|---|
| tree_300 | 306 | 7 | 14 | 13 | 0.158 | 106 | 7.7 |
| tree_1000 | 1000 | 17 | 51 | 39 | 0.547 | 118 | 18.0 |
| htree_2000 | 2047 | 17 | 51 | 39 | 1.017 | 120 | 17.3 |
| bus_2400 | 2403 | 6 | 54 | 53 | 0.889 | 125 | 21.2 |
| mesh_4000 | 4000 | 8 | 16 | 10 | 1.423 | 119 | 12.9 |
| line_5000 | 5000 | 2 | 30 | 29 | 1.107 | 139 | 29.2 |

A least-squares fit of log time against log n gives a scaling exponent of 0.75. The largest case, line_5000, peaks at 139 MB resident, 29.2 MB above the process after loading it.
