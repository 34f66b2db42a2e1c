# QA of the shipped asap7 tables on RC nets

The rows come from the run `reliq qa asap7, 2026-12-20 12:55:15 UTC, commit 6d70ddc, case inputs f5f7eb5f10a7`.

A point is one simulated case: a cell, arc, side state, input edge, net and input slew. A row is one line of points.csv, the delay or the slew at one pin of a point. Every error is STA minus ngspice: OpenSTA with the shipped Liberty against ngspice with the transistor cell into the full net and transistor receivers, in % of the ngspice value. A worst is the error of largest magnitude with its sign, and a median is signed. Worsts, medians and histograms are taken per output edge. A point reported apart is counted only in the apart column and listed at the end, and its rows enter no worst, median or histogram.

The verdict of a row says whether the table, the load model, both or neither are past the bound (the larger of 5 % of the ngspice value and 2 ps). The table part is split into the driver's tables and the receivers' capacitance, and the load-model part into the net and the receivers' model, and each part is judged on its own. The part columns count the rows in which that part is past the bound. A row is undetermined when the measured table's own error at C_eff exceeds a fifth of the bound or its arc did not pass signoff's arcs check.

## Shipped driver waveforms

The shipped Liberty names the driver waveform with which its tables were characterized on each input pin below. The truth runs and RELIQ's measured library drive every input with a straight ramp of the point's slew instead, so a table part past the bound may come partly from the waveform and not from the table alone. The waveform of each finding's input edge is named in the last column of the worst rows and of each arc table.

| cell | pin | rise | fall |
|---|---|---|---|
| BUFx4_ASAP7_75t_SL | A | `PreDriver20.5:rise` | `PreDriver20.5:fall` |
| INVx1_ASAP7_75t_SL | A | `PreDriver20.5:rise` | `PreDriver20.5:fall` |
| NAND2xp5_ASAP7_75t_SL | A | `PreDriver20.5:rise` | `PreDriver20.5:fall` |
| NAND2xp5_ASAP7_75t_SL | B | `PreDriver20.5:rise` | `PreDriver20.5:fall` |

## Expected OpenSTA warnings

Reading the shipped Liberty prints the warnings below, which the kit file lists by number and count. Every STA job of the run must print exactly these, and any other warning or error, or one of these seen a different number of times, fails the job.

| file | warning | count | text |
|---|---|---|---|
| `asap7sc7p5t_SIMPLE_SLVT_SS_nldm_211120.lib.gz` | 1212 | 10 | timing group from output port. |

## Verdicts

| cell | output | points | rows | agree | table | load model | both | undetermined | apart | driver table | receiver capacitance | net | receiver model | delay median | slew median |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx4_ASAP7_75t_SL | fall | 36 | 234 | 184 | 7 | 37 | 6 | 0 | 0 | 13 | 0 | 43 | 0 | +0.887 | -1.85 |
| BUFx4_ASAP7_75t_SL | rise | 36 | 234 | 149 | 36 | 48 | 1 | 0 | 0 | 37 | 0 | 49 | 0 | -2.46 | -4.46 |
| INVx1_ASAP7_75t_SL | fall | 36 | 234 | 152 | 18 | 12 | 0 | 22 | 30 | 18 | 0 | 12 | 0 | -0.429 | +0.591 |
| INVx1_ASAP7_75t_SL | rise | 36 | 234 | 182 | 10 | 0 | 0 | 12 | 30 | 10 | 0 | 0 | 0 | +1.97 | -0.500 |
| NAND2xp5_ASAP7_75t_SL | fall | 72 | 468 | 299 | 71 | 0 | 0 | 26 | 72 | 71 | 0 | 0 | 0 | -1.43 | -1.90 |
| NAND2xp5_ASAP7_75t_SL | rise | 72 | 468 | 331 | 7 | 0 | 0 | 2 | 128 | 7 | 0 | 0 | 0 | +0.436 | -0.320 |
| all cells | both | 288 | 1872 | 1297 | 149 | 97 | 7 | 62 | 260 | 156 | 0 | 104 | 0 | - | - |

## Nets of each cell

| cell | nets |
|---|---|
| BUFx4_ASAP7_75t_SL | comb, comb_mixed, coupled_a, coupled_b, fork, inline, line_long, line_short, near_far, tree_r1, tree_r2, two_pin |
| INVx1_ASAP7_75t_SL | comb, comb_mixed, coupled_a, coupled_b, fork, inline, line_long, line_short, near_far, tree_r1, tree_r2, two_pin |
| NAND2xp5_ASAP7_75t_SL | comb, comb_mixed, coupled_a, coupled_b, fork, inline, line_long, line_short, near_far, tree_r1, tree_r2, two_pin |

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

| cell | output | quantity | arc | state | net | slew (ps) | pin | truth (ps) | total (%) | total (ps) | driver table | receiver capacitance | net | receiver model | reference (ps) | bound (ps) | verdict | shipped waveform |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BUFx4_ASAP7_75t_SL | fall | delay | A-Y | `-` | inline | 5.00 | u1:A | 57.0 | +28.2 | +16.1 | -1.69 | +0.0179 | +17.8 | +0.0865 | -0.147 | 2.85 | load model | `PreDriver20.5:fall` |
| BUFx4_ASAP7_75t_SL | fall | slew | A-Y | `-` | inline | 5.00 | u1:A | 203 | -24.3 | -49.3 | -2.21 | +0.0557 | -46.1 | -0.900 | -0.211 | 10.2 | load model | `PreDriver20.5:fall` |
| BUFx4_ASAP7_75t_SL | rise | delay | A-Y | `-` | inline | 5.00 | u1:A | 59.9 | +22.0 | +13.2 | -1.30 | +0.0184 | +14.8 | -0.243 | -0.115 | 2.99 | load model | `PreDriver20.5:rise` |
| BUFx4_ASAP7_75t_SL | rise | slew | A-Y | `-` | inline | 5.00 | u1:A | 225 | -26.0 | -58.4 | -1.67 | +0.0579 | -56.1 | -0.655 | +0.00202 | 11.2 | load model | `PreDriver20.5:rise` |
| INVx1_ASAP7_75t_SL | fall | delay | A-Y | `-` | two_pin | 320 | u0:Y | 42.7 | -14.9 | -6.34 | -6.78 | +0.0413 | +0.258 | +0.776 | -0.641 | 2.13 | undetermined | `PreDriver20.5:rise` |
| INVx1_ASAP7_75t_SL | fall | slew | A-Y | `-` | coupled_a | 320 | a2:A | 230 | +10.1 | +23.2 | +7.48 | +0.111 | +16.1 | -0.671 | +0.143 | 11.5 | load model | `PreDriver20.5:rise` |
| INVx1_ASAP7_75t_SL | rise | delay | A-Y | `-` | tree_r1 | 40.0 | u0:Y | 26.3 | +7.16 | +1.88 | +0.848 | +0.0452 | +0.132 | +0.863 | -0.00761 | 2.00 | agree | `PreDriver20.5:fall` |
| INVx1_ASAP7_75t_SL | rise | slew | A-Y | `-` | coupled_a | 320 | a2:A | 279 | +6.59 | +18.4 | +11.9 | +0.123 | +6.08 | -0.584 | +0.843 | 13.9 | agree | `PreDriver20.5:fall` |
| NAND2xp5_ASAP7_75t_SL | fall | delay | A-Y | `B` | two_pin | 320 | u0:Y | 38.9 | -16.7 | -6.48 | -7.06 | +0.0471 | +0.244 | +0.917 | -0.631 | 2.00 | undetermined | `PreDriver20.5:rise` |
| NAND2xp5_ASAP7_75t_SL | fall | slew | A-Y | `B` | tree_r1 | 320 | u0:Y | 123 | -6.36 | -7.85 | -3.40 | +0.136 | -2.52 | -1.93 | -0.136 | 6.17 | agree | `PreDriver20.5:rise` |
| NAND2xp5_ASAP7_75t_SL | rise | delay | B-Y | `A` | tree_r1 | 40.0 | u0:Y | 35.2 | +6.75 | +2.37 | +1.13 | +0.0641 | +0.0879 | +1.08 | +0.0177 | 2.00 | agree | `PreDriver20.5:fall` |
| NAND2xp5_ASAP7_75t_SL | rise | slew | B-Y | `A` | near_far | 320 | u2:A | 285 | +3.89 | +11.1 | +12.8 | +0.157 | -2.03 | -0.849 | +1.04 | 14.2 | agree | `PreDriver20.5:fall` |

## Arcs of BUFx4_ASAP7_75t_SL

| arc | state | output | worst net | driver delay worst | driver delay median | sink delay worst | sink delay median | driver slew worst | driver slew median | sink slew worst | sink slew median | agree | table | load model | both | undetermined | apart | shipped waveform |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A-Y | `-` | fall | inline | +5.26 | +1.42 | +28.2 | +0.459 | -20.1 | -3.54 | -24.3 | -0.603 | 184 | 7 | 37 | 6 | 0 | 0 | `PreDriver20.5:fall` |
| A-Y | `-` | rise | inline | -11.5 | -0.419 | +22.0 | -3.23 | -22.6 | -7.28 | -26.0 | -3.52 | 149 | 36 | 48 | 1 | 0 | 0 | `PreDriver20.5:rise` |

## Arcs of INVx1_ASAP7_75t_SL

| arc | state | output | worst net | driver delay worst | driver delay median | sink delay worst | sink delay median | driver slew worst | driver slew median | sink slew worst | sink slew median | agree | table | load model | both | undetermined | apart | shipped waveform |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A-Y | `-` | fall | two_pin | -14.9 | +0.0972 | -14.4 | -0.627 | +9.70 | +0.325 | +10.1 | +0.804 | 152 | 18 | 12 | 0 | 22 | 30 | `PreDriver20.5:rise` |
| A-Y | `-` | rise | tree_r1 | +7.16 | +2.89 | +6.66 | +1.25 | +6.31 | -0.646 | +6.59 | -0.363 | 182 | 10 | 0 | 0 | 12 | 30 | `PreDriver20.5:fall` |

## Arcs of NAND2xp5_ASAP7_75t_SL

| arc | state | output | worst net | driver delay worst | driver delay median | sink delay worst | sink delay median | driver slew worst | driver slew median | sink slew worst | sink slew median | agree | table | load model | both | undetermined | apart | shipped waveform |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A-Y | `B` | fall | two_pin | -16.7 | -1.56 | -16.1 | -1.90 | -6.36 | -2.43 | -6.33 | -1.90 | 137 | 54 | 0 | 0 | 7 | 36 | `PreDriver20.5:rise` |
| A-Y | `B` | rise | tree_r1 | +6.42 | +1.50 | +5.90 | -0.309 | +3.40 | -0.369 | +3.69 | -0.343 | 163 | 7 | 0 | 0 | 0 | 64 | `PreDriver20.5:fall` |
| B-Y | `A` | fall | two_pin | -10.3 | -1.00 | -10.2 | -1.06 | -4.94 | -2.09 | -4.91 | -1.71 | 162 | 17 | 0 | 0 | 19 | 36 | `PreDriver20.5:rise` |
| B-Y | `A` | rise | tree_r1 | +6.75 | +1.49 | +6.22 | -0.282 | +3.67 | -0.235 | +3.89 | -0.207 | 168 | 0 | 0 | 0 | 2 | 64 | `PreDriver20.5:fall` |

## Histograms

Each histogram counts the rows of one quantity and output edge by their total error (STA minus ngspice, in % of ngspice). The bins reach the worst value, and a value on a bin edge is counted in the bin above the edge.

### Delay, output fall

| error (%) | rows | |
|---|---|---|
| -20 to -10 | 16 | `###` |
| -10 to 0 | 258 | `########################################` |
| 0 to 10 | 140 | `######################` |
| 10 to 20 | 1 | `#` |
| 20 to 30 | 2 | `#` |

### Delay, output rise

| error (%) | rows | |
|---|---|---|
| -20 to -10 | 7 | `##` |
| -10 to 0 | 177 | `###################################` |
| 0 to 10 | 203 | `########################################` |
| 10 to 20 | 0 |  |
| 20 to 30 | 2 | `#` |

### Slew, output fall

| error (%) | rows | |
|---|---|---|
| -30 to -20 | 4 | `#` |
| -20 to -10 | 8 | `##` |
| -10 to 0 | 256 | `########################################` |
| 0 to 10 | 141 | `#######################` |
| 10 to 20 | 8 | `##` |

### Slew, output rise

| error (%) | rows | |
|---|---|---|
| -30 to -20 | 9 | `##` |
| -20 to -10 | 6 | `#` |
| -10 to 0 | 261 | `########################################` |
| 0 to 10 | 107 | `#################` |
| 10 to 20 | 6 | `#` |

## Points reported apart

- `INVx1_ASAP7_75t_SL` A-Y `-` rise to fall, net inline, slew 5.00 ps, delay at u0:Y: sink u2:A slew 391.8 ps outside the receiver's slew index
- `INVx1_ASAP7_75t_SL` A-Y `-` rise to fall, net inline, slew 5.00 ps, slew at u0:Y: sink u2:A slew 391.8 ps outside the receiver's slew index
- `INVx1_ASAP7_75t_SL` A-Y `-` rise to fall, net inline, slew 5.00 ps, delay at u1:A: sink u2:A slew 391.8 ps outside the receiver's slew index
- `INVx1_ASAP7_75t_SL` A-Y `-` rise to fall, net inline, slew 5.00 ps, slew at u1:A: sink u2:A slew 391.8 ps outside the receiver's slew index
- `INVx1_ASAP7_75t_SL` A-Y `-` rise to fall, net inline, slew 5.00 ps, delay at u2:A: sink u2:A slew 391.8 ps outside the receiver's slew index
- `INVx1_ASAP7_75t_SL` A-Y `-` rise to fall, net inline, slew 5.00 ps, slew at u2:A: sink u2:A slew 391.8 ps outside the receiver's slew index
- `INVx1_ASAP7_75t_SL` A-Y `-` rise to fall, net inline, slew 40.0 ps, delay at u0:Y: sink u2:A slew 392.2 ps outside the receiver's slew index
- `INVx1_ASAP7_75t_SL` A-Y `-` rise to fall, net inline, slew 40.0 ps, slew at u0:Y: sink u2:A slew 392.2 ps outside the receiver's slew index
- `INVx1_ASAP7_75t_SL` A-Y `-` rise to fall, net inline, slew 40.0 ps, delay at u1:A: sink u2:A slew 392.2 ps outside the receiver's slew index
- `INVx1_ASAP7_75t_SL` A-Y `-` rise to fall, net inline, slew 40.0 ps, slew at u1:A: sink u2:A slew 392.2 ps outside the receiver's slew index
- `INVx1_ASAP7_75t_SL` A-Y `-` rise to fall, net inline, slew 40.0 ps, delay at u2:A: sink u2:A slew 392.2 ps outside the receiver's slew index
- `INVx1_ASAP7_75t_SL` A-Y `-` rise to fall, net inline, slew 40.0 ps, slew at u2:A: sink u2:A slew 392.2 ps outside the receiver's slew index
- `INVx1_ASAP7_75t_SL` A-Y `-` rise to fall, net inline, slew 320 ps, delay at u0:Y: sink u2:A slew 425.7 ps outside the receiver's slew index
- `INVx1_ASAP7_75t_SL` A-Y `-` rise to fall, net inline, slew 320 ps, slew at u0:Y: sink u2:A slew 425.7 ps outside the receiver's slew index
- `INVx1_ASAP7_75t_SL` A-Y `-` rise to fall, net inline, slew 320 ps, delay at u1:A: sink u2:A slew 425.7 ps outside the receiver's slew index
- `INVx1_ASAP7_75t_SL` A-Y `-` rise to fall, net inline, slew 320 ps, slew at u1:A: sink u2:A slew 425.7 ps outside the receiver's slew index
- `INVx1_ASAP7_75t_SL` A-Y `-` rise to fall, net inline, slew 320 ps, delay at u2:A: sink u2:A slew 425.7 ps outside the receiver's slew index
- `INVx1_ASAP7_75t_SL` A-Y `-` rise to fall, net inline, slew 320 ps, slew at u2:A: sink u2:A slew 425.7 ps outside the receiver's slew index
- `INVx1_ASAP7_75t_SL` A-Y `-` rise to fall, net line_long, slew 5.00 ps, delay at u0:Y: sink u1:A slew 366.7 ps outside the receiver's slew index
- `INVx1_ASAP7_75t_SL` A-Y `-` rise to fall, net line_long, slew 5.00 ps, slew at u0:Y: sink u1:A slew 366.7 ps outside the receiver's slew index
- and 240 more rows.
