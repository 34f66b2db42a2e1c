# QA of the shipped sky130hd tables on RC nets

The rows come from the run `reliq qa sky130hd, 2026-12-20 10:50:04 UTC, commit 63ec67c, case inputs 92ac0e1b92dc`.

A point is one simulated case: a cell, arc, side state, input edge, net and input slew. A row is one line of points.csv, the delay or the slew at one pin of a point. Every error is STA minus ngspice: OpenSTA with the shipped Liberty against ngspice with the transistor cell into the full net and transistor receivers, in % of the ngspice value. A worst is the error of largest magnitude with its sign, and a median is signed. Worsts, medians and histograms are taken per output edge. A point reported apart is counted only in the apart column and listed at the end, and its rows enter no worst, median or histogram.

The verdict of a row says whether the table, the load model, both or neither are past the bound (the larger of 5 % of the ngspice value and 2 ps). The table part is split into the driver's tables and the receivers' capacitance, and the load-model part into the net and the receivers' model, and each part is judged on its own. The part columns count the rows in which that part is past the bound. A row is undetermined when the measured table's own error at C_eff exceeds a fifth of the bound or its arc did not pass signoff's arcs check.

## Verdicts

| cell | output | points | rows | agree | table | load model | both | undetermined | apart | driver table | receiver capacitance | net | receiver model | delay median | slew median |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_4 | fall | 66 | 408 | 54 | 258 | 6 | 90 | 0 | 0 | 348 | 0 | 46 | 60 | -6.10 | +11.0 |
| sky130_fd_sc_hd__ebufn_4 | rise | 66 | 408 | 29 | 203 | 2 | 174 | 0 | 0 | 377 | 6 | 144 | 32 | +29.1 | +24.4 |
| sky130_fd_sc_hd__inv_1 | fall | 33 | 204 | 11 | 107 | 3 | 76 | 7 | 0 | 183 | 51 | 4 | 77 | +31.5 | +53.0 |
| sky130_fd_sc_hd__inv_1 | rise | 33 | 204 | 7 | 167 | 0 | 30 | 0 | 0 | 197 | 0 | 0 | 30 | -31.5 | -41.0 |
| sky130_fd_sc_hd__mux2i_1 | fall | 198 | 1224 | 51 | 677 | 21 | 475 | 0 | 0 | 1152 | 363 | 12 | 492 | +40.3 | +57.1 |
| sky130_fd_sc_hd__mux2i_1 | rise | 198 | 1224 | 73 | 975 | 6 | 170 | 0 | 0 | 1145 | 0 | 0 | 176 | +5.54 | -2.93 |
| sky130_fd_sc_hd__nand2_1 | fall | 66 | 408 | 13 | 203 | 16 | 167 | 9 | 0 | 370 | 121 | 0 | 183 | +35.5 | +48.5 |
| sky130_fd_sc_hd__nand2_1 | rise | 66 | 408 | 13 | 325 | 0 | 60 | 10 | 0 | 385 | 0 | 0 | 60 | -18.1 | -27.0 |
| all cells | both | 726 | 4488 | 251 | 2915 | 54 | 1242 | 26 | 0 | 4157 | 541 | 206 | 1110 | - | - |

## Nets of each cell

| cell | nets |
|---|---|
| sky130_fd_sc_hd__ebufn_4 | comb_ebufn, coupled_a_ebufn, coupled_b_ebufn, fork_ebufn, inline_ebufn, line_long_ebufn, line_short_ebufn, near_far_ebufn, tree_r1_ebufn, tree_r2_ebufn, two_pin_ebufn |
| sky130_fd_sc_hd__inv_1 | comb, coupled_a, coupled_b, fork, inline, line_long, line_short, near_far, tree_r1, tree_r2, two_pin |
| sky130_fd_sc_hd__mux2i_1 | comb, coupled_a, coupled_b, fork, inline, line_long, line_short, near_far, tree_r1, tree_r2, two_pin |
| sky130_fd_sc_hd__nand2_1 | comb, coupled_a, coupled_b, fork, inline, line_long, line_short, near_far, tree_r1, tree_r2, two_pin |

## Three-state outputs

OpenSTA adds a three-state output's own capacitance to the load of every arc of that output, so a shipped value that differs from the transistor pin shifts every such arc by the difference. The measured value is charge over swing with the driver off (the enable input in its off state), 100 ns after the edge, the mean over the states of the function's inputs.

| cell | pin | shipped (fF) | measured rise (fF) | measured fall (fF) | shipped against measured mean (%) |
|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_4 | Z | 4.661 | 7.756 | 7.684 | -39.6 |

## Kits side by side

Each kit's figures come from the last full run of that kit, named below the table.

| kit | output | cells | points | rows | agree | table | load model | both | undetermined | apart | delay worst | delay median | slew worst | slew median |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130hd | fall | 4 | 363 | 2244 | 129 | 1245 | 46 | 808 | 16 | 0 | +79.1 | +30.7 | +67.8 | +49.6 |
| sky130hd | rise | 4 | 363 | 2244 | 122 | 1670 | 8 | 434 | 10 | 0 | +41.7 | -2.47 | -45.0 | -10.6 |

- sky130hd: `reliq qa sky130hd, 2026-12-20 10:50:04 UTC, commit 63ec67c, case inputs 92ac0e1b92dc`

## Worst rows

The row of largest total error in each cell, output edge and quantity, with its parts in ps. The total is the sum of the four parts and the reference.

| cell | output | quantity | arc | state | net | slew (ps) | pin | truth (ps) | total (%) | total (ps) | driver table | receiver capacitance | net | receiver model | reference (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__ebufn_4 | fall | delay | TE_B-Z | `!A` | two_pin_ebufn | 10.0 | u0:Z | 583 | -11.5 | -66.9 | -67.3 | -1.91 | -0.0406 | +2.48 | -0.110 | 29.2 | table |
| sky130_fd_sc_hd__ebufn_4 | fall | slew | TE_B-Z | `!A` | tree_r2_ebufn | 5000 | u5:A | 145 | +34.6 | +50.1 | +46.7 | -0.608 | -9.22 | +13.2 | -0.0339 | 7.24 | both |
| sky130_fd_sc_hd__ebufn_4 | rise | delay | TE_B-Z | `A` | tree_r2_ebufn | 10.0 | u0:Z | 718 | +36.8 | +265 | +235 | -25.7 | -0.0332 | +55.1 | +0.0243 | 35.9 | both |
| sky130_fd_sc_hd__ebufn_4 | rise | slew | A-Z | `-` | two_pin_ebufn | 10.0 | u0:Z | 316 | +32.5 | +103 | +28.7 | -7.07 | +78.7 | +2.41 | +0.00253 | 15.8 | both |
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

## Arcs of sky130_fd_sc_hd__inv_1

| arc | state | output | worst net | driver delay worst | driver delay median | sink delay worst | sink delay median | driver slew worst | driver slew median | sink slew worst | sink slew median | agree | table | load model | both | undetermined | apart |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A-Y | `-` | fall | line_long | +64.9 | +32.0 | +54.6 | +31.1 | +60.9 | +51.9 | +61.2 | +54.2 | 11 | 107 | 3 | 76 | 7 | 0 |
| A-Y | `-` | rise | two_pin | -37.7 | -32.5 | -36.9 | -31.4 | -44.7 | -40.8 | -45.0 | -41.0 | 7 | 167 | 0 | 30 | 0 | 0 |

## Arcs of sky130_fd_sc_hd__mux2i_1

| arc | state | output | worst net | driver delay worst | driver delay median | sink delay worst | sink delay median | driver slew worst | driver slew median | sink slew worst | sink slew median | agree | table | load model | both | undetermined | apart |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A0-Y | `!A1&!S` | fall | tree_r2 | +64.8 | +42.2 | +60.7 | +41.9 | +66.5 | +58.2 | +66.7 | +59.3 | 0 | 112 | 2 | 90 | 0 | 0 |
| A0-Y | `!A1&!S` | rise | tree_r2 | +12.2 | -2.64 | +12.2 | -1.70 | -15.3 | -11.2 | -15.3 | -12.0 | 47 | 125 | 6 | 26 | 0 | 0 |
| A0-Y | `A1&!S` | fall | two_pin | +75.5 | +46.4 | +74.6 | +45.9 | +59.8 | +51.9 | +59.8 | +53.4 | 21 | 105 | 6 | 72 | 0 | 0 |
| A0-Y | `A1&!S` | rise | two_pin | -12.1 | -10.1 | -12.1 | -9.05 | -21.7 | -14.2 | -21.7 | -15.2 | 2 | 174 | 0 | 28 | 0 | 0 |
| A1-Y | `!A0&S` | fall | tree_r2 | +65.1 | +43.1 | +61.0 | +42.8 | +67.6 | +59.5 | +67.8 | +60.7 | 0 | 118 | 2 | 84 | 0 | 0 |
| A1-Y | `!A0&S` | rise | two_pin | +41.7 | +23.1 | +41.7 | +23.5 | +16.5 | +14.5 | +16.5 | +12.9 | 0 | 172 | 0 | 32 | 0 | 0 |
| A1-Y | `A0&S` | fall | two_pin | +79.1 | +48.8 | +78.2 | +48.4 | +63.2 | +54.3 | +63.2 | +56.0 | 21 | 105 | 6 | 72 | 0 | 0 |
| A1-Y | `A0&S` | rise | tree_r2 | +18.4 | +12.9 | +18.4 | +13.7 | +13.1 | +10.2 | +13.1 | +8.93 | 24 | 152 | 0 | 28 | 0 | 0 |
| S-Y | `!A0&A1` | fall | tree_r2 | +65.9 | +45.2 | +61.9 | +44.8 | +67.4 | +59.3 | +67.6 | +60.5 | 2 | 111 | 5 | 86 | 0 | 0 |
| S-Y | `!A0&A1` | rise | two_pin | -11.8 | -9.86 | -11.7 | -8.71 | -21.9 | -14.6 | -21.9 | -15.5 | 0 | 176 | 0 | 28 | 0 | 0 |
| S-Y | `A0&!A1` | fall | tree_r2 | +12.4 | -4.90 | +12.4 | +4.70 | +63.5 | +56.7 | +63.7 | +58.0 | 7 | 126 | 0 | 71 | 0 | 0 |
| S-Y | `A0&!A1` | rise | two_pin | +29.3 | +17.9 | +29.3 | +18.4 | +12.9 | +10.1 | +12.9 | +8.94 | 0 | 176 | 0 | 28 | 0 | 0 |

## Arcs of sky130_fd_sc_hd__nand2_1

| arc | state | output | worst net | driver delay worst | driver delay median | sink delay worst | sink delay median | driver slew worst | driver slew median | sink slew worst | sink slew median | agree | table | load model | both | undetermined | apart |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A-Y | `B` | fall | tree_r2 | +53.5 | +35.1 | +50.3 | +34.8 | +56.6 | +47.6 | +56.7 | +49.3 | 11 | 95 | 11 | 81 | 6 | 0 |
| A-Y | `B` | rise | two_pin | -22.6 | -18.1 | -22.1 | -17.9 | -32.3 | -26.8 | -32.7 | -26.8 | 6 | 163 | 0 | 30 | 5 | 0 |
| B-Y | `A` | fall | tree_r2 | +52.4 | +36.5 | +49.3 | +36.2 | +56.4 | +47.3 | +56.6 | +49.5 | 2 | 108 | 5 | 86 | 3 | 0 |
| B-Y | `A` | rise | two_pin | -23.3 | -18.9 | -22.6 | -18.4 | -33.0 | -27.0 | -33.4 | -27.2 | 7 | 162 | 0 | 30 | 5 | 0 |

## Histograms

Each histogram counts the rows of one quantity and output edge by their total error (STA minus ngspice, in % of ngspice). The bins reach the worst value, and a value on a bin edge is counted in the bin above the edge.

### Delay, output fall

| error (%) | rows | |
|---|---|---|
| -20 to -10 | 16 | `###` |
| -10 to 0 | 236 | `########################################` |
| 0 to 10 | 46 | `########` |
| 10 to 20 | 8 | `##` |
| 20 to 30 | 230 | `#######################################` |
| 30 to 40 | 175 | `##############################` |
| 40 to 50 | 201 | `###################################` |
| 50 to 60 | 109 | `###################` |
| 60 to 70 | 79 | `##############` |
| 70 to 80 | 22 | `####` |

### Delay, output rise

| error (%) | rows | |
|---|---|---|
| -40 to -30 | 55 | `#########` |
| -30 to -20 | 74 | `############` |
| -20 to -10 | 193 | `##############################` |
| -10 to 0 | 264 | `########################################` |
| 0 to 10 | 110 | `#################` |
| 10 to 20 | 148 | `#######################` |
| 20 to 30 | 180 | `############################` |
| 30 to 40 | 96 | `###############` |
| 40 to 50 | 2 | `#` |

### Slew, output fall

| error (%) | rows | |
|---|---|---|
| -30 to -20 | 2 | `#` |
| -20 to -10 | 10 | `##` |
| -10 to 0 | 42 | `#####` |
| 0 to 10 | 243 | `#############################` |
| 10 to 20 | 98 | `############` |
| 20 to 30 | 59 | `#######` |
| 30 to 40 | 32 | `####` |
| 40 to 50 | 84 | `##########` |
| 50 to 60 | 340 | `########################################` |
| 60 to 70 | 212 | `#########################` |

### Slew, output rise

| error (%) | rows | |
|---|---|---|
| -50 to -40 | 64 | `########` |
| -40 to -30 | 48 | `######` |
| -30 to -20 | 110 | `#############` |
| -20 to -10 | 354 | `########################################` |
| -10 to 0 | 21 | `###` |
| 0 to 10 | 143 | `#################` |
| 10 to 20 | 199 | `#######################` |
| 20 to 30 | 173 | `####################` |
| 30 to 40 | 10 | `##` |

## Points reported apart

No point is reported apart.
