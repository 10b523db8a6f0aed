# SORREL

SORREL reduces the RC parasitics of Magic-extracted sky130_fd_sc_hd cells with a two-level passive method and shows, against ngspice, that the reduced networks keep delay, slew and internal power. Level one is a block Arnoldi projection (PRIMA congruence) that matches the first block moments. Level two projects again onto the eigenvectors of the reduced pencil that dominate the port admittance, together with the static modes, so the kept poles, the DC admittance and the stored charge survive exactly. The method follows *Multi-level Passive Order Reduction of Interconnect Networks* (sections III to V).

## 1. Use

On a fresh machine, from the project's root:

    make                 # extract, reduce, play back and characterise the whole library at tt_025C_1v80
    make check           # unit tests, the CI sample's flow, `sorrel check` and `signoff run signoff/sorrel.toml`
    make library-check   # the whole library's flow and `signoff run signoff/library.toml`

All create the virtual environment `.venv` first. `make check` is the test command that CI runs. It characterises a fixed sample of one cell of each kind (buf_8, inv_1, mux4_2, ebufn_2 and dfxtp_1), listed in the Makefile as `SAMPLE`, while `make` characterises every cell of `LIBRARY`.

## 2. Tools

The flow needs these programs on PATH and the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`).

| Tool | Use |
|---|---|
| Magic 8.3 | RC and C-only extraction of the kit's cells |
| ngspice 45 | reference simulator for every figure |
| OpenSTA (`sta`) | reads every Liberty file written |
| Yosys | maps designs with the written Liberty |
| `signoff` | the project's sign-off |

`signoff` is the project's sign-off tool. It reads the Liberty, compares its tables with fresh ngspice runs of the full extracted netlists and with the kit's own tables, and runs the fault entries. Only a run whose last line is `SIGNOFF PASS` is signed off. The configurations are `signoff/sorrel.toml` for the CI sample and `signoff/library.toml` for the whole library, and `signoff/pending` is the one list of unmet figures, which CI prints.

Python 3.11 packages are pinned in `pyproject.toml` (numpy, scipy, networkx, pytest, spicelib, liberty-parser, matplotlib).

## 3. Flow

Table 3.1 gives the stages and their outputs.

| Stage | Command | Output |
|---|---|---|
| extract | `sorrel extract` | `build/extracted/CELL.spice`, the RC extraction with the capacitance of a C-only extraction of the same layout, ports in the kit's order, and both extractions in `raw-rc/` and `c-only/` |
| shorted resistors | `sorrel check shorted` | `build/reports/shorted.json` and `shorted.txt`, the corrected netlist with 1 mOhm resistors against the C-only one |
| generate (committed) | `sorrel generate` | `tests/cases/nets/CASE.sp`, `.spef` and `.toml` from the kit's Magic tech file |
| reduce and check | `sorrel check claims` | `build/reduced/CELL/NETWORK.npz`, `build/reports/claims.json` and `claims.txt` |
| report | `sorrel report` | `build/reports/reduction.md`, error histograms, pole maps and admittance plots |
| admittance reference | `sorrel check acref` | `build/reports/acref.json` and `acref.txt` |
| transient check | `sorrel check transient` | `build/reports/transient.json` and `transient.txt` |
| driver model | `sorrel driver` | `build/reports/SET/driver.json` |
| play back | `sorrel playback` | `build/reduced/CELL.spice` |
| characterise | `sorrel characterise` | trial Liberty of every characterised cell, `build/trial/NAME/tt/sorrel_tt.lib` and `.json` |
| unseen points | `sorrel check playback` | `build/reports/SET/playback.json` |
| kit median | `sorrel check median` | the Liberty without the cells that miss at unseen points or leave for the kit median, `build/lib/tt/sorrel_tt.lib` (sample) or `build/library/tt/sorrel_tt.lib` |
| energy | `sorrel check power` | energy of every arc, hidden-power group and two-output event, full against reduced within 3% or 1 fJ, `build/reports/SET/power.json` and `.txt` |
| energy against the kit | `sorrel check energy-kit` | `build/reports/SET/energy_kit.json`, `.txt` and `.png`, rise plus fall of every internal_power group of the trial Liberty against the kit's tables, reported with no bound |
| mapping | `sorrel check map` | `tests/cases/paths/small.v` mapped by Yosys with the Liberty, `build/reports/SET/map.json` |
| netlist variants (`make variants`) | `sorrel variants` | kit median of each cell from three netlists, `build/reports/variants.txt` and `.json` |


`make variants` is not part of `make` or `make check`, because it characterises the library three times. It compares the kit median of each cell of `LIBRARY` from three netlists of the same layout: the corrected RC netlist `build/extracted/CELL.spice`, the C-only netlist `build/extracted/c-only/CELL.spice` and the kit's own netlist without parasitics. The last is copied from the cell's `.subckt` in the kit's SPICE file to `build/variants/plain/CELL.spice`, with w and l written in micrometres as in the extracted netlists. Each variant is characterised into `build/variants/NAME/tt/sorrel_tt.lib` and judged by a trial sign-off of its own (`variants-rc`, `variants-c-only`, `variants-plain`). The table names the commit of the run and whether the tree was dirty. A cell that could not be characterised or judged is shown as FAILED and the command exits with an error. Signoff indexes its reference entries by the points of each Liberty's own tables, so the corrected RC netlists are characterised first and the C-only and plain netlists are run with `sorrel characterise --grids` on the tables of the corrected RC report (`build/variants/rc/tt/sorrel_tt.json`). An index is then the same slew and load in every variant, while max_capacitance stays each netlist's own. A cell that the corrected RC run did not write has no grid and fails in the other two. Cells whose indices or grids still differ are noted below the table, with each variant's median at the indices that all of them share.

Each stage leaves a stamp in `build/stamps/` and reruns only when what it reads has changed, so `make check` after `make` reuses the flow. The bounds of `sorrel check` are kept in `spec/limits.toml`. A check fails on a miss that `signoff/pending` does not list, on a listed row under which nothing misses any more, and on any item it could not run (a missing file or tool, a parse error, a crash or a time-out), whatever the list says.

The transient check integrates the full and reduced model of every reducible network and generated case with the project's own solver, by backward Euler and the trapezoidal rule, and compares each with ngspice on the original elements. The worst difference at any port must be at most 0.5% of VDD.

`lib/sorrel_tt.lib` and `reports/reduction.md` are committed samples of the CI sample's Liberty and of the reduction report, made by `make sample`. `reports/transient.md` gives the run times of the own solver and of ngspice on the full and reduced models of each generated case, made by `scripts/transient_bench.py`. `make faults` reduces and checks the fixed set of networks that the fault entries of `signoff/sorrel.toml` use.

## 4. Status

Nine cells are characterised at tt_025C_1v80 from their reduced netlists by `make`: buf_8, inv_1, nand2_1, mux4_2, fa_1, a222oi_1, ebufn_2, dfxtp_1 and sdfxtp_1, with side states screened at the grid corners, ebufn_2's three-state arcs, and the flip-flops' CLK to Q arcs, setup, hold and min_pulse_width. CI characterises the sample of five. In `make` started at commit fde4f9a, on the corrected netlists, `sorrel check playback` found the delay and slew of every timing arc of the reduced netlists within 5% or 2 ps of the full extracted ones, at four unseen points of each arc and edge (worst 0.49 ps of delay on sdfxtp_1's CLK to Q, 0.41 ps of slew on ebufn_2's A to Z). Setup, hold and pulse width are not compared there. Each cell is extracted twice, RC and C-only, and the RC netlist carries the C-only capacitance net by net, because Magic's `extresist` counts every coupling twice. Against the kit's tables the library's median misses the 10% bound, so cells are left out in order of their excess of entries beyond the bound, and each stands in `signoff/pending` with its median. In `make` started at commit fde4f9a (*SORREL flow*, section 6) the whole library keeps buf_8 and inv_1 (9.04%, 14.17% with every cell), and the CI sample keeps the same two (9.04%, 13.45% with every cell). Every cell runs slow against the kit on the corrected netlists, while the C-only netlists of the same layouts lie within 10% for all nine cells (table 6.6, `make variants` at commit 51e58f1), so the cells leave for the resistance that Magic extracts. Neither Liberty holds a flip-flop for Yosys to map the test design, and those misses are listed too. `signoff run` therefore ends in SIGNOFF OPEN, not PASS. The six generated RC nets are reduced and checked with the cells, every network passes the transient check against ngspice, and the three faults of the specification are signoff's fault entries. A ramp-behind-resistance driver is fitted to each arc, the clock arcs of the flip-flops too, and its error on a generated net is reported. Internal energy is taken from the timing runs and written as internal_power groups of every arc, with the enable and disable of a three-state output in the kit's two groups, hidden power on the inputs of mux4_2 and ebufn_2, and fa_1's two-output events with `equal_or_opposite_output`. `sorrel check power` holds every energy of the reduced netlists within 3% or 1 fJ of the full ones at the unseen points and grid corners, and `sorrel check energy-kit` reports the energy against the kit's tables as rise plus fall. SPEF output, SDF and timed paths are not built yet. `signoff/pending` lists each of them with its reason. The design, the rules of the reduction and the measured figures are in *SORREL flow* (`doc/`), and the findings against the plan in *SORREL design review*.
