# QA of the shipped sg13g2 tables on RC nets

The rows come from the run `reliq qa sg13g2, 2026-12-20 07:25:51 UTC, commit 01da938, case inputs 10de48cfeb3d`.

A point is one simulated case: a cell, arc, side state, input edge, net and input slew. A row is one line of points.csv, the delay or the slew at one pin of a point. Every error is STA minus ngspice: OpenSTA with the shipped Liberty against ngspice with the transistor cell into the full net and transistor receivers, in % of the ngspice value. A worst is the error of largest magnitude with its sign, and a median is signed. Worsts, medians and histograms are taken per output edge. A point reported apart is counted only in the apart column and listed at the end, and its rows enter no worst, median or histogram.

The verdict of a row says whether the table, the load model, both or neither are past the bound (the larger of 5 % of the ngspice value and 2 ps). The table part is split into the driver's tables and the receivers' capacitance, and the load-model part into the net and the receivers' model, and each part is judged on its own. The part columns count the rows in which that part is past the bound. A row is undetermined when the measured table's own error at C_eff exceeds a fifth of the bound or its arc did not pass signoff's arcs check.

## Verdicts

| cell | output | points | rows | agree | table | load model | both | undetermined | apart | driver table | receiver capacitance | net | receiver model | delay median | slew median |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a221oi_1 | fall | 693 | 4284 | 2421 | 1603 | 154 | 66 | 40 | 0 | 1669 | 0 | 0 | 220 | +3.23 | -1.45 |
| sg13g2_a221oi_1 | rise | 693 | 4284 | 3070 | 1011 | 150 | 39 | 14 | 0 | 1050 | 0 | 0 | 189 | +2.34 | -5.62 |
| sg13g2_buf_8 | fall | 33 | 204 | 58 | 127 | 8 | 11 | 0 | 0 | 138 | 0 | 13 | 6 | +7.77 | +2.60 |
| sg13g2_buf_8 | rise | 33 | 204 | 61 | 108 | 7 | 27 | 1 | 0 | 135 | 0 | 27 | 7 | +7.79 | +0.346 |
| sg13g2_inv_1 | fall | 33 | 204 | 93 | 94 | 10 | 7 | 0 | 0 | 101 | 0 | 1 | 16 | +3.96 | +1.66 |
| sg13g2_inv_1 | rise | 33 | 204 | 113 | 72 | 16 | 3 | 0 | 0 | 75 | 0 | 0 | 19 | +3.51 | -2.50 |
| sg13g2_nand2_1 | fall | 66 | 408 | 250 | 134 | 18 | 6 | 0 | 0 | 140 | 0 | 0 | 24 | +3.63 | -0.609 |
| sg13g2_nand2_1 | rise | 66 | 408 | 232 | 144 | 26 | 6 | 0 | 0 | 150 | 0 | 0 | 32 | +3.37 | -2.82 |
| all cells | both | 1650 | 10200 | 6298 | 3293 | 389 | 165 | 55 | 0 | 3458 | 0 | 41 | 513 | - | - |

## Nets of each cell

| cell | nets |
|---|---|
| sg13g2_a221oi_1 | comb_a221oi, coupled_a_a221oi, coupled_b_a221oi, fork_a221oi, inline_a221oi, line_long_a221oi, line_short_a221oi, near_far_a221oi, tree_r1_a221oi, tree_r2_a221oi, two_pin_a221oi |
| sg13g2_buf_8 | comb_buf8, coupled_a_buf8, coupled_b_buf8, fork_buf8, inline_buf8, line_long_buf8, line_short_buf8, near_far_buf8, tree_r1_buf8, tree_r2_buf8, two_pin_buf8 |
| sg13g2_inv_1 | comb_a221oi, coupled_a_a221oi, coupled_b_a221oi, fork_a221oi, inline_a221oi, line_long_a221oi, line_short_a221oi, near_far_a221oi, tree_r1_a221oi, tree_r2_a221oi, two_pin_a221oi |
| sg13g2_nand2_1 | comb_a221oi, coupled_a_a221oi, coupled_b_a221oi, fork_a221oi, inline_a221oi, line_long_a221oi, line_short_a221oi, near_far_a221oi, tree_r1_a221oi, tree_r2_a221oi, two_pin_a221oi |

## Kits side by side

Each kit's figures come from the last full run of that kit, named below the table.

| kit | output | cells | points | rows | agree | table | load model | both | undetermined | apart | delay worst | delay median | slew worst | slew median |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| asap7 | fall | 3 | 144 | 936 | 635 | 96 | 49 | 6 | 48 | 102 | +28.2 | -1.04 | -24.3 | -1.15 |
| asap7 | rise | 3 | 144 | 936 | 662 | 53 | 48 | 1 | 14 | 158 | +22.0 | +0.174 | -26.0 | -0.663 |
| sg13g2 | fall | 4 | 825 | 5100 | 2822 | 1958 | 190 | 90 | 40 | 0 | +15.9 | +3.43 | -20.9 | -1.21 |
| sg13g2 | rise | 4 | 825 | 5100 | 3476 | 1335 | 199 | 75 | 15 | 0 | -21.1 | +2.42 | -30.9 | -4.30 |
| sky130hd | fall | 3 | 297 | 1836 | 75 | 987 | 40 | 718 | 16 | 0 | +79.1 | +36.0 | +67.8 | +53.9 |
| sky130hd | rise | 3 | 297 | 1836 | 93 | 1467 | 6 | 260 | 10 | 0 | +41.7 | -6.72 | -45.0 | -13.5 |

- asap7: `reliq qa asap7, 2026-12-20 10:53:10 UTC, commit 5c0091d, case inputs f5f7eb5f10a7`
- sg13g2: `reliq qa sg13g2, 2026-12-20 10:44:40 UTC, commit 5c0091d, case inputs 10de48cfeb3d`
- sky130hd: `reliq qa sky130hd, 2026-12-20 10:38:42 UTC, commit 62c93fc, case inputs 9e163ddec9ba`

## Worst rows

The row of largest total error in each cell, output edge and quantity, with its parts in ps. The total is the sum of the four parts and the reference.

| cell | output | quantity | arc | state | net | slew (ps) | pin | truth (ps) | total (%) | total (ps) | driver table | receiver capacitance | net | receiver model | reference (ps) | bound (ps) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a221oi_1 | fall | delay | C1-Y | `!A1&A2&!B1&B2` | comb_a221oi | 329 | u0:Y | 359 | +14.6 | +52.3 | +46.3 | -5.31 | +0.694 | +10.7 | -0.00566 | 18.0 | table |
| sg13g2_a221oi_1 | fall | slew | C1-Y | `A1&!A2&B1&!B2` | tree_r1_a221oi | 18.6 | u2:A | 120 | -20.9 | -25.0 | -11.4 | -3.34 | -4.31 | -5.89 | -0.0210 | 5.99 | table |
| sg13g2_a221oi_1 | rise | delay | C1-Y | `A1&!A2&B1&!B2` | two_pin_a221oi | 18.6 | u0:Y | 303 | -21.1 | -64.0 | -71.5 | -2.50 | +0.196 | +10.0 | -0.179 | 15.2 | table |
| sg13g2_a221oi_1 | rise | slew | C1-Y | `A1&!A2&B1&!B2` | tree_r1_a221oi | 18.6 | u0:Y | 434 | -30.9 | -134 | -92.3 | -6.73 | -14.6 | -20.8 | -0.0605 | 21.7 | table |
| sg13g2_buf_8 | fall | delay | A-X | `-` | two_pin_buf8 | 18.6 | u1:A | 83.2 | +14.9 | +12.4 | +11.9 | -0.199 | +0.00241 | +0.862 | -0.163 | 4.16 | table |
| sg13g2_buf_8 | fall | slew | A-X | `-` | two_pin_buf8 | 329 | u0:X | 37.6 | +10.5 | +3.94 | +4.16 | -0.180 | -0.0470 | +0.0689 | -0.0556 | 2.00 | table |
| sg13g2_buf_8 | rise | delay | A-X | `-` | two_pin_buf8 | 18.6 | u1:A | 74.6 | +15.7 | +11.7 | +11.1 | -0.139 | +0.00477 | +0.854 | -0.140 | 3.73 | table |
| sg13g2_buf_8 | rise | slew | A-X | `-` | tree_r1_buf8 | 329 | u0:X | 41.4 | +16.9 | +7.00 | +7.55 | -0.282 | -0.493 | +0.177 | +0.0418 | 2.07 | table |
| sg13g2_inv_1 | fall | delay | A-Y | `-` | comb_a221oi | 329 | u0:Y | 347 | +15.9 | +55.1 | +49.1 | -5.33 | +0.536 | +10.7 | +0.00712 | 17.3 | table |
| sg13g2_inv_1 | fall | slew | A-Y | `-` | line_short_a221oi | 329 | u0:Y | 138 | +18.3 | +25.3 | +33.4 | -2.28 | -2.84 | -2.91 | -0.0864 | 6.92 | table |
| sg13g2_inv_1 | rise | delay | A-Y | `-` | comb_a221oi | 329 | u0:Y | 377 | +13.1 | +49.4 | +40.0 | -3.90 | +0.660 | +12.6 | -0.0135 | 18.9 | table |
| sg13g2_inv_1 | rise | slew | A-Y | `-` | tree_r1_a221oi | 2510 | u0:Y | 580 | -13.7 | -79.7 | -16.9 | -8.88 | -14.6 | -37.0 | -2.33 | 29.0 | load model |
| sg13g2_nand2_1 | fall | delay | A-Y | `B` | comb_a221oi | 329 | u0:Y | 501 | +11.2 | +56.2 | +46.2 | -8.94 | +0.422 | +18.6 | -0.00267 | 25.0 | table |
| sg13g2_nand2_1 | fall | slew | A-Y | `B` | inline_a221oi | 2510 | u2:A | 1360 | +14.5 | +197 | +238 | -6.07 | -24.1 | -13.0 | +2.41 | 67.9 | table |
| sg13g2_nand2_1 | rise | delay | B-Y | `A` | comb_a221oi | 329 | u0:Y | 386 | +13.0 | +50.4 | +41.0 | -3.83 | +0.649 | +12.6 | -0.0236 | 19.3 | table |
| sg13g2_nand2_1 | rise | slew | B-Y | `A` | tree_r1_a221oi | 2510 | u2:A | 592 | -15.0 | -89.0 | -25.7 | -7.90 | -19.8 | -34.4 | -1.22 | 29.6 | load model |

## Arcs of sg13g2_a221oi_1

| arc | state | output | worst net | driver delay worst | driver delay median | sink delay worst | sink delay median | driver slew worst | driver slew median | sink slew worst | sink slew median | agree | table | load model | both | undetermined | apart |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A1-Y | `A2&!B1&!B2&!C1` | fall | line_long_a221oi | +11.5 | +4.61 | +11.4 | +4.78 | +14.4 | -1.26 | +14.4 | -1.39 | 124 | 71 | 6 | 3 | 0 | 0 |
| A1-Y | `A2&!B1&!B2&!C1` | rise | tree_r1_a221oi | +7.06 | +3.17 | +7.04 | +3.46 | -14.3 | -3.58 | -14.3 | -3.83 | 181 | 9 | 12 | 0 | 2 | 0 |
| A1-Y | `A2&!B1&B2&!C1` | fall | line_long_a221oi | +11.2 | +4.26 | +11.0 | +4.50 | +14.3 | -1.35 | +14.3 | -1.37 | 122 | 70 | 9 | 3 | 0 | 0 |
| A1-Y | `A2&!B1&B2&!C1` | rise | tree_r1_a221oi | -5.92 | +2.57 | -5.92 | +3.12 | -14.2 | -3.60 | -14.2 | -3.75 | 185 | 7 | 12 | 0 | 0 | 0 |
| A1-Y | `A2&B1&!B2&!C1` | fall | line_long_a221oi | +11.2 | +4.33 | +11.0 | +4.55 | +14.3 | -1.41 | +14.3 | -1.64 | 125 | 70 | 6 | 3 | 0 | 0 |
| A1-Y | `A2&B1&!B2&!C1` | rise | tree_r1_a221oi | +6.77 | +2.86 | +6.75 | +3.44 | -13.5 | -3.53 | -13.5 | -3.80 | 198 | 0 | 6 | 0 | 0 | 0 |
| A2-Y | `A1&!B1&!B2&!C1` | fall | tree_r1_a221oi | +9.43 | +4.32 | +9.30 | +4.35 | -11.9 | -1.73 | -11.9 | -1.83 | 126 | 66 | 9 | 3 | 0 | 0 |
| A2-Y | `A1&!B1&!B2&!C1` | rise | tree_r1_a221oi | +7.27 | +3.00 | +7.25 | +3.39 | -13.5 | -3.91 | -13.5 | -3.97 | 187 | 8 | 9 | 0 | 0 | 0 |
| A2-Y | `A1&!B1&B2&!C1` | fall | tree_r1_a221oi | +9.05 | +3.92 | +8.92 | +3.99 | -12.6 | -1.88 | -12.6 | -2.03 | 130 | 65 | 6 | 3 | 0 | 0 |
| A2-Y | `A1&!B1&B2&!C1` | rise | tree_r1_a221oi | +6.01 | +2.49 | +5.99 | +2.99 | -13.4 | -3.59 | -13.4 | -3.81 | 201 | 0 | 3 | 0 | 0 | 0 |
| A2-Y | `A1&B1&!B2&!C1` | fall | tree_r1_a221oi | +9.06 | +3.96 | +8.92 | +4.17 | -10.6 | -1.90 | -10.7 | -1.90 | 130 | 65 | 6 | 3 | 0 | 0 |
| A2-Y | `A1&B1&!B2&!C1` | rise | tree_r1_a221oi | +6.82 | +2.96 | +6.80 | +3.25 | -12.6 | -3.53 | -12.6 | -3.81 | 201 | 0 | 3 | 0 | 0 | 0 |
| B1-Y | `!A1&!A2&B2&!C1` | fall | tree_r1_a221oi | +10.1 | +2.64 | +9.98 | +2.62 | -15.7 | -1.86 | -15.7 | -1.89 | 121 | 71 | 9 | 3 | 0 | 0 |
| B1-Y | `!A1&!A2&B2&!C1` | rise | tree_r1_a221oi | -9.38 | +2.33 | -9.38 | +2.54 | -14.9 | -3.66 | -14.9 | -3.91 | 164 | 26 | 12 | 0 | 2 | 0 |
| B1-Y | `!A1&A2&B2&!C1` | fall | tree_r1_a221oi | +10.2 | +2.70 | +10.0 | +2.69 | -15.6 | -1.87 | -15.6 | -1.90 | 121 | 71 | 9 | 3 | 0 | 0 |
| B1-Y | `!A1&A2&B2&!C1` | rise | tree_r1_a221oi | -8.78 | +2.40 | -8.78 | +2.51 | -14.2 | -3.57 | -14.2 | -3.73 | 169 | 21 | 12 | 0 | 2 | 0 |
| B1-Y | `A1&!A2&B2&!C1` | fall | line_long_a221oi | +10.2 | +2.81 | +10.0 | +2.80 | +13.9 | -1.86 | +14.0 | -1.99 | 123 | 69 | 9 | 3 | 0 | 0 |
| B1-Y | `A1&!A2&B2&!C1` | rise | tree_r1_a221oi | -6.38 | +2.72 | -6.39 | +2.86 | -13.4 | -3.64 | -13.4 | -3.81 | 175 | 23 | 6 | 0 | 0 | 0 |
| B2-Y | `!A1&!A2&B1&!C1` | fall | tree_r1_a221oi | +8.18 | +2.66 | +8.05 | +2.56 | -15.7 | -2.23 | -15.7 | -2.60 | 130 | 62 | 9 | 3 | 0 | 0 |
| B2-Y | `!A1&!A2&B1&!C1` | rise | tree_r1_a221oi | -7.09 | +2.35 | -7.09 | +2.39 | -14.2 | -4.08 | -14.2 | -4.22 | 169 | 26 | 9 | 0 | 0 | 0 |
| B2-Y | `!A1&A2&B1&!C1` | fall | tree_r1_a221oi | +8.24 | +2.66 | +8.10 | +2.55 | -15.7 | -2.27 | -15.7 | -2.63 | 130 | 62 | 9 | 3 | 0 | 0 |
| B2-Y | `!A1&A2&B1&!C1` | rise | tree_r1_a221oi | -6.58 | +2.46 | -6.58 | +2.55 | -13.5 | -3.75 | -13.5 | -3.86 | 175 | 23 | 6 | 0 | 0 | 0 |
| B2-Y | `A1&!A2&B1&!C1` | fall | tree_r1_a221oi | +8.24 | +2.68 | +8.10 | +2.59 | -13.9 | -2.10 | -13.9 | -2.61 | 131 | 62 | 8 | 3 | 0 | 0 |
| B2-Y | `A1&!A2&B1&!C1` | rise | tree_r1_a221oi | +5.95 | +2.79 | +5.93 | +2.96 | -12.6 | -3.77 | -12.6 | -3.81 | 185 | 16 | 3 | 0 | 0 | 0 |
| C1-Y | `!A1&!A2&!B1&!B2` | fall | tree_r1_a221oi | +14.4 | +1.76 | +14.2 | +2.20 | -15.8 | +0.756 | -15.8 | +0.752 | 98 | 90 | 7 | 3 | 6 | 0 |
| C1-Y | `!A1&!A2&!B1&!B2` | rise | tree_r1_a221oi | -10.9 | +2.19 | -10.9 | +2.38 | -15.3 | -3.03 | -15.3 | -3.95 | 147 | 43 | 9 | 3 | 2 | 0 |
| C1-Y | `!A1&!A2&!B1&B2` | fall | tree_r1_a221oi | +14.4 | +1.80 | +14.2 | +2.26 | -15.8 | +0.708 | -15.8 | +0.701 | 98 | 92 | 7 | 3 | 4 | 0 |
| C1-Y | `!A1&!A2&!B1&B2` | rise | tree_r1_a221oi | -10.3 | +2.33 | -10.3 | +2.24 | -14.9 | -2.93 | -14.9 | -4.04 | 149 | 41 | 12 | 0 | 2 | 0 |
| C1-Y | `!A1&!A2&B1&!B2` | fall | tree_r1_a221oi | +14.5 | +1.90 | +14.3 | +2.30 | -15.7 | +0.712 | -16.0 | +0.710 | 103 | 87 | 7 | 3 | 4 | 0 |
| C1-Y | `!A1&!A2&B1&!B2` | rise | tree_r1_a221oi | -7.86 | +2.66 | -7.87 | +2.53 | -14.3 | -3.54 | -14.3 | -4.04 | 151 | 41 | 12 | 0 | 0 | 0 |
| C1-Y | `!A1&A2&!B1&!B2` | fall | tree_r1_a221oi | +14.4 | +1.76 | +14.2 | +2.28 | -16.0 | +0.718 | -16.0 | +0.718 | 98 | 90 | 7 | 3 | 6 | 0 |
| C1-Y | `!A1&A2&!B1&!B2` | rise | tree_r1_a221oi | -10.3 | +2.25 | -10.3 | +2.18 | -14.4 | -2.72 | -14.4 | -3.93 | 151 | 39 | 12 | 0 | 2 | 0 |
| C1-Y | `!A1&A2&!B1&B2` | fall | line_short_a221oi | +14.6 | +2.14 | +14.4 | +2.51 | +19.3 | +1.88 | +18.7 | +2.37 | 104 | 86 | 7 | 3 | 4 | 0 |
| C1-Y | `!A1&A2&!B1&B2` | rise | tree_r1_a221oi | -15.9 | -9.27 | -15.4 | -9.13 | -26.1 | -18.2 | -26.1 | -18.5 | 44 | 143 | 0 | 15 | 2 | 0 |
| C1-Y | `!A1&A2&B1&!B2` | fall | tree_r1_a221oi | +14.4 | +1.89 | +14.2 | +2.32 | -15.7 | +0.713 | -16.0 | +0.711 | 103 | 87 | 7 | 3 | 4 | 0 |
| C1-Y | `!A1&A2&B1&!B2` | rise | tree_r1_a221oi | -16.9 | -12.2 | -16.5 | -11.2 | -28.6 | -19.1 | -28.6 | -19.3 | 30 | 165 | 0 | 9 | 0 | 0 |
| C1-Y | `A1&!A2&!B1&!B2` | fall | tree_r1_a221oi | +14.5 | +1.86 | +14.3 | +2.30 | -15.7 | +0.716 | -16.0 | +0.717 | 103 | 87 | 7 | 3 | 4 | 0 |
| C1-Y | `A1&!A2&!B1&!B2` | rise | tree_r1_a221oi | -7.78 | +2.68 | -7.78 | +2.57 | -14.1 | -3.11 | -14.1 | -3.78 | 151 | 41 | 12 | 0 | 0 | 0 |
| C1-Y | `A1&!A2&!B1&B2` | fall | tree_r1_a221oi | +14.4 | +1.90 | +14.2 | +2.32 | -15.7 | +0.722 | -16.0 | +0.714 | 103 | 87 | 7 | 3 | 4 | 0 |
| C1-Y | `A1&!A2&!B1&B2` | rise | tree_r1_a221oi | -16.9 | -12.2 | -16.5 | -11.2 | -28.6 | -19.1 | -28.6 | -19.2 | 30 | 165 | 0 | 9 | 0 | 0 |
| C1-Y | `A1&!A2&B1&!B2` | fall | tree_r1_a221oi | +14.3 | +1.65 | +14.1 | +2.13 | -20.7 | -0.894 | -20.9 | -0.890 | 98 | 93 | 3 | 6 | 4 | 0 |
| C1-Y | `A1&!A2&B1&!B2` | rise | tree_r1_a221oi | -21.1 | -13.9 | -21.0 | -12.7 | -30.9 | -19.9 | -30.9 | -20.6 | 27 | 174 | 0 | 3 | 0 | 0 |

## Arcs of sg13g2_buf_8

| arc | state | output | worst net | driver delay worst | driver delay median | sink delay worst | sink delay median | driver slew worst | driver slew median | sink slew worst | sink slew median | agree | table | load model | both | undetermined | apart |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A-X | `-` | fall | two_pin_buf8 | +14.9 | +7.99 | +14.9 | +7.67 | +10.5 | +2.28 | +10.4 | +2.69 | 58 | 127 | 8 | 11 | 0 | 0 |
| A-X | `-` | rise | tree_r1_buf8 | +15.7 | +7.83 | +15.7 | +7.68 | +16.9 | +1.22 | +16.2 | +0.0147 | 61 | 108 | 7 | 27 | 1 | 0 |

## Arcs of sg13g2_inv_1

| arc | state | output | worst net | driver delay worst | driver delay median | sink delay worst | sink delay median | driver slew worst | driver slew median | sink slew worst | sink slew median | agree | table | load model | both | undetermined | apart |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A-Y | `-` | fall | line_short_a221oi | +15.9 | +3.86 | +15.7 | +4.66 | +18.3 | +1.62 | +17.8 | +1.66 | 93 | 94 | 10 | 7 | 0 | 0 |
| A-Y | `-` | rise | tree_r1_a221oi | +13.1 | +3.41 | +12.9 | +3.52 | -13.7 | -2.65 | -13.7 | -2.37 | 113 | 72 | 16 | 3 | 0 | 0 |

## Arcs of sg13g2_nand2_1

| arc | state | output | worst net | driver delay worst | driver delay median | sink delay worst | sink delay median | driver slew worst | driver slew median | sink slew worst | sink slew median | agree | table | load model | both | undetermined | apart |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A-Y | `B` | fall | inline_a221oi | +11.2 | +3.52 | +11.1 | +3.49 | +14.5 | -0.576 | +14.5 | -0.547 | 123 | 69 | 9 | 3 | 0 | 0 |
| A-Y | `B` | rise | tree_r1_a221oi | +12.6 | +2.82 | +12.5 | +3.40 | -14.2 | -3.05 | -14.2 | -2.61 | 115 | 72 | 14 | 3 | 0 | 0 |
| B-Y | `A` | fall | tree_r1_a221oi | +9.59 | +3.88 | +9.45 | +3.85 | -12.6 | -0.648 | -12.7 | -0.613 | 127 | 65 | 9 | 3 | 0 | 0 |
| B-Y | `A` | rise | tree_r1_a221oi | +13.0 | +3.36 | +12.9 | +3.65 | -15.0 | -3.09 | -15.0 | -2.60 | 117 | 72 | 12 | 3 | 0 | 0 |

## Histograms

Each histogram counts the rows of one quantity and output edge by their total error (STA minus ngspice, in % of ngspice). The bins reach the worst value, and a value on a bin edge is counted in the bin above the edge.

### Delay, output fall

| error (%) | rows | |
|---|---|---|
| -20 to -10 | 59 | `##` |
| -10 to 0 | 168 | `####` |
| 0 to 10 | 2020 | `########################################` |
| 10 to 20 | 303 | `######` |

### Delay, output rise

| error (%) | rows | |
|---|---|---|
| -30 to -20 | 4 | `#` |
| -20 to -10 | 247 | `######` |
| -10 to 0 | 341 | `########` |
| 0 to 10 | 1879 | `########################################` |
| 10 to 20 | 79 | `##` |

### Slew, output fall

| error (%) | rows | |
|---|---|---|
| -30 to -20 | 3 | `#` |
| -20 to -10 | 235 | `########` |
| -10 to 0 | 1218 | `########################################` |
| 0 to 10 | 920 | `###############################` |
| 10 to 20 | 174 | `######` |

### Slew, output rise

| error (%) | rows | |
|---|---|---|
| -40 to -30 | 3 | `#` |
| -30 to -20 | 159 | `#####` |
| -20 to -10 | 386 | `###########` |
| -10 to 0 | 1530 | `########################################` |
| 0 to 10 | 451 | `############` |
| 10 to 20 | 21 | `#` |

## Points reported apart

No point is reported apart.
