# Reduction report

This summary was made by `sorrel report` from `build/reports/claims.json`, the file that `sorrel check claims` writes. The figures are in `build/reports/reduction`. It comes from the run `make sample`. That claims run checked 92 networks.

## Cases

The table below gives the orders and the errors of each generated case. PRIMA q is the order that level one alone needs to meet the final admittance bound. The moment errors are those beyond the matched ones, from block k on for level one and from the second moment on for the final model.

| case | network | nets | n | p | q1 | q2 | k | m | PRIMA q | PRIMA met | L1 beyond | final beyond | pole worst | pole median |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tree_300 | tree_300 | tree_300 | 306 | 7 | 14 | 13 | 2 | 6 | 14 | yes | 1.21e-13 | 1.19e-02 | 1.98e-01 | 9.76e-03 |
| tree_1000 | tree_1000 | tree_1000 | 1000 | 17 | 51 | 39 | 3 | 22 | 34 | yes | 2.33e-13 | 1.13e-02 | 6.66e-02 | 3.65e-03 |
| htree_2000 | htree_2000 | htree_2000 | 2047 | 17 | 51 | 39 | 3 | 22 | 51 | yes | 2.92e-12 | 3.57e-03 | 2.48e-01 | 1.45e-03 |
| bus_2400 | bus_2400_a+2 | bus_2400_a bus_2400_b bus_2400_c | 2403 | 6 | 54 | 53 | 9 | 47 | 48 | yes | 6.23e-12 | 3.50e-07 | 7.62e-02 | 4.82e-04 |
| mesh_4000 | mesh_4000 | mesh_4000 | 4000 | 8 | 16 | 10 | 2 | 2 | 16 | yes | 4.84e-12 | 4.59e-02 | 5.68e-02 | 6.38e-03 |
| line_5000 | line_5000 | line_5000 | 5000 | 2 | 30 | 29 | 15 | 27 | 26 | yes | 1.25e-10 | 7.07e-07 | 4.29e-02 | 1.54e-04 |

The figures of the claims rows for each case follow.

| case | network | L1 adm | survival | dominance | moments | DC+M1 | max Re p | NND | C asym | PR | adm | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tree_300 | tree_300 | 9.83e-05 | 5.18e-15 | 0 | 3.22e-14 | 2.65e-14 | -4.40e+00 | -1.13e-17 | 3.23e-16 | 8.41e-15 | 9.50e-04 | pass |
| tree_1000 | tree_1000 | 1.55e-07 | 2.11e-14 | 0 | 1.64e-13 | 7.00e-14 | -2.75e+00 | -1.88e-18 | 6.56e-16 | -1.23e-15 | 7.78e-04 | pass |
| htree_2000 | htree_2000 | 2.64e-05 | 1.04e-14 | 0 | 1.65e-12 | 7.17e-13 | -2.08e+00 | 0.00e+00 | 6.75e-16 | 3.88e-14 | 9.16e-04 | pass |
| bus_2400 | bus_2400_a+2 | 1.48e-05 | 4.65e-12 | 0 | 5.06e-12 | 6.58e-13 | -1.21e-02 | -2.06e-16 | 1.09e-15 | -1.42e-13 | 5.71e-04 | pass |
| mesh_4000 | mesh_4000 | 4.79e-05 | 1.29e-13 | 0 | 2.86e-12 | 2.87e-12 | -5.89e+00 | -4.29e-17 | 3.19e-16 | -7.36e-14 | 7.40e-04 | pass |
| line_5000 | line_5000 | 5.79e-05 | 2.62e-11 | 0 | 1.10e-10 | 1.46e-11 | -1.30e-03 | 0.00e+00 | 3.40e-16 | -2.39e-12 | 7.59e-04 | pass |

## Cells

The table below gives the worst errors over the networks of each cell.

| cell | networks | failed | rows missed | L1 beyond | final beyond | pole worst | pole median |
|---|---|---|---|---|---|---|---|
| mux4_2 | 15 | 0 | 0 | 7.24e-14 | 3.49e-01 | 2.08e-01 | 1.84e-03 |
| fa_1 | 13 | 0 | 0 | 3.03e-13 | 8.61e-01 | 7.75e-01 | 3.50e-04 |
| a222oi_1 | 11 | 0 | 0 | 1.58e-13 | 2.29e-01 | 1.75e-01 | 2.60e-16 |
| ebufn_2 | 9 | 0 | 0 | 6.35e-13 | 6.85e-02 | 1.24e-01 | 7.22e-16 |
| sdfxtp_1 | 15 | 0 | 0 | 2.92e-13 | 8.78e-01 | 6.28e-01 | 5.63e-03 |
| buf_8 | 5 | 0 | 0 | 1.96e-13 | 9.94e-01 | 3.14e-01 | 1.70e-02 |
| inv_1 | 2 | 0 | 0 | 2.94e-14 | 2.94e-14 | 1.50e-16 | 7.48e-17 |
| nand2_1 | 4 | 0 | 0 | 2.89e-15 | 3.91e-15 | 4.30e-16 | 1.46e-16 |
| dfxtp_1 | 12 | 0 | 0 | 6.60e-14 | 8.67e-01 | 6.33e-01 | 1.26e-02 |

## Cell networks

The table below gives the ports, internal nodes and orders of every network of the cells. A network whose internal nodes do not outnumber the rank of its port coupling can't drop order, because the static modes fill that many columns.

| cell | network | nets | ports | internal nodes | q1 | q2 | order dropped |
|---|---|---|---|---|---|---|---|
| mux4_2 | A0 | A0 | 3 | 1 | 1 | 1 | no |
| mux4_2 | A1 | A1 | 3 | 1 | 1 | 1 | no |
| mux4_2 | A2 | A2 | 3 | 1 | 1 | 1 | no |
| mux4_2 | A3 | A3 | 3 | 2 | 2 | 2 | no |
| mux4_2 | S0 | S0 | 7 | 5 | 5 | 5 | no |
| mux4_2 | S1 | S1 | 5 | 3 | 3 | 3 | no |
| mux4_2 | VGND | VGND | 9 | 33 | 12 | 6 | yes |
| mux4_2 | VPWR | VPWR | 9 | 34 | 12 | 6 | yes |
| mux4_2 | X | X | 5 | 5 | 5 | 3 | yes |
| mux4_2 | a_27_47 | a_27_47 | 6 | 4 | 4 | 3 | yes |
| mux4_2 | a_288_47 | a_288_47 | 6 | 4 | 4 | 3 | yes |
| mux4_2 | a_372_413 | a_372_413 | 2 | 2 | 2 | 1 | yes |
| mux4_2 | a_600_345 | a_600_345 | 4 | 2 | 2 | 2 | no |
| mux4_2 | a_788_316 | a_788_316 | 8 | 6 | 6 | 5 | yes |
| mux4_2 | a_872_316 | a_872_316 | 6 | 4 | 4 | 3 | yes |
| fa_1 | A | A | 9 | 7 | 7 | 6 | yes |
| fa_1 | B | B | 9 | 7 | 7 | 6 | yes |
| fa_1 | CIN | CIN | 7 | 5 | 5 | 5 | no |
| fa_1 | COUT | COUT | 3 | 2 | 2 | 2 | no |
| fa_1 | SUM | SUM | 3 | 4 | 4 | 3 | yes |
| fa_1 | VGND | VGND | 10 | 22 | 12 | 6 | yes |
| fa_1 | VPWR | VPWR | 10 | 22 | 12 | 6 | yes |
| fa_1 | a_76_199 | a_76_199 | 8 | 6 | 6 | 5 | yes |
| fa_1 | a_382_47 | a_382_47 | 3 | 1 | 1 | 1 | no |
| fa_1 | a_382_413 | a_382_413 | 3 | 1 | 1 | 1 | no |
| fa_1 | a_738_47 | a_738_47 | 4 | 2 | 2 | 2 | no |
| fa_1 | a_738_413 | a_738_413 | 4 | 2 | 2 | 2 | no |
| fa_1 | a_995_47 | a_995_47 | 6 | 4 | 4 | 3 | yes |
| a222oi_1 | A1 | A1 | 3 | 1 | 1 | 1 | no |
| a222oi_1 | A2 | A2 | 3 | 1 | 1 | 1 | no |
| a222oi_1 | B1 | B1 | 3 | 1 | 1 | 1 | no |
| a222oi_1 | B2 | B2 | 3 | 1 | 1 | 1 | no |
| a222oi_1 | C1 | C1 | 3 | 1 | 1 | 1 | no |
| a222oi_1 | C2 | C2 | 3 | 1 | 1 | 1 | no |
| a222oi_1 | VGND | VGND | 4 | 8 | 7 | 4 | yes |
| a222oi_1 | VPWR | VPWR | 3 | 1 | 1 | 1 | no |
| a222oi_1 | Y | Y | 6 | 3 | 3 | 3 | no |
| a222oi_1 | a_109_297 | a_109_297 | 4 | 2 | 2 | 2 | no |
| a222oi_1 | a_311_297 | a_311_297 | 4 | 2 | 2 | 2 | no |
| ebufn_2 | A | A | 3 | 2 | 2 | 2 | no |
| ebufn_2 | TE_B | TE_B | 5 | 3 | 3 | 3 | no |
| ebufn_2 | VGND | VGND | 5 | 3 | 3 | 3 | no |
| ebufn_2 | VPWR | VPWR | 5 | 3 | 3 | 3 | no |
| ebufn_2 | Z | Z | 5 | 4 | 4 | 3 | yes |
| ebufn_2 | a_27_47 | a_27_47 | 6 | 4 | 4 | 3 | yes |
| ebufn_2 | a_214_47 | a_214_47 | 4 | 2 | 2 | 2 | no |
| ebufn_2 | a_320_309 | a_320_309 | 4 | 4 | 4 | 4 | no |
| ebufn_2 | a_392_47 | a_392_47 | 4 | 2 | 2 | 2 | no |
| sdfxtp_1 | CLK | CLK | 3 | 1 | 1 | 1 | no |
| sdfxtp_1 | D | D | 3 | 1 | 1 | 1 | no |
| sdfxtp_1 | Q | Q | 3 | 4 | 4 | 3 | yes |
| sdfxtp_1 | SCD | SCD | 3 | 1 | 1 | 1 | no |
| sdfxtp_1 | SCE | SCE | 5 | 3 | 3 | 3 | no |
| sdfxtp_1 | VGND | VGND | 11 | 38 | 14 | 7 | yes |
| sdfxtp_1 | VPWR | VPWR | 11 | 39 | 14 | 7 | yes |
| sdfxtp_1 | a_27_47 | a_27_47 | 8 | 6 | 6 | 5 | yes |
| sdfxtp_1 | a_193_47 | a_193_47 | 6 | 4 | 4 | 3 | yes |
| sdfxtp_1 | a_299_47 | a_299_47 | 4 | 2 | 2 | 2 | no |
| sdfxtp_1 | a_556_369 | a_556_369 | 6 | 4 | 4 | 4 | no |
| sdfxtp_1 | a_933_413 | a_933_413 | 6 | 4 | 4 | 3 | yes |
| sdfxtp_1 | a_1092_183 | a_1092_183 | 6 | 4 | 4 | 3 | yes |
| sdfxtp_1 | a_1349_413 | a_1349_413 | 6 | 4 | 4 | 3 | yes |
| sdfxtp_1 | a_1520_315 | a_1520_315 | 6 | 4 | 4 | 4 | no |
| buf_8 | A | A | 7 | 8 | 8 | 4 | yes |
| buf_8 | VGND | VGND | 12 | 23 | 14 | 7 | yes |
| buf_8 | VPWR | VPWR | 12 | 26 | 14 | 7 | yes |
| buf_8 | X | X | 17 | 14 | 14 | 9 | yes |
| buf_8 | a_27_47 | a_27_47 | 22 | 26 | 20 | 12 | yes |
| inv_1 | A | A | 3 | 1 | 1 | 1 | no |
| inv_1 | Y | Y | 3 | 1 | 1 | 1 | no |
| nand2_1 | A | A | 3 | 1 | 1 | 1 | no |
| nand2_1 | B | B | 3 | 1 | 1 | 1 | no |
| nand2_1 | VPWR | VPWR | 3 | 1 | 1 | 1 | no |
| nand2_1 | Y | Y | 4 | 2 | 2 | 2 | no |
| dfxtp_1 | CLK | CLK | 3 | 1 | 1 | 1 | no |
| dfxtp_1 | D | D | 3 | 1 | 1 | 1 | no |
| dfxtp_1 | Q | Q | 3 | 1 | 1 | 1 | no |
| dfxtp_1 | VGND | VGND | 9 | 27 | 12 | 6 | yes |
| dfxtp_1 | VPWR | VPWR | 9 | 28 | 12 | 6 | yes |
| dfxtp_1 | a_27_47 | a_27_47 | 8 | 6 | 6 | 5 | yes |
| dfxtp_1 | a_193_47 | a_193_47 | 6 | 4 | 4 | 3 | yes |
| dfxtp_1 | a_381_47 | a_381_47 | 4 | 2 | 2 | 2 | no |
| dfxtp_1 | a_466_413 | a_466_413 | 6 | 4 | 4 | 3 | yes |
| dfxtp_1 | a_634_159 | a_634_159 | 6 | 4 | 4 | 3 | yes |
| dfxtp_1 | a_891_413 | a_891_413 | 6 | 4 | 4 | 3 | yes |
| dfxtp_1 | a_1059_315 | a_1059_315 | 6 | 4 | 4 | 4 | no |

## Failed networks

No network failed.

## Error histograms

The histograms below count the errors of every checked network by decade.

```text
Errors of the 92 checked networks, cells and cases, binned by decade.

Level-one moment errors beyond the k matched blocks, 184 errors, none of them zero.
Each # stands for up to 2 errors.
decade          count
zero            0
1e-16 .. 1e-15  51     ##########################
1e-15 .. 1e-14  86     ###########################################
1e-14 .. 1e-13  22     ###########
1e-13 .. 1e-12  17     #########
1e-12 .. 1e-11  6      ###
1e-11 .. 1e-10  0
1e-10 .. 1e-9   2      #

Final moment errors beyond DC and the first moment, 184 errors, none of them zero.
decade          count
zero            0
1e-16 .. 1e-15  47     ###############################################
1e-15 .. 1e-14  40     ########################################
1e-14 .. 1e-13  7      #######
1e-13 .. 1e-12  2      ##
1e-12 .. 1e-11  0
1e-11 .. 1e-10  0
1e-10 .. 1e-9   1      #
1e-9 .. 1e-8    1      #
1e-8 .. 1e-7    0
1e-7 .. 1e-6    2      ##
1e-6 .. 1e-5    1      #
1e-5 .. 1e-4    3      ###
1e-4 .. 1e-3    3      ###
1e-3 .. 1e-2    11     ###########
1e-2 .. 1e-1    24     ########################
1e-1 .. 1e0     42     ##########################################

Pole errors of the final models, 453 errors, 24 of them zero.
Each # stands for up to 3 errors.
decade          count
zero            24     ########
1e-16 .. 1e-15  62     #####################
1e-15 .. 1e-14  15     #####
1e-14 .. 1e-13  0
1e-13 .. 1e-12  7      ###
1e-12 .. 1e-11  12     ####
1e-11 .. 1e-10  2      #
1e-10 .. 1e-9   5      ##
1e-9 .. 1e-8    4      ##
1e-8 .. 1e-7    2      #
1e-7 .. 1e-6    5      ##
1e-6 .. 1e-5    7      ###
1e-5 .. 1e-4    13     #####
1e-4 .. 1e-3    47     ################
1e-3 .. 1e-2    85     #############################
1e-2 .. 1e-1    123    #########################################
1e-1 .. 1e0     40     ##############
```
