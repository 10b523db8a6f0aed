# Extracted netlists for the tests

These netlists were written by `sorrel extract --cells inv_1 mux4_2 ebufn_2 dfxtp_1 fa_1 --out tests/cases/extracted` and are committed so that the tests run before the flow. Each cell is extracted twice from the kit's GDS, ports in the kit's order:

| Folder | Netlist |
|---|---|
| `raw-rc/` | Magic's RC extraction (extresist), as Magic wrote it |
| `c-only/` | Magic's C-only extraction of the same layout |
| (this folder) | the RC netlist with the capacitance of the C-only one, which the tests read as the cell's full extracted netlist |

The ebufn_2 netlist serves the three-state tests, the dfxtp_1 netlist the flip-flop tests and the fa_1 netlist the tests of events in which two outputs switch together. The flow writes its own copies to `build/extracted/`.
