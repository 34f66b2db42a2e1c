# QA of the shipped sky130hd tables on RC nets

The rows come from the run `reliq qa sky130hd, 2026-12-20 13:25:07 UTC, commit fc45577, case inputs f156e343be67`.

A point is one simulated case: a cell, arc, side state, input edge, net and input slew. A row is one line of points.csv, the delay or the slew at one pin of a point. Every error is STA minus ngspice: OpenSTA with the shipped Liberty against ngspice with the transistor cell into the full net and transistor receivers, in % of the ngspice value. A worst is the error of largest magnitude with its sign, and a median is signed. Worsts, medians and histograms are taken per output edge. A point reported apart is counted only in the apart column and listed at the end, and its rows enter no worst, median or histogram.

The verdict of a row says whether the table, the load model, both or neither are past the bound (the larger of 5 % of the ngspice value and 2 ps). The table part is split into the driver's tables and the receivers' capacitance, and the load-model part into the net and the receivers' model, and each part is judged on its own. The part columns count the rows in which that part is past the bound. A row is undetermined when the measured table's own error at C_eff exceeds a fifth of the bound or its arc did not pass signoff's arcs check.

## Verdicts

| cell | output | points | rows | agree | table | load model | both | undetermined | apart | driver table | receiver capacitance | net | receiver model | delay median | slew median |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_4 | fall | 66 | 408 | 54 | 258 | 6 | 90 | 0 | 0 | 348 | 0 | 46 | 60 | -6.10 | +11.0 |
| sky130_fd_sc_hd__ebufn_4 | rise | 66 | 408 | 29 | 203 | 2 | 174 | 0 | 0 | 377 | 6 | 144 | 32 | +29.1 | +24.4 |
| sky130_fd_sc_hd__fa_1 | fall | 648 | 4212 | 0 | 3164 | 0 | 1003 | 45 | 0 | 4167 | 0 | 85 | 971 | +29.4 | +22.7 |
| sky130_fd_sc_hd__fa_1 | rise | 648 | 4212 | 729 | 3170 | 6 | 307 | 0 | 0 | 3477 | 0 | 0 | 313 | -0.979 | -29.1 |
| sky130_fd_sc_hd__inv_1 | fall | 36 | 234 | 11 | 117 | 3 | 96 | 7 | 0 | 213 | 66 | 4 | 97 | +31.6 | +53.3 |
| sky130_fd_sc_hd__inv_1 | rise | 36 | 234 | 7 | 187 | 0 | 40 | 0 | 0 | 227 | 0 | 0 | 40 | -31.5 | -41.0 |
| sky130_fd_sc_hd__mux2i_1 | fall | 216 | 1404 | 61 | 742 | 21 | 580 | 0 | 0 | 1322 | 478 | 12 | 597 | +40.9 | +57.5 |
| sky130_fd_sc_hd__mux2i_1 | rise | 216 | 1404 | 78 | 1090 | 6 | 230 | 0 | 0 | 1320 | 0 | 0 | 236 | +5.54 | -2.93 |
| sky130_fd_sc_hd__nand2_1 | fall | 72 | 468 | 13 | 223 | 16 | 207 | 9 | 0 | 430 | 161 | 0 | 223 | +35.6 | +49.2 |
| sky130_fd_sc_hd__nand2_1 | rise | 72 | 468 | 13 | 365 | 0 | 80 | 10 | 0 | 445 | 0 | 0 | 80 | -18.2 | -27.0 |
| all cells | both | 2076 | 13452 | 995 | 9519 | 60 | 2807 | 71 | 0 | 12326 | 711 | 291 | 2649 | - | - |

## Nets of each cell

| cell | nets |
|---|---|
| sky130_fd_sc_hd__ebufn_4 | comb_ebufn, coupled_a_ebufn, coupled_b_ebufn, fork_ebufn, inline_ebufn, line_long_ebufn, line_short_ebufn, near_far_ebufn, tree_r1_ebufn, tree_r2_ebufn, two_pin_ebufn |
| sky130_fd_sc_hd__fa_1 | comb, comb_mixed, coupled_a, coupled_b, fork, inline, line_long, line_short, near_far, tree_r1, tree_r2, two_pin |
| sky130_fd_sc_hd__inv_1 | comb, comb_mixed, coupled_a, coupled_b, fork, inline, line_long, line_short, near_far, tree_r1, tree_r2, two_pin |
| sky130_fd_sc_hd__mux2i_1 | comb, comb_mixed, coupled_a, coupled_b, fork, inline, line_long, line_short, near_far, tree_r1, tree_r2, two_pin |
| sky130_fd_sc_hd__nand2_1 | comb, comb_mixed, coupled_a, coupled_b, fork, inline, line_long, line_short, near_far, tree_r1, tree_r2, two_pin |

## Three-state outputs

OpenSTA adds a three-state output's own capacitance to the load of every arc of that output. Both libraries index the Z tables by the external load plus this capacitance, so it does not move ebufn_4's own arcs. It is the load that an off ebufn_4 puts on a net that another cell drives. The measured value is charge over swing with the driver off (the enable input in its off state), 100 ns after the edge, the mean over the states of the function's inputs.

| cell | pin | shipped (fF) | measured rise (fF) | measured fall (fF) | shipped against measured mean (%) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_4 | Z | 4.661 | 7.756 | 7.684 | -39.6 |

## Kits side by side

Each kit's figures come from the last full run of that kit, named below the table.

| kit | output | cells | points | rows | agree | table | load model | both | undetermined | apart | delay worst | delay median | slew worst | slew median |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| asap7 | fall | 3 | 144 | 936 | 635 | 96 | 49 | 6 | 48 | 102 | +28.2 | -1.04 | -24.3 | -1.15 |
| asap7 | rise | 3 | 144 | 936 | 662 | 53 | 48 | 1 | 14 | 158 | +22.0 | +0.174 | -26.0 | -0.663 |
| sg13g2 | fall | 4 | 897 | 5820 | 3192 | 2248 | 250 | 90 | 40 | 0 | +15.9 | +3.37 | -20.9 | -1.27 |
| sg13g2 | rise | 4 | 897 | 5820 | 3975 | 1523 | 222 | 85 | 15 | 0 | -21.1 | +2.45 | -30.9 | -5.37 |
| sky130hd | fall | 5 | 1038 | 6726 | 139 | 4504 | 46 | 1976 | 61 | 0 | +139 | +29.6 | +83.8 | +23.9 |
| sky130hd | rise | 5 | 1038 | 6726 | 856 | 5015 | 14 | 831 | 10 | 0 | +41.7 | -1.30 | -45.0 | -28.2 |

- asap7: `reliq qa asap7, 2026-12-20 12:55:15 UTC, commit 6d70ddc, case inputs f5f7eb5f10a7`
- sg13g2: `reliq qa sg13g2, 2026-12-20 12:46:55 UTC, commit 6d70ddc, case inputs 6a1a395a834e`
- sky130hd: `reliq qa sky130hd, 2026-12-20 13:25:07 UTC, commit fc45577, case inputs f156e343be67`

## Worst rows

The row of largest total error in each cell, output edge and quantity, with its parts in ps. The total is the sum of the four parts and the reference.

| cell | output | quantity | arc | state | net | slew (ps) | pin | truth (ps) | total (%) | total (ps) | driver table | receiver capacitance | net | receiver model | reference (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_4 | fall | delay | TE_B-Z | `!A` | two_pin_ebufn | 10.0 | u0:Z | 583 | -11.5 | -66.9 | -67.3 | -1.91 | -0.0406 | +2.48 | -0.110 | 29.2 | table |
| sky130_fd_sc_hd__ebufn_4 | fall | slew | TE_B-Z | `!A` | tree_r2_ebufn | 5000 | u5:A | 145 | +34.6 | +50.1 | +46.7 | -0.608 | -9.22 | +13.2 | -0.0339 | 7.24 | both |
| sky130_fd_sc_hd__ebufn_4 | rise | delay | TE_B-Z | `A` | tree_r2_ebufn | 10.0 | u0:Z | 718 | +36.8 | +265 | +235 | -25.7 | -0.0332 | +55.1 | +0.0243 | 35.9 | both |
| sky130_fd_sc_hd__ebufn_4 | rise | slew | A-Z | `-` | two_pin_ebufn | 10.0 | u0:Z | 316 | +32.5 | +103 | +28.7 | -7.07 | +78.7 | +2.41 | +0.00253 | 15.8 | both |
| sky130_fd_sc_hd__fa_1 | fall | delay | CIN-SUM | `A&B` | two_pin | 10.0 | u0:SUM | 1920 | +139 | +2670 | +2670 | -10.3 | +0.0870 | +10.5 | -2.25 | 96.2 | table |
| sky130_fd_sc_hd__fa_1 | fall | slew | CIN-SUM | `A&B` | tree_r1 | 224 | u0:SUM | 293 | +83.8 | +245 | +237 | -8.82 | -0.0101 | +17.4 | -0.463 | 14.6 | both |
| sky130_fd_sc_hd__fa_1 | rise | delay | A-SUM | `!B&!CIN` | two_pin | 10.0 | u0:SUM | 496 | +23.5 | +117 | +103 | -4.92 | +0.188 | +19.0 | -0.311 | 24.8 | table |
| sky130_fd_sc_hd__fa_1 | rise | slew | A-COUT | `B&!CIN` | two_pin | 224 | u1:A | 346 | -33.2 | -115 | -89.0 | -6.08 | -12.5 | -7.31 | +0.138 | 17.3 | table |
| sky130_fd_sc_hd__inv_1 | fall | delay | A-Y | `-` | line_long | 10.0 | u0:Y | 88.5 | +64.9 | +57.4 | +57.5 | -1.60 | +0.955 | +0.620 | -0.00163 | 4.43 | table |
| sky130_fd_sc_hd__inv_1 | fall | slew | A-Y | `-` | tree_r2 | 224 | u5:A | 137 | +61.2 | +83.5 | +80.3 | -17.2 | -1.38 | +21.2 | +0.508 | 6.83 | both |
| sky130_fd_sc_hd__inv_1 | rise | delay | A-Y | `-` | line_long | 10.0 | u0:Y | 772 | -37.7 | -291 | -305 | -3.48 | +2.09 | +15.3 | -0.0413 | 38.6 | table |
| sky130_fd_sc_hd__inv_1 | rise | slew | A-Y | `-` | two_pin | 10.0 | u1:A | 322 | -45.0 | -145 | -123 | -5.18 | -11.7 | -4.96 | -0.00233 | 16.1 | table |
| sky130_fd_sc_hd__mux2i_1 | fall | delay | A1-Y | `A0&S` | two_pin | 10.0 | u0:Y | 79.4 | +79.1 | +62.8 | +63.7 | -5.32 | +0.197 | +4.26 | -0.00453 | 3.97 | both |
| sky130_fd_sc_hd__mux2i_1 | fall | slew | A1-Y | `!A0&S` | tree_r2 | 224 | u5:A | 270 | +67.8 | +183 | +178 | -33.7 | -1.58 | +40.0 | +0.0128 | 13.5 | both |
| sky130_fd_sc_hd__mux2i_1 | rise | delay | A1-Y | `!A0&S` | two_pin | 10.0 | u0:Y | 725 | +41.7 | +302 | +276 | -18.4 | +1.36 | +43.3 | -0.117 | 36.2 | both |
| sky130_fd_sc_hd__mux2i_1 | rise | slew | S-Y | `!A0&A1` | two_pin | 224 | u1:A | 932 | -21.9 | -204 | -136 | -17.1 | -29.3 | -21.0 | -0.283 | 46.6 | table |
| sky130_fd_sc_hd__nand2_1 | fall | delay | A-Y | `B` | inline | 10.0 | u0:Y | 219 | +53.5 | +117 | +118 | -8.47 | +1.51 | +6.03 | -0.00192 | 11.0 | table |
| sky130_fd_sc_hd__nand2_1 | fall | slew | A-Y | `B` | tree_r2 | 224 | u5:A | 263 | +56.7 | +149 | +143 | -32.8 | -1.08 | +39.8 | +0.0161 | 13.1 | both |
| sky130_fd_sc_hd__nand2_1 | rise | delay | B-Y | `A` | line_long | 10.0 | u0:Y | 844 | -23.3 | -197 | -209 | -4.48 | +1.34 | +15.5 | -0.0646 | 42.2 | table |
| sky130_fd_sc_hd__nand2_1 | rise | slew | B-Y | `A` | two_pin | 10.0 | u1:A | 378 | -33.4 | -126 | -101 | -6.34 | -11.8 | -7.65 | -0.0369 | 18.9 | table |

## Arcs of sky130_fd_sc_hd__ebufn_4

| arc | state | output | worst net | driver delay worst | driver delay median | sink delay worst | sink delay median | driver slew worst | driver slew median | sink slew worst | sink slew median | agree | table | load model | both | undetermined | apart |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A-Z | `-` | fall | tree_r2_ebufn | -7.33 | -5.34 | -7.29 | -5.34 | -11.6 | +4.86 | +11.6 | +6.41 | 54 | 115 | 2 | 33 | 0 | 0 |
| A-Z | `-` | rise | tree_r2_ebufn | +35.9 | +29.7 | +35.9 | +30.5 | +32.5 | +25.6 | +31.8 | +24.4 | 0 | 120 | 0 | 84 | 0 | 0 |
| TE_B-Z | `!A` | fall | tree_r2_ebufn | -11.5 | -6.77 | -11.4 | -6.61 | +32.5 | +26.3 | +34.6 | +27.9 | 0 | 143 | 4 | 57 | 0 | 0 |
| TE_B-Z | `A` | rise | tree_r2_ebufn | +36.8 | +26.8 | +36.8 | +26.8 | +30.8 | +25.1 | +29.6 | +23.5 | 29 | 83 | 2 | 90 | 0 | 0 |

## Arcs of sky130_fd_sc_hd__fa_1

| arc | state | output | worst net | driver delay worst | driver delay median | sink delay worst | sink delay median | driver slew worst | driver slew median | sink slew worst | sink slew median | agree | table | load model | both | undetermined | apart |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A-COUT | `!B&CIN` | fall | comb_mixed | +24.5 | +23.8 | +24.5 | +23.9 | +24.1 | +20.0 | +24.1 | +20.0 | 0 | 166 | 0 | 59 | 9 | 0 |
| A-COUT | `!B&CIN` | rise | two_pin | -16.8 | -9.66 | -16.8 | -12.0 | -32.5 | -29.2 | -32.9 | -30.1 | 39 | 173 | 0 | 22 | 0 | 0 |
| A-COUT | `B&!CIN` | fall | two_pin | +27.0 | +26.1 | +27.0 | +26.1 | +25.8 | +20.0 | +25.8 | +20.0 | 0 | 168 | 0 | 57 | 9 | 0 |
| A-COUT | `B&!CIN` | rise | two_pin | -16.8 | -9.36 | -16.8 | -11.9 | -32.8 | -29.3 | -33.2 | -30.1 | 39 | 173 | 0 | 22 | 0 | 0 |
| A-SUM | `!B&!CIN` | fall | two_pin | +31.1 | +29.6 | +31.1 | +29.6 | +24.9 | +20.2 | +24.9 | +21.5 | 0 | 197 | 0 | 37 | 0 | 0 |
| A-SUM | `!B&!CIN` | rise | tree_r2 | +23.5 | -0.889 | +23.5 | -0.418 | -31.4 | -28.1 | -31.4 | -28.9 | 44 | 155 | 0 | 35 | 0 | 0 |
| A-SUM | `!B&CIN` | fall | tree_r2 | +21.4 | +20.5 | +21.4 | +20.6 | +24.0 | +19.3 | +24.3 | +20.7 | 0 | 174 | 0 | 60 | 0 | 0 |
| A-SUM | `!B&CIN` | rise | tree_r2 | +10.9 | +6.11 | +10.9 | +6.19 | -31.7 | -28.4 | -31.7 | -29.1 | 42 | 192 | 0 | 0 | 0 | 0 |
| A-SUM | `B&!CIN` | fall | two_pin | +33.1 | +30.7 | +33.1 | +30.7 | +21.3 | +16.0 | +21.5 | +17.3 | 0 | 172 | 0 | 62 | 0 | 0 |
| A-SUM | `B&!CIN` | rise | tree_r2 | +13.7 | +8.33 | +13.7 | +8.36 | -31.8 | -28.4 | -31.8 | -29.2 | 32 | 202 | 0 | 0 | 0 | 0 |
| A-SUM | `B&CIN` | fall | two_pin | +104 | +94.0 | +104 | +93.8 | +78.1 | +66.2 | +78.1 | +66.5 | 0 | 174 | 0 | 60 | 0 | 0 |
| A-SUM | `B&CIN` | rise | two_pin | -16.7 | -9.96 | -16.7 | -12.1 | -32.4 | -28.7 | -32.8 | -29.4 | 39 | 173 | 0 | 22 | 0 | 0 |
| B-COUT | `!A&CIN` | fall | two_pin | +26.0 | +25.1 | +26.0 | +25.1 | +24.6 | +20.0 | +24.6 | +20.3 | 0 | 168 | 0 | 57 | 9 | 0 |
| B-COUT | `!A&CIN` | rise | tree_r2 | -15.4 | -7.30 | -15.4 | -10.2 | -32.3 | -29.1 | -32.3 | -30.0 | 41 | 171 | 0 | 22 | 0 | 0 |
| B-COUT | `A&!CIN` | fall | two_pin | +41.3 | +37.4 | +41.3 | +37.4 | +27.9 | +19.9 | +27.9 | +20.2 | 0 | 166 | 0 | 59 | 9 | 0 |
| B-COUT | `A&!CIN` | rise | tree_r2 | -14.7 | -5.31 | -14.7 | -8.96 | -32.5 | -29.1 | -32.5 | -30.0 | 41 | 166 | 0 | 27 | 0 | 0 |
| B-SUM | `!A&!CIN` | fall | two_pin | +30.2 | +29.0 | +30.2 | +29.1 | +25.3 | +21.3 | +25.4 | +22.5 | 0 | 197 | 0 | 37 | 0 | 0 |
| B-SUM | `!A&!CIN` | rise | tree_r2 | +16.4 | -1.45 | +16.4 | -2.94 | -31.2 | -27.8 | -31.2 | -28.2 | 40 | 159 | 3 | 32 | 0 | 0 |
| B-SUM | `!A&CIN` | fall | two_pin | +31.2 | +29.8 | +31.2 | +29.8 | +29.1 | +24.5 | +29.2 | +25.7 | 0 | 174 | 0 | 60 | 0 | 0 |
| B-SUM | `!A&CIN` | rise | tree_r2 | +11.1 | +5.97 | +11.1 | +6.07 | -31.7 | -28.3 | -31.7 | -28.8 | 47 | 187 | 0 | 0 | 0 | 0 |
| B-SUM | `A&!CIN` | fall | two_pin | +55.3 | +51.2 | +55.3 | +51.0 | +29.0 | +23.3 | +29.0 | +24.1 | 0 | 172 | 0 | 62 | 0 | 0 |
| B-SUM | `A&!CIN` | rise | tree_r2 | +21.6 | +13.6 | +21.6 | +13.7 | -31.9 | -28.6 | -31.9 | -29.0 | 5 | 229 | 0 | 0 | 0 | 0 |
| B-SUM | `A&CIN` | fall | two_pin | +114 | +102 | +114 | +102 | +81.2 | +69.9 | +81.2 | +70.6 | 0 | 174 | 0 | 60 | 0 | 0 |
| B-SUM | `A&CIN` | rise | two_pin | -17.2 | -10.7 | -17.2 | -12.7 | -32.4 | -28.5 | -32.8 | -29.0 | 39 | 173 | 0 | 22 | 0 | 0 |
| CIN-COUT | `!A&B` | fall | comb_mixed | +25.6 | +24.5 | +25.6 | +24.6 | +24.4 | +19.9 | +24.4 | +20.2 | 0 | 168 | 0 | 57 | 9 | 0 |
| CIN-COUT | `!A&B` | rise | tree_r2 | -15.7 | -7.91 | -15.7 | -10.5 | -32.2 | -29.0 | -32.2 | -30.0 | 41 | 166 | 0 | 27 | 0 | 0 |
| CIN-COUT | `A&!B` | fall | two_pin | +35.8 | +33.6 | +35.8 | +33.6 | +25.2 | +19.4 | +25.2 | +19.4 | 0 | 176 | 0 | 58 | 0 | 0 |
| CIN-COUT | `A&!B` | rise | tree_r2 | -14.7 | -5.89 | -14.7 | -9.04 | -32.3 | -29.1 | -32.3 | -30.1 | 45 | 162 | 0 | 27 | 0 | 0 |
| CIN-SUM | `!A&!B` | fall | two_pin | +29.7 | +28.7 | +29.7 | +28.7 | +25.2 | +21.1 | +25.3 | +22.0 | 0 | 197 | 0 | 37 | 0 | 0 |
| CIN-SUM | `!A&!B` | rise | tree_r2 | -12.0 | -4.39 | -12.0 | -6.08 | -31.4 | -28.1 | -31.4 | -28.7 | 48 | 156 | 3 | 27 | 0 | 0 |
| CIN-SUM | `!A&B` | fall | two_pin | +31.0 | +29.5 | +31.0 | +29.5 | +29.1 | +24.5 | +29.1 | +26.1 | 0 | 174 | 0 | 60 | 0 | 0 |
| CIN-SUM | `!A&B` | rise | tree_r2 | +10.5 | +5.18 | +10.5 | +5.24 | -31.7 | -28.5 | -31.7 | -29.3 | 90 | 144 | 0 | 0 | 0 | 0 |
| CIN-SUM | `A&!B` | fall | two_pin | +42.2 | +39.5 | +42.2 | +39.5 | +31.1 | +26.4 | +31.1 | +27.9 | 0 | 176 | 0 | 58 | 0 | 0 |
| CIN-SUM | `A&!B` | rise | tree_r2 | +16.7 | +10.1 | +16.7 | +10.1 | -31.9 | -28.7 | -31.9 | -29.5 | 18 | 216 | 0 | 0 | 0 | 0 |
| CIN-SUM | `A&B` | fall | two_pin | +139 | +120 | +139 | +119 | +83.8 | +65.7 | +83.8 | +66.6 | 0 | 171 | 0 | 63 | 0 | 0 |
| CIN-SUM | `A&B` | rise | two_pin | -17.3 | -11.0 | -17.3 | -12.8 | -32.4 | -29.0 | -32.8 | -29.5 | 39 | 173 | 0 | 22 | 0 | 0 |

## Arcs of sky130_fd_sc_hd__inv_1

| arc | state | output | worst net | driver delay worst | driver delay median | sink delay worst | sink delay median | driver slew worst | driver slew median | sink slew worst | sink slew median | agree | table | load model | both | undetermined | apart |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A-Y | `-` | fall | line_long | +64.9 | +31.9 | +54.6 | +31.5 | +60.9 | +52.3 | +61.2 | +54.9 | 11 | 117 | 3 | 96 | 7 | 0 |
| A-Y | `-` | rise | two_pin | -37.7 | -32.0 | -36.9 | -31.5 | -44.7 | -40.9 | -45.0 | -41.0 | 7 | 187 | 0 | 40 | 0 | 0 |

## Arcs of sky130_fd_sc_hd__mux2i_1

| arc | state | output | worst net | driver delay worst | driver delay median | sink delay worst | sink delay median | driver slew worst | driver slew median | sink slew worst | sink slew median | agree | table | load model | both | undetermined | apart |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A0-Y | `!A1&!S` | fall | tree_r2 | +64.8 | +42.4 | +60.7 | +42.1 | +66.5 | +58.4 | +66.7 | +59.5 | 0 | 122 | 2 | 110 | 0 | 0 |
| A0-Y | `!A1&!S` | rise | tree_r2 | +12.2 | -2.57 | +12.2 | -1.80 | -15.3 | -11.3 | -15.3 | -12.7 | 52 | 140 | 6 | 36 | 0 | 0 |
| A0-Y | `A1&!S` | fall | two_pin | +75.5 | +46.4 | +74.6 | +46.3 | +59.8 | +52.2 | +59.8 | +53.6 | 26 | 115 | 6 | 87 | 0 | 0 |
| A0-Y | `A1&!S` | rise | two_pin | -12.1 | -9.22 | -12.1 | -9.05 | -21.7 | -14.5 | -21.7 | -15.7 | 2 | 194 | 0 | 38 | 0 | 0 |
| A1-Y | `!A0&S` | fall | tree_r2 | +65.1 | +43.3 | +61.0 | +43.0 | +67.6 | +59.5 | +67.8 | +60.7 | 0 | 128 | 2 | 104 | 0 | 0 |
| A1-Y | `!A0&S` | rise | two_pin | +41.7 | +23.4 | +41.7 | +24.1 | +16.5 | +13.7 | +16.5 | +12.1 | 0 | 192 | 0 | 42 | 0 | 0 |
| A1-Y | `A0&S` | fall | two_pin | +79.1 | +48.9 | +78.2 | +48.7 | +63.2 | +54.6 | +63.2 | +56.0 | 26 | 115 | 6 | 87 | 0 | 0 |
| A1-Y | `A0&S` | rise | tree_r2 | +18.4 | +13.3 | +18.4 | +13.8 | +13.1 | +9.66 | +13.1 | +8.90 | 24 | 172 | 0 | 38 | 0 | 0 |
| S-Y | `!A0&A1` | fall | tree_r2 | +65.9 | +45.3 | +61.9 | +44.9 | +67.4 | +59.4 | +67.6 | +60.5 | 2 | 121 | 5 | 106 | 0 | 0 |
| S-Y | `!A0&A1` | rise | two_pin | -11.8 | -9.08 | -11.7 | -8.71 | -21.9 | -14.7 | -21.9 | -15.7 | 0 | 196 | 0 | 38 | 0 | 0 |
| S-Y | `A0&!A1` | fall | tree_r2 | +12.4 | -0.922 | +12.4 | +4.74 | +63.5 | +56.8 | +63.7 | +59.6 | 7 | 141 | 0 | 86 | 0 | 0 |
| S-Y | `A0&!A1` | rise | two_pin | +29.3 | +18.1 | +29.3 | +18.4 | +12.9 | +9.56 | +12.9 | +8.91 | 0 | 196 | 0 | 38 | 0 | 0 |

## Arcs of sky130_fd_sc_hd__nand2_1

| arc | state | output | worst net | driver delay worst | driver delay median | sink delay worst | sink delay median | driver slew worst | driver slew median | sink slew worst | sink slew median | agree | table | load model | both | undetermined | apart |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A-Y | `B` | fall | tree_r2 | +53.5 | +35.2 | +50.3 | +34.9 | +56.6 | +47.6 | +56.7 | +49.4 | 11 | 105 | 11 | 101 | 6 | 0 |
| A-Y | `B` | rise | two_pin | -22.6 | -18.1 | -22.1 | -18.0 | -32.3 | -26.8 | -32.7 | -27.0 | 6 | 183 | 0 | 40 | 5 | 0 |
| B-Y | `A` | fall | tree_r2 | +52.4 | +36.6 | +49.3 | +36.3 | +56.4 | +47.5 | +56.6 | +49.6 | 2 | 118 | 5 | 106 | 3 | 0 |
| B-Y | `A` | rise | two_pin | -23.3 | -18.7 | -22.6 | -18.4 | -33.0 | -27.1 | -33.4 | -27.2 | 7 | 182 | 0 | 40 | 5 | 0 |

## Histograms

Each histogram counts the rows of one quantity and output edge by their total error (STA minus ngspice, in % of ngspice). The bins reach the worst value, and a value on a bin edge is counted in the bin above the edge.

### Delay, output fall

| error (%) | rows | |
|---|---|---|
| -20 to -10 | 16 | `#` |
| -10 to 0 | 241 | `##########` |
| 0 to 10 | 56 | `###` |
| 10 to 20 | 477 | `####################` |
| 20 to 30 | 1000 | `########################################` |
| 30 to 40 | 625 | `#########################` |
| 40 to 50 | 399 | `################` |
| 50 to 60 | 199 | `########` |
| 60 to 70 | 94 | `####` |
| 70 to 80 | 22 | `#` |
| 80 to 90 | 0 |  |
| 90 to 100 | 46 | `##` |
| 100 to 110 | 97 | `####` |
| 110 to 120 | 38 | `##` |
| 120 to 130 | 21 | `#` |
| 130 to 140 | 32 | `##` |

### Delay, output rise

| error (%) | rows | |
|---|---|---|
| -40 to -30 | 65 | `###` |
| -30 to -20 | 79 | `####` |
| -20 to -10 | 751 | `##################################` |
| -10 to 0 | 903 | `########################################` |
| 0 to 10 | 907 | `########################################` |
| 10 to 20 | 354 | `################` |
| 20 to 30 | 206 | `##########` |
| 30 to 40 | 96 | `#####` |
| 40 to 50 | 2 | `#` |

### Slew, output fall

| error (%) | rows | |
|---|---|---|
| -30 to -20 | 2 | `#` |
| -20 to -10 | 10 | `#` |
| -10 to 0 | 42 | `##` |
| 0 to 10 | 268 | `#########` |
| 10 to 20 | 709 | `########################` |
| 20 to 30 | 1200 | `########################################` |
| 30 to 40 | 50 | `##` |
| 40 to 50 | 84 | `###` |
| 50 to 60 | 395 | `##############` |
| 60 to 70 | 463 | `################` |
| 70 to 80 | 115 | `####` |
| 80 to 90 | 25 | `#` |

### Slew, output rise

| error (%) | rows | |
|---|---|---|
| -50 to -40 | 74 | `##` |
| -40 to -30 | 779 | `#####################` |
| -30 to -20 | 1510 | `########################################` |
| -20 to -10 | 409 | `###########` |
| -10 to 0 | 21 | `#` |
| 0 to 10 | 173 | `#####` |
| 10 to 20 | 214 | `######` |
| 20 to 30 | 173 | `#####` |
| 30 to 40 | 10 | `#` |

## Points reported apart

No point is reported apart.
