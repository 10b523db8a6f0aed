# Transient benchmark

## 1. Scope

This datasheet gives the run time of a transient analysis of each generated RC case on the full network and on its reduced model, with the project's own solver and with ngspice, together with the accuracy at which each run was made. The figures of sections 3 to 7 were made by `.venv/bin/python scripts/transient_bench.py --jobs 2 --out reports/transient.md`, which took 337 s of wall time on a machine with 2 cores (`nproc`), CPU model AMD EPYC, and ngspice-45. The one-minute load average was 0.61 when the run began and 1.01 when it ended.

## 2. Method

Each case runs in a fresh Python process pinned to one core, with one BLAS thread, and every ngspice run of that case is started from it on the same core with `num_threads=1`. The run used 2 such processes at once, one case each, longest case first. The runs of a case follow one another in its process. The settings are those of the transient check, listed below. In the tables BE stands for backward Euler and trap for the trapezoidal rule.

| Setting | Value |
|---|---|
| Source at the driver port | ramp from 0 to 1.8 V in 20 ps |
| Other ports | open, with the port capacitors of the case |
| ngspice options | reltol 1e-06, max step 0.1 ps, `uic` |
| Own solver step, trapezoidal | 0.1 ps |
| Own solver step, backward Euler | 0.05 ps |
| Stop time | ramp plus 7 slowest time constants, at least 20 ps |
| Waveform bound | 9 mV (0.5% of VDD) |

The own solver is timed over `transient.run`, which assembles the closed circuit, factors it once and takes every step. An ngspice time is the wall time of the process, start-up included, together with the writing of its deck and the reading of its raw file. Start-up alone, measured on a one-resistor deck in each case's process, took a median of 0.014 s (from 0.013 to 0.021 s). The macromodel is the ngspice subcircuit that `playback.write_macromodel` writes from the reduced model, with its reference pin tied to ground. It is written without DC branches to the datum, as the reduced cell netlists are for a network with no resistor to the datum, which holds for every case. A run that took less than 1 s was made 5 times in all, and the median time is given.

## 3. Cases

The cases and the size of each run are given below. Points are the time points of each ngspice run and the steps of each own run.

| Case | n | p | q2 | Stop (ps) | Slowest tau (ps) | Full elements | Macromodel elements | ngspice full points | ngspice macromodel points | Own trap points | Own BE points |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tree_300 | 306 | 7 | 13 | 40.0 | 2.12 | 607 | 169 | 414 | 419 | 402 | 802 |
| tree_1000 | 1000 | 17 | 39 | 296.6 | 39.52 | 1994 | 1042 | 2981 | 2985 | 2969 | 5935 |
| htree_2000 | 2047 | 17 | 39 | 73.5 | 7.65 | 4077 | 1031 | 750 | 764 | 738 | 1473 |
| bus_2400 | 2403 | 6 | 53 | 691.5 | 95.93 | 6401 | 466 | 6929 | 6943 | 6918 | 13833 |
| mesh_4000 | 4000 | 8 | 10 | 40.0 | 1.59 | 8048 | 172 | 414 | 437 | 402 | 802 |
| line_5000 | 5000 | 2 | 29 | 21478.6 | 3065.52 | 9999 | 122 | 214800 | 214815 | 214789 | 429575 |

## 4. Run times

The run time of each case in seconds is given below.

| Case | ngspice full | ngspice macromodel | Own full BE | Own full trap | Own reduced BE | Own reduced trap |
|---|---|---|---|---|---|---|
| tree_300 | 0.044 | 0.024 | 0.061 | 0.021 | 0.012 | 0.009 |
| tree_1000 | 0.581 | 0.621 | 0.552 | 0.288 | 0.144 | 0.065 |
| htree_2000 | 0.311 | 0.191 | 0.264 | 0.159 | 0.019 | 0.013 |
| bus_2400 | 6.385 | 0.439 | 1.556 | 0.966 | 0.180 | 0.075 |
| mesh_4000 | 0.538 | 0.018 | 0.167 | 0.141 | 0.011 | 0.008 |
| line_5000 | 194.125 | 2.208 | 82.939 | 46.885 | 5.388 | 3.299 |

## 5. Speed-up

The ratios of the run times are given below. A ratio above one means that the reduced model ran faster.

| Case | Own full / own reduced, trap | Own full / own reduced, BE | ngspice full / ngspice macromodel | ngspice full / own reduced, trap |
|---|---|---|---|---|
| tree_300 | 2.45 | 4.90 | 1.84 | 5.04 |
| tree_1000 | 4.42 | 3.83 | 0.94 | 8.92 |
| htree_2000 | 12.26 | 13.96 | 1.63 | 24.05 |
| bus_2400 | 12.90 | 8.64 | 14.55 | 85.24 |
| mesh_4000 | 16.98 | 15.43 | 29.93 | 64.64 |
| line_5000 | 14.21 | 15.39 | 87.92 | 58.84 |

## 6. Accuracy

The worst port difference of each run against ngspice on the full netlist, over the ngspice time points, is given below in millivolts. The other waveform is interpolated linearly onto those points. The bound is 9 mV.

| Case | ngspice macromodel | Own full BE | Own full trap | Own reduced BE | Own reduced trap |
|---|---|---|---|---|---|
| tree_300 | 0.298 | 1.099 | 0.544 | 1.111 | 0.754 |
| tree_1000 | 0.084 | 1.099 | 0.267 | 1.105 | 0.295 |
| htree_2000 | 0.026 | 0.897 | 0.007 | 0.897 | 0.034 |
| bus_2400 | 0.080 | 0.638 | 0.034 | 0.679 | 0.127 |
| mesh_4000 | 0.114 | 0.936 | 0.216 | 0.838 | 0.249 |
| line_5000 | 0.202 | 0.018 | < 0.001 | 0.201 | 0.202 |

The worst of these is 1.111 mV. Every run is within the bound, so all the times above were taken at the accuracy of the check.

## 7. Comparison with the reference

*Multi-level Passive Order Reduction of Interconnect Networks* (Section VI, Numerical Example) reduces an interconnect network of 1448 nodes to a macromodel of order 50 and reports its transient simulation, with nonlinear terminations, as 77 times faster than that of the original network. The case nearest in size here is tree_1000 (n = 1000, q2 = 39). On it ngspice ran the macromodel 0.94 times faster than the full netlist, and the own solver ran the reduced model 4.42 times faster than the full network with the trapezoidal rule. On htree_2000 (n = 2047, q2 = 39) the two ratios are 1.63 and 12.26. Over the 6 cases measured the ngspice ratio ranges from 0.94 on tree_1000 to 87.92 on line_5000. The highest ratio belongs to a network of 5000 nodes whose model has 31 nodes and states, over a run of 214800 points, so start-up is a negligible share of it.

The two figures do not measure the same thing, for the following reasons.

- The cases here are RC only and have at most 5000 nodes. The paper's formulation (Section II) covers lumped and distributed components, with inductor currents among its unknowns, and its introduction motivates the method with large lumped RLC networks. The text of the paper does not list the elements of its example.
- The paper's figure is that of a simulation with nonlinear terminations, and it names the number of states as what keeps such a simulation slow (Section I). The terminations here are an ideal ramp and capacitors, so both simulators solve a linear circuit, and the own solver factors it once for all steps.
- The paper notes (Section I) that poles far from the imaginary axis can force smaller steps. Here the step is capped at 0.1 ps in both ngspice runs, and on tree_1000 the ngspice runs took 2981 and 2985 points, so the macromodel saved no steps.
- The played-back macromodel couples every port to every state through capacitors, so on tree_1000 it holds 1042 elements against 1994 in the full netlist, in a dense matrix of 56 nodes.
- Every ngspice time includes start-up, which is a large share of the shorter runs.
- The paper does not name its simulator and gives no run times, no step and no accuracy figure beyond almost no loss of accuracy.

## 8. Transient check

The transient check compares the own solver with ngspice on the full netlist for every network of the cells and cases it is given. Its summary below is read from `build/reports/transient.json`, written by the latest run of `sorrel check transient`. That run checked 92 networks on 2 workers in 247 s at corner tt. The figures are worst port differences in millivolts, and the bound is 9 mV (0.5% of VDD).

| Source | n | p | Stop (ps) | Full BE | Full trap | Reduced BE | Reduced trap |
|---|---|---|---|---|---|---|---|
| tree_300 | 306 | 7 | 40.0 | 1.099 | 0.544 | 1.111 | 0.754 |
| tree_1000 | 1000 | 17 | 296.6 | 1.099 | 0.267 | 1.105 | 0.295 |
| htree_2000 | 2047 | 17 | 73.5 | 0.897 | 0.007 | 0.897 | 0.034 |
| bus_2400 | 2403 | 6 | 691.5 | 0.638 | 0.034 | 0.679 | 0.127 |
| mesh_4000 | 4000 | 8 | 40.0 | 0.936 | 0.216 | 0.838 | 0.249 |
| line_5000 | 5000 | 2 | 21478.6 | 0.018 | < 0.001 | 0.201 | 0.202 |
| worst over 9 cells (86 networks) |  |  |  | 1.131 | 0.962 | 1.146 | 1.004 |

The cells of that run are a222oi_1, buf_8, dfxtp_1, ebufn_2, fa_1, inv_1, mux4_2, nand2_1 and sdfxtp_1. The check listed no miss.

## 9. Driver model

Each arc's output edge is fitted, on a lumped load equal to the whole capacitance of the net, with a ramp behind a resistance. The fitted driver then drives the full net in the own solver, and the result is compared with ngspice running the transistor-level cell into the same net. The table below is read from `build/reports/driver.json`, written by the latest run of `sorrel.driver.run`. That run used the net tree_300 (48.06 fF) at corner tt with an input slew of 86.60 ps and took 8 s on 2 workers. The worst difference is taken over the ports of the net, and the delay and slew errors are those at the far sink. The project's limits set no bound for these figures, and the run passes when every edge is fitted and compared.

| Cell | Arc | Edge | Start (ps) | Rise (ps) | R (kOhm) | Fit rms (mV) | Worst (mV) | Worst (% VDD) | Far sink | Delay (ps) | Delay error (ps) | Slew (ps) | Slew error (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| buf_8 | A->X | rise | 145.81 | 100.31 | 1.233 | 15.90 | 87.45 | 4.86 | tree_300.t6 | 153.27 | +0.62 | 96.16 | +1.15 |
| buf_8 | A->X | fall | 1497.59 | 77.17 | 0.532 | 4.96 | 52.04 | 2.89 | tree_300.t6 | 170.30 | +0.75 | 55.35 | +0.12 |
| inv_1 | A->Y | fall | 50.65 | 293.92 | 2.543 | 18.90 | 80.60 | 4.48 | tree_300.t6 | 210.87 | +3.74 | 228.68 | +1.14 |
| inv_1 | A->Y | rise | 8845.00 | 618.79 | 7.043 | 19.90 | 105.95 | 5.89 | tree_300.t6 | 441.07 | +6.50 | 559.50 | +1.06 |

Every one of the 4 edges was fitted and compared.
