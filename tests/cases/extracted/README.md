# Extracted netlists for the tests

These netlists were written by `sorrel extract --cells inv_1 mux4_2` and `sorrel extract --cells ebufn_2` (Magic RC extraction of the kit's GDS, ports in the kit's order) and are committed so that the tests run before the flow. The ebufn_2 netlist serves the three-state tests. The dfxtp_1 netlist, written by `sorrel extract --cells dfxtp_1`, serves the flip-flop tests. The flow writes its own copies to `build/extracted/`.
