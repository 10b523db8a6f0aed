# Reduction report

This summary was made by `sorrel report` from `build/reports/claims.json`, the file that `sorrel check claims` writes. The figures are in `build/reports/reduction`. It comes from the run `make started at commit fde4f9a`. That claims run checked 60 networks.

## Cases

The table below gives the orders and the errors of each generated case. PRIMA q is the order that level one alone needs to meet the final admittance bound. The moment errors are those beyond the matched ones, from block k on for level one and from the second moment on for the final model.

| case | network | nets | n | p | q1 | q2 | k | m | PRIMA q | PRIMA met | L1 beyond | final beyond | pole worst | pole median |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tree_300 | tree_300 | tree_300 | 306 | 7 | 14 | 13 | 2 | 6 | 14 | yes | 5.16e-14 | 1.19e-02 | 1.98e-01 | 9.76e-03 |
| tree_1000 | tree_1000 | tree_1000 | 1000 | 17 | 51 | 39 | 3 | 22 | 34 | yes | 1.47e-13 | 1.13e-02 | 6.66e-02 | 3.65e-03 |
| htree_2000 | htree_2000 | htree_2000 | 2047 | 17 | 51 | 38 | 3 | 21 | 51 | yes | 2.79e-12 | 3.85e-03 | 2.48e-01 | 2.85e-03 |
| bus_2400 | bus_2400_a+2 | bus_2400_a bus_2400_b bus_2400_c | 2403 | 6 | 54 | 54 | 9 | 48 | 48 | yes | 5.53e-12 | 1.75e-12 | 7.62e-02 | 5.20e-04 |
| mesh_4000 | mesh_4000 | mesh_4000 | 4000 | 8 | 16 | 10 | 2 | 2 | 16 | yes | 5.44e-12 | 4.59e-02 | 5.68e-02 | 6.38e-03 |
| line_5000 | line_5000 | line_5000 | 5000 | 2 | 30 | 29 | 15 | 27 | 26 | yes | 1.09e-10 | 7.07e-07 | 4.29e-02 | 1.54e-04 |

The figures of the claims rows for each case follow.

| case | network | L1 adm | survival | dominance | moments | DC+M1 | max Re p | NND | C asym | PR | adm | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tree_300 | tree_300 | 9.83e-05 | 9.69e-15 | 0 | 2.21e-14 | 1.98e-14 | -4.40e+00 | 0.00e+00 | 1.95e-16 | 1.44e-14 | 9.50e-04 | pass |
| tree_1000 | tree_1000 | 1.55e-07 | 7.09e-15 | 0 | 1.20e-13 | 6.72e-14 | -2.75e+00 | -3.52e-17 | 6.29e-16 | 5.38e-15 | 7.78e-04 | pass |
| htree_2000 | htree_2000 | 2.64e-05 | 2.54e-14 | 0 | 1.67e-12 | 6.99e-13 | -2.08e+00 | -2.97e-17 | 5.54e-16 | 1.89e-14 | 9.87e-04 | pass |
| bus_2400 | bus_2400_a+2 | 1.48e-05 | 3.77e-12 | 0 | 4.49e-12 | 7.32e-13 | -1.21e-02 | -3.56e-19 | 1.13e-15 | -4.42e-13 | 1.48e-05 | pass |
| mesh_4000 | mesh_4000 | 4.79e-05 | 3.21e-14 | 0 | 1.75e-12 | 1.76e-12 | -5.89e+00 | -5.88e-17 | 2.39e-16 | -6.26e-14 | 7.40e-04 | pass |
| line_5000 | line_5000 | 5.79e-05 | 9.98e-12 | 0 | 9.60e-11 | 1.31e-11 | -1.30e-03 | 0.00e+00 | 3.98e-16 | 2.45e-12 | 7.59e-04 | pass |

## Cells

The table below gives the worst errors over the networks of each cell.

| cell | networks | failed | rows missed | L1 beyond | final beyond | pole worst | pole median |
|---|---|---|---|---|---|---|---|
| mux4_2 | 10 | 0 | 0 | 8.14e-14 | 3.49e-01 | 2.08e-01 | 1.32e-05 |
| fa_1 | 7 | 0 | 0 | 1.85e-13 | 2.50e-01 | 1.56e+01 | 6.82e-04 |
| a222oi_1 | 9 | 0 | 0 | 2.91e-13 | 2.29e-01 | 1.27e+02 | 8.69e-16 |
| ebufn_2 | 6 | 0 | 0 | 5.72e-13 | 6.85e-02 | 1.24e-01 | 6.80e-15 |
| sdfxtp_1 | 7 | 0 | 0 | 5.94e-14 | 7.19e-01 | 4.96e-01 | 2.31e-03 |
| buf_8 | 4 | 0 | 0 | 1.12e-13 | 2.38e-01 | 3.14e-01 | 2.58e-02 |
| inv_1 | 2 | 0 | 0 | 1.06e-15 | 1.06e-15 | 0.00e+00 | 0.00e+00 |
| nand2_1 | 4 | 0 | 0 | 7.05e-15 | 6.42e-15 | 8.49e-16 | 1.72e-16 |
| dfxtp_1 | 5 | 0 | 0 | 2.08e-13 | 7.57e-01 | 2.82e-01 | 3.49e-03 |

## Cell networks

The table below gives the ports, internal nodes and orders of every network of the cells. A network whose internal nodes do not outnumber the rank of its port coupling can't drop order, because the static modes fill that many columns.

| cell | network | nets | ports | internal nodes | q1 | q2 | order dropped |
|---|---|---|---|---|---|---|---|
| mux4_2 | A0 | A0 | 3 | 1 | 1 | 1 | no |
| mux4_2 | A1 | A1 | 3 | 1 | 1 | 1 | no |
| mux4_2 | A2 | A2 | 3 | 1 | 1 | 1 | no |
| mux4_2 | A3 | A3 | 3 | 2 | 2 | 2 | no |
| mux4_2 | S0+5 | S0 a_27_47 a_288_47 a_600_345 a_788_316 a_872_316 | 54 | 25 | 25 | 23 | yes |
| mux4_2 | S1 | S1 | 5 | 3 | 3 | 3 | no |
| mux4_2 | VGND | VGND | 9 | 33 | 12 | 6 | yes |
| mux4_2 | VPWR | VPWR | 9 | 34 | 12 | 6 | yes |
| mux4_2 | X | X | 5 | 5 | 5 | 3 | yes |
| mux4_2 | a_372_413 | a_372_413 | 2 | 2 | 1 | 1 | yes |
| fa_1 | A+6 | A B CIN a_76_199 a_738_47 a_738_413 a_995_47 | 60 | 33 | 33 | 29 | yes |
| fa_1 | COUT | COUT | 3 | 2 | 2 | 2 | no |
| fa_1 | SUM | SUM | 3 | 4 | 4 | 3 | yes |
| fa_1 | VGND | VGND | 10 | 22 | 12 | 6 | yes |
| fa_1 | VPWR | VPWR | 10 | 22 | 12 | 6 | yes |
| fa_1 | a_382_47 | a_382_47 | 3 | 1 | 1 | 1 | no |
| fa_1 | a_382_413 | a_382_413 | 3 | 1 | 1 | 1 | no |
| a222oi_1 | A1 | A1 | 3 | 1 | 1 | 1 | no |
| a222oi_1 | A2 | A2 | 3 | 1 | 1 | 1 | no |
| a222oi_1 | B1 | B1 | 3 | 1 | 1 | 1 | no |
| a222oi_1 | B2 | B2 | 3 | 1 | 1 | 1 | no |
| a222oi_1 | C1 | C1 | 3 | 1 | 1 | 1 | no |
| a222oi_1 | C2 | C2 | 3 | 1 | 1 | 1 | no |
| a222oi_1 | VGND | VGND | 4 | 8 | 7 | 4 | yes |
| a222oi_1 | VPWR | VPWR | 3 | 1 | 1 | 1 | no |
| a222oi_1 | Y+2 | Y a_109_297 a_311_297 | 26 | 7 | 7 | 7 | no |
| ebufn_2 | A | A | 3 | 2 | 2 | 2 | no |
| ebufn_2 | TE_B | TE_B | 5 | 3 | 3 | 3 | no |
| ebufn_2 | VGND | VGND | 5 | 3 | 3 | 3 | no |
| ebufn_2 | VPWR | VPWR | 5 | 3 | 3 | 3 | no |
| ebufn_2 | Z | Z | 5 | 4 | 4 | 3 | yes |
| ebufn_2 | a_27_47+3 | a_27_47 a_214_47 a_320_309 a_392_47 | 24 | 12 | 12 | 11 | yes |
| sdfxtp_1 | CLK | CLK | 3 | 1 | 1 | 1 | no |
| sdfxtp_1 | D | D | 3 | 1 | 1 | 1 | no |
| sdfxtp_1 | Q | Q | 3 | 4 | 4 | 3 | yes |
| sdfxtp_1 | SCD | SCD | 3 | 1 | 1 | 1 | no |
| sdfxtp_1 | SCE+8 | SCE a_27_47 a_193_47 a_299_47 a_556_369 a_933_413 a_1092_183 a_1349_413 a_1520_315 | 68 | 35 | 35 | 34 | yes |
| sdfxtp_1 | VGND | VGND | 11 | 38 | 14 | 7 | yes |
| sdfxtp_1 | VPWR | VPWR | 11 | 39 | 14 | 7 | yes |
| buf_8 | A | A | 7 | 8 | 8 | 4 | yes |
| buf_8 | VGND | VGND | 12 | 23 | 14 | 7 | yes |
| buf_8 | VPWR | VPWR | 12 | 26 | 14 | 7 | yes |
| buf_8 | X+1 | X a_27_47 | 43 | 40 | 34 | 21 | yes |
| inv_1 | A | A | 3 | 1 | 1 | 1 | no |
| inv_1 | Y | Y | 3 | 1 | 1 | 1 | no |
| nand2_1 | A | A | 3 | 1 | 1 | 1 | no |
| nand2_1 | B | B | 3 | 1 | 1 | 1 | no |
| nand2_1 | VPWR | VPWR | 3 | 1 | 1 | 1 | no |
| nand2_1 | Y | Y | 4 | 2 | 2 | 2 | no |
| dfxtp_1 | CLK | CLK | 3 | 1 | 1 | 1 | no |
| dfxtp_1 | D | D | 3 | 1 | 1 | 1 | no |
| dfxtp_1 | Q+7 | Q a_27_47 a_193_47 a_381_47 a_466_413 a_634_159 a_891_413 a_1059_315 | 54 | 29 | 29 | 28 | yes |
| dfxtp_1 | VGND | VGND | 9 | 27 | 12 | 6 | yes |
| dfxtp_1 | VPWR | VPWR | 9 | 28 | 12 | 6 | yes |

## Failed networks

No network failed.

## Error histograms

The histograms below count the errors of every checked network by decade.

```text
Errors of the 60 checked networks, cells and cases, binned by decade.

Level-one moment errors beyond the k matched blocks, 120 errors, 4 of them zero.
decade          count
zero            4      ####
1e-17 .. 1e-16  1      #
1e-16 .. 1e-15  38     ######################################
1e-15 .. 1e-14  36     ####################################
1e-14 .. 1e-13  17     #################
1e-13 .. 1e-12  16     ################
1e-12 .. 1e-11  6      ######
1e-11 .. 1e-10  0
1e-10 .. 1e-9   2      ##

Final moment errors beyond DC and the first moment, 120 errors, 4 of them zero.
decade          count
zero            4      ####
1e-17 .. 1e-16  1      #
1e-16 .. 1e-15  38     ######################################
1e-15 .. 1e-14  17     #################
1e-14 .. 1e-13  1      #
1e-13 .. 1e-12  3      ###
1e-12 .. 1e-11  2      ##
1e-11 .. 1e-10  0
1e-10 .. 1e-9   0
1e-9 .. 1e-8    1      #
1e-8 .. 1e-7    0
1e-7 .. 1e-6    1      #
1e-6 .. 1e-5    2      ##
1e-5 .. 1e-4    2      ##
1e-4 .. 1e-3    4      ####
1e-3 .. 1e-2    4      ####
1e-2 .. 1e-1    20     ####################
1e-1 .. 1e0     20     ####################

Pole errors of the final models, 461 errors, 14 of them zero.
Each # stands for up to 3 errors.
decade          count
zero            14     #####
1e-16 .. 1e-15  36     ############
1e-15 .. 1e-14  16     ######
1e-14 .. 1e-13  3      #
1e-13 .. 1e-12  3      #
1e-12 .. 1e-11  15     #####
1e-11 .. 1e-10  5      ##
1e-10 .. 1e-9   6      ##
1e-9 .. 1e-8    7      ###
1e-8 .. 1e-7    5      ##
1e-7 .. 1e-6    10     ####
1e-6 .. 1e-5    13     #####
1e-5 .. 1e-4    25     #########
1e-4 .. 1e-3    62     #####################
1e-3 .. 1e-2    94     ################################
1e-2 .. 1e-1    119    ########################################
1e-1 .. 1e0     26     #########
1e0 .. 1e1      0
1e1 .. 1e2      1      #
1e2 .. 1e3      1      #
```
