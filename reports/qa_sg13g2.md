# QA of the shipped sg13g2 tables on RC nets

The rows come from the run `reliq qa sg13g2, 2026-12-20 12:46:55 UTC, commit 6d70ddc, case inputs 6a1a395a834e`.

A point is one simulated case: a cell, arc, side state, input edge, net and input slew. A row is one line of points.csv, the delay or the slew at one pin of a point. Every error is STA minus ngspice: OpenSTA with the shipped Liberty against ngspice with the transistor cell into the full net and transistor receivers, in % of the ngspice value. A worst is the error of largest magnitude with its sign, and a median is signed. Worsts, medians and histograms are taken per output edge. A point reported apart is counted only in the apart column and listed at the end, and its rows enter no worst, median or histogram.

The verdict of a row says whether the table, the load model, both or neither are past the bound (the larger of 5 % of the ngspice value and 2 ps). The table part is split into the driver's tables and the receivers' capacitance, and the load-model part into the net and the receivers' model, and each part is judged on its own. The part columns count the rows in which that part is past the bound. A row is undetermined when the measured table's own error at C_eff exceeds a fifth of the bound or its arc did not pass signoff's arcs check.

## Verdicts

| cell | output | points | rows | agree | table | load model | both | undetermined | apart | driver table | receiver capacitance | net | receiver model | delay median | slew median |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_a221oi_1 | fall | 756 | 4914 | 2751 | 1858 | 199 | 66 | 40 | 0 | 1924 | 0 | 0 | 265 | +3.21 | -1.49 |
| sg13g2_a221oi_1 | rise | 756 | 4914 | 3539 | 1164 | 158 | 39 | 14 | 0 | 1203 | 0 | 0 | 197 | +2.37 | -5.82 |
| sg13g2_buf_8 | fall | 33 | 204 | 58 | 127 | 8 | 11 | 0 | 0 | 138 | 0 | 13 | 6 | +7.77 | +2.60 |
| sg13g2_buf_8 | rise | 33 | 204 | 61 | 108 | 7 | 27 | 1 | 0 | 135 | 0 | 27 | 7 | +7.79 | +0.346 |
| sg13g2_inv_1 | fall | 36 | 234 | 103 | 109 | 15 | 7 | 0 | 0 | 116 | 0 | 1 | 21 | +4.71 | +1.62 |
| sg13g2_inv_1 | rise | 36 | 234 | 123 | 82 | 21 | 8 | 0 | 0 | 90 | 0 | 0 | 29 | +3.76 | -2.56 |
| sg13g2_nand2_1 | fall | 72 | 468 | 280 | 154 | 28 | 6 | 0 | 0 | 160 | 0 | 0 | 34 | +3.62 | -0.975 |
| sg13g2_nand2_1 | rise | 72 | 468 | 252 | 169 | 36 | 11 | 0 | 0 | 180 | 0 | 0 | 47 | +3.73 | -2.75 |
| all cells | both | 1794 | 11640 | 7167 | 3771 | 472 | 175 | 55 | 0 | 3946 | 0 | 41 | 606 | - | - |

## Nets of each cell

| cell | nets |
|---|---|
| sg13g2_a221oi_1 | comb_a221oi, comb_mixed_a221oi, coupled_a_a221oi, coupled_b_a221oi, fork_a221oi, inline_a221oi, line_long_a221oi, line_short_a221oi, near_far_a221oi, tree_r1_a221oi, tree_r2_a221oi, two_pin_a221oi |
| sg13g2_buf_8 | comb_buf8, coupled_a_buf8, coupled_b_buf8, fork_buf8, inline_buf8, line_long_buf8, line_short_buf8, near_far_buf8, tree_r1_buf8, tree_r2_buf8, two_pin_buf8 |
| sg13g2_inv_1 | comb_a221oi, comb_mixed_a221oi, coupled_a_a221oi, coupled_b_a221oi, fork_a221oi, inline_a221oi, line_long_a221oi, line_short_a221oi, near_far_a221oi, tree_r1_a221oi, tree_r2_a221oi, two_pin_a221oi |
| sg13g2_nand2_1 | comb_a221oi, comb_mixed_a221oi, coupled_a_a221oi, coupled_b_a221oi, fork_a221oi, inline_a221oi, line_long_a221oi, line_short_a221oi, near_far_a221oi, tree_r1_a221oi, tree_r2_a221oi, two_pin_a221oi |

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
| A1-Y | `A2&!B1&!B2&!C1` | fall | line_long_a221oi | +11.5 | +4.57 | +11.4 | +4.43 | +14.4 | -1.31 | +14.4 | -1.67 | 144 | 81 | 6 | 3 | 0 | 0 |
| A1-Y | `A2&!B1&!B2&!C1` | rise | tree_r1_a221oi | +7.06 | +3.33 | +7.04 | +3.56 | -14.3 | -3.70 | -14.3 | -3.95 | 211 | 9 | 12 | 0 | 2 | 0 |
| A1-Y | `A2&!B1&B2&!C1` | fall | line_long_a221oi | +11.2 | +4.19 | +11.0 | +3.99 | +14.3 | -1.39 | +14.3 | -1.63 | 142 | 80 | 9 | 3 | 0 | 0 |
| A1-Y | `A2&!B1&B2&!C1` | rise | tree_r1_a221oi | -5.92 | +2.64 | -5.92 | +3.17 | -14.2 | -3.68 | -14.2 | -3.86 | 215 | 7 | 12 | 0 | 0 | 0 |
| A1-Y | `A2&B1&!B2&!C1` | fall | line_long_a221oi | +11.2 | +4.25 | +11.0 | +4.04 | +14.3 | -1.51 | +14.3 | -1.85 | 145 | 80 | 6 | 3 | 0 | 0 |
| A1-Y | `A2&B1&!B2&!C1` | rise | tree_r1_a221oi | +6.77 | +2.87 | +6.75 | +3.46 | -13.5 | -3.67 | -13.5 | -3.89 | 228 | 0 | 6 | 0 | 0 | 0 |
| A2-Y | `A1&!B1&!B2&!C1` | fall | tree_r1_a221oi | +9.43 | +4.22 | +9.30 | +4.11 | -11.9 | -1.75 | -11.9 | -2.43 | 146 | 76 | 9 | 3 | 0 | 0 |
| A2-Y | `A1&!B1&!B2&!C1` | rise | tree_r1_a221oi | +7.27 | +3.05 | +7.25 | +3.48 | -13.5 | -3.95 | -13.5 | -4.14 | 217 | 8 | 9 | 0 | 0 | 0 |
| A2-Y | `A1&!B1&B2&!C1` | fall | tree_r1_a221oi | +9.05 | +3.89 | +8.92 | +3.74 | -12.6 | -1.92 | -12.6 | -2.56 | 150 | 75 | 6 | 3 | 0 | 0 |
| A2-Y | `A1&!B1&B2&!C1` | rise | tree_r1_a221oi | +6.01 | +2.57 | +5.99 | +2.99 | -13.4 | -3.71 | -13.4 | -3.86 | 231 | 0 | 3 | 0 | 0 | 0 |
| A2-Y | `A1&B1&!B2&!C1` | fall | tree_r1_a221oi | +9.06 | +3.92 | +8.92 | +3.75 | -10.6 | -1.90 | -10.7 | -1.97 | 150 | 75 | 6 | 3 | 0 | 0 |
| A2-Y | `A1&B1&!B2&!C1` | rise | tree_r1_a221oi | +6.82 | +3.06 | +6.80 | +3.26 | -12.6 | -3.70 | -12.6 | -3.91 | 231 | 0 | 3 | 0 | 0 | 0 |
| B1-Y | `!A1&!A2&B2&!C1` | fall | tree_r1_a221oi | +10.1 | +2.63 | +9.98 | +2.51 | -15.7 | -1.88 | -15.7 | -2.08 | 141 | 81 | 9 | 3 | 0 | 0 |
| B1-Y | `!A1&!A2&B2&!C1` | rise | tree_r1_a221oi | -9.38 | +2.35 | -9.38 | +2.48 | -14.9 | -3.78 | -14.9 | -4.04 | 189 | 31 | 12 | 0 | 2 | 0 |
| B1-Y | `!A1&A2&B2&!C1` | fall | tree_r1_a221oi | +10.2 | +2.67 | +10.0 | +2.53 | -15.6 | -1.89 | -15.6 | -2.04 | 141 | 81 | 9 | 3 | 0 | 0 |
| B1-Y | `!A1&A2&B2&!C1` | rise | tree_r1_a221oi | -8.78 | +2.42 | -8.78 | +2.45 | -14.2 | -3.66 | -14.2 | -3.83 | 194 | 26 | 12 | 0 | 2 | 0 |
| B1-Y | `A1&!A2&B2&!C1` | fall | line_long_a221oi | +10.2 | +2.76 | +10.0 | +2.57 | +13.9 | -1.91 | +14.0 | -2.12 | 143 | 79 | 9 | 3 | 0 | 0 |
| B1-Y | `A1&!A2&B2&!C1` | rise | tree_r1_a221oi | -6.38 | +2.77 | -6.39 | +2.84 | -13.4 | -3.73 | -13.4 | -3.88 | 200 | 28 | 6 | 0 | 0 | 0 |
| B2-Y | `!A1&!A2&B1&!C1` | fall | tree_r1_a221oi | +8.18 | +2.59 | +8.05 | +2.43 | -15.7 | -2.37 | -15.7 | -2.61 | 150 | 72 | 9 | 3 | 0 | 0 |
| B2-Y | `!A1&!A2&B1&!C1` | rise | tree_r1_a221oi | -7.09 | +2.36 | -7.09 | +2.35 | -14.2 | -4.16 | -14.2 | -4.30 | 194 | 31 | 9 | 0 | 0 | 0 |
| B2-Y | `!A1&A2&B1&!C1` | fall | tree_r1_a221oi | +8.24 | +2.60 | +8.10 | +2.49 | -15.7 | -2.41 | -15.7 | -2.65 | 150 | 72 | 9 | 3 | 0 | 0 |
| B2-Y | `!A1&A2&B1&!C1` | rise | tree_r1_a221oi | -6.58 | +2.51 | -6.58 | +2.55 | -13.5 | -3.81 | -13.5 | -4.00 | 200 | 28 | 6 | 0 | 0 | 0 |
| B2-Y | `A1&!A2&B1&!C1` | fall | tree_r1_a221oi | +8.24 | +2.65 | +8.10 | +2.57 | -13.9 | -2.32 | -13.9 | -3.15 | 151 | 72 | 8 | 3 | 0 | 0 |
| B2-Y | `A1&!A2&B1&!C1` | rise | tree_r1_a221oi | +5.95 | +2.92 | +5.93 | +2.99 | -12.6 | -3.80 | -12.6 | -4.00 | 210 | 21 | 3 | 0 | 0 | 0 |
| C1-Y | `!A1&!A2&!B1&!B2` | fall | tree_r1_a221oi | +14.4 | +1.78 | +14.2 | +2.84 | -15.8 | +0.477 | -15.8 | +0.719 | 108 | 105 | 12 | 3 | 6 | 0 |
| C1-Y | `!A1&!A2&!B1&!B2` | rise | tree_r1_a221oi | -10.9 | +2.20 | -10.9 | +2.33 | -15.3 | -3.08 | -15.3 | -4.07 | 167 | 48 | 14 | 3 | 2 | 0 |
| C1-Y | `!A1&!A2&!B1&B2` | fall | tree_r1_a221oi | +14.4 | +1.81 | +14.2 | +2.87 | -15.8 | +0.402 | -15.8 | +0.675 | 108 | 107 | 12 | 3 | 4 | 0 |
| C1-Y | `!A1&!A2&!B1&B2` | rise | tree_r1_a221oi | -10.3 | +2.28 | -10.3 | +2.23 | -14.9 | -3.41 | -14.9 | -4.04 | 173 | 46 | 13 | 0 | 2 | 0 |
| C1-Y | `!A1&!A2&B1&!B2` | fall | tree_r1_a221oi | +14.5 | +1.91 | +14.3 | +2.91 | -15.7 | +0.456 | -16.0 | +0.702 | 113 | 102 | 12 | 3 | 4 | 0 |
| C1-Y | `!A1&!A2&B1&!B2` | rise | tree_r1_a221oi | -7.86 | +2.64 | -7.87 | +2.49 | -14.3 | -3.69 | -14.3 | -4.22 | 176 | 46 | 12 | 0 | 0 | 0 |
| C1-Y | `!A1&A2&!B1&!B2` | fall | tree_r1_a221oi | +14.4 | +1.78 | +14.2 | +2.84 | -16.0 | +0.416 | -16.0 | +0.687 | 108 | 105 | 12 | 3 | 6 | 0 |
| C1-Y | `!A1&A2&!B1&!B2` | rise | tree_r1_a221oi | -10.3 | +2.22 | -10.3 | +2.18 | -14.4 | -3.24 | -14.4 | -3.93 | 174 | 44 | 14 | 0 | 2 | 0 |
| C1-Y | `!A1&A2&!B1&B2` | fall | line_short_a221oi | +14.6 | +2.15 | +14.4 | +3.11 | +19.3 | +1.65 | +18.7 | +2.35 | 114 | 101 | 12 | 3 | 4 | 0 |
| C1-Y | `!A1&A2&!B1&B2` | rise | tree_r1_a221oi | -15.9 | -9.19 | -15.4 | -9.11 | -26.1 | -18.2 | -26.1 | -19.0 | 51 | 166 | 0 | 15 | 2 | 0 |
| C1-Y | `!A1&A2&B1&!B2` | fall | tree_r1_a221oi | +14.4 | +1.91 | +14.2 | +2.90 | -15.7 | +0.414 | -16.0 | +0.707 | 113 | 102 | 12 | 3 | 4 | 0 |
| C1-Y | `!A1&A2&B1&!B2` | rise | tree_r1_a221oi | -16.9 | -12.1 | -16.5 | -10.9 | -28.6 | -19.1 | -28.6 | -19.8 | 35 | 190 | 0 | 9 | 0 | 0 |
| C1-Y | `A1&!A2&!B1&!B2` | fall | tree_r1_a221oi | +14.5 | +1.88 | +14.3 | +2.88 | -15.7 | +0.460 | -16.0 | +0.691 | 113 | 102 | 12 | 3 | 4 | 0 |
| C1-Y | `A1&!A2&!B1&!B2` | rise | tree_r1_a221oi | -7.78 | +2.67 | -7.78 | +2.50 | -14.1 | -3.36 | -14.1 | -3.88 | 176 | 46 | 12 | 0 | 0 | 0 |
| C1-Y | `A1&!A2&!B1&B2` | fall | tree_r1_a221oi | +14.4 | +1.91 | +14.2 | +2.91 | -15.7 | +0.403 | -16.0 | +0.687 | 113 | 102 | 12 | 3 | 4 | 0 |
| C1-Y | `A1&!A2&!B1&B2` | rise | tree_r1_a221oi | -16.9 | -12.1 | -16.5 | -10.9 | -28.6 | -19.1 | -28.6 | -19.9 | 35 | 190 | 0 | 9 | 0 | 0 |
| C1-Y | `A1&!A2&B1&!B2` | fall | tree_r1_a221oi | +14.3 | +1.67 | +14.1 | +2.69 | -20.7 | -1.03 | -20.9 | -0.894 | 108 | 108 | 8 | 6 | 4 | 0 |
| C1-Y | `A1&!A2&B1&!B2` | rise | tree_r1_a221oi | -21.1 | -13.8 | -21.0 | -12.5 | -30.9 | -19.9 | -30.9 | -20.9 | 32 | 199 | 0 | 3 | 0 | 0 |

## Arcs of sg13g2_buf_8

| arc | state | output | worst net | driver delay worst | driver delay median | sink delay worst | sink delay median | driver slew worst | driver slew median | sink slew worst | sink slew median | agree | table | load model | both | undetermined | apart |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A-X | `-` | fall | two_pin_buf8 | +14.9 | +7.99 | +14.9 | +7.67 | +10.5 | +2.28 | +10.4 | +2.69 | 58 | 127 | 8 | 11 | 0 | 0 |
| A-X | `-` | rise | tree_r1_buf8 | +15.7 | +7.83 | +15.7 | +7.68 | +16.9 | +1.22 | +16.2 | +0.0147 | 61 | 108 | 7 | 27 | 1 | 0 |

## Arcs of sg13g2_inv_1

| arc | state | output | worst net | driver delay worst | driver delay median | sink delay worst | sink delay median | driver slew worst | driver slew median | sink slew worst | sink slew median | agree | table | load model | both | undetermined | apart |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A-Y | `-` | fall | line_short_a221oi | +15.9 | +3.94 | +15.7 | +4.73 | +18.3 | +1.38 | +17.8 | +1.62 | 103 | 109 | 15 | 7 | 0 | 0 |
| A-Y | `-` | rise | tree_r1_a221oi | +13.1 | +3.51 | +12.9 | +4.18 | -13.7 | -2.61 | -13.7 | -2.56 | 123 | 82 | 21 | 8 | 0 | 0 |

## Arcs of sg13g2_nand2_1

| arc | state | output | worst net | driver delay worst | driver delay median | sink delay worst | sink delay median | driver slew worst | driver slew median | sink slew worst | sink slew median | agree | table | load model | both | undetermined | apart |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A-Y | `B` | fall | inline_a221oi | +11.2 | +3.46 | +11.1 | +3.40 | +14.5 | -0.591 | +14.5 | -1.21 | 138 | 79 | 14 | 3 | 0 | 0 |
| A-Y | `B` | rise | tree_r1_a221oi | +12.6 | +2.87 | +12.5 | +4.06 | -14.2 | -2.87 | -14.2 | -2.67 | 125 | 82 | 19 | 8 | 0 | 0 |
| B-Y | `A` | fall | tree_r1_a221oi | +9.59 | +3.87 | +9.45 | +3.77 | -12.6 | -0.663 | -12.7 | -1.20 | 142 | 75 | 14 | 3 | 0 | 0 |
| B-Y | `A` | rise | tree_r1_a221oi | +13.0 | +3.42 | +12.9 | +4.30 | -15.0 | -2.97 | -15.0 | -2.83 | 127 | 87 | 17 | 3 | 0 | 0 |

## Histograms

Each histogram counts the rows of one quantity and output edge by their total error (STA minus ngspice, in % of ngspice). The bins reach the worst value, and a value on a bin edge is counted in the bin above the edge.

### Delay, output fall

| error (%) | rows | |
|---|---|---|
| -20 to -10 | 59 | `##` |
| -10 to 0 | 168 | `###` |
| 0 to 10 | 2310 | `########################################` |
| 10 to 20 | 373 | `#######` |

### Delay, output rise

| error (%) | rows | |
|---|---|---|
| -30 to -20 | 4 | `#` |
| -20 to -10 | 272 | `######` |
| -10 to 0 | 376 | `#######` |
| 0 to 10 | 2164 | `########################################` |
| 10 to 20 | 94 | `##` |

### Slew, output fall

| error (%) | rows | |
|---|---|---|
| -30 to -20 | 3 | `#` |
| -20 to -10 | 241 | `#######` |
| -10 to 0 | 1442 | `########################################` |
| 0 to 10 | 1050 | `##############################` |
| 10 to 20 | 174 | `#####` |

### Slew, output rise

| error (%) | rows | |
|---|---|---|
| -40 to -30 | 3 | `#` |
| -30 to -20 | 199 | `#####` |
| -20 to -10 | 391 | `#########` |
| -10 to 0 | 1825 | `########################################` |
| 0 to 10 | 471 | `###########` |
| 10 to 20 | 21 | `#` |

## Points reported apart

No point is reported apart.
