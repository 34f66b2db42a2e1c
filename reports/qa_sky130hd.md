# QA of the shipped sky130hd tables on RC nets

The points come from the run `reliq qa sky130hd on 2026-12-20 at commit a856c91`.

A point is one line of points.csv, the delay or the slew at one pin for one input slew. Every error is the total error of OpenSTA with the shipped Liberty against ngspice with the transistor cell into the full net, in % of the ngspice value. A worst is the error of largest magnitude with its sign, and a median is signed. The verdict counts cover every pin and quantity of a row. A point reported apart is counted only in the apart column and is listed at the end, and it enters no worst, median or histogram.

## Arcs of sky130_fd_sc_hd__inv_1

| arc | state | output | worst net | driver delay worst | driver delay median | sink delay worst | sink delay median | driver slew worst | driver slew median | sink slew worst | sink slew median | agree | table | load model | both | undetermined | apart |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A-Y | `-` | fall | line_long | +64.9 | +32.0 | +54.6 | +31.1 | +60.9 | +51.9 | +61.2 | +54.2 | 28 | 109 | 3 | 57 | 7 | 0 |
| A-Y | `-` | rise | two_pin | -37.7 | -32.5 | -36.9 | -31.4 | -44.7 | -40.8 | -45.0 | -41.0 | 7 | 159 | 0 | 38 | 0 | 0 |

## Arcs of sky130_fd_sc_hd__mux2i_1

| arc | state | output | worst net | driver delay worst | driver delay median | sink delay worst | sink delay median | driver slew worst | driver slew median | sink slew worst | sink slew median | agree | table | load model | both | undetermined | apart |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A0-Y | `!A1&!S` | fall | tree_r2 | +64.8 | +42.2 | +60.7 | +41.9 | +66.5 | +58.2 | +66.7 | +59.3 | 0 | 86 | 27 | 91 | 0 | 0 |
| A0-Y | `!A1&!S` | rise | tree_r2 | +12.2 | -2.64 | +12.2 | -1.70 | -15.3 | -11.2 | -15.3 | -12.0 | 28 | 138 | 6 | 32 | 0 | 0 |
| A0-Y | `A1&!S` | fall | two_pin | +75.5 | +46.4 | +74.6 | +45.9 | +59.8 | +51.9 | +59.8 | +53.4 | 27 | 125 | 0 | 52 | 0 | 0 |
| A0-Y | `A1&!S` | rise | two_pin | -12.1 | -10.1 | -12.1 | -9.05 | -21.7 | -14.2 | -21.7 | -15.2 | 2 | 168 | 0 | 34 | 0 | 0 |
| A1-Y | `!A0&S` | fall | tree_r2 | +65.1 | +43.1 | +61.0 | +42.8 | +67.6 | +59.5 | +67.8 | +60.7 | 0 | 88 | 27 | 89 | 0 | 0 |
| A1-Y | `!A0&S` | rise | two_pin | +41.7 | +23.1 | +41.7 | +23.5 | +16.5 | +14.5 | +16.5 | +12.9 | 0 | 168 | 0 | 36 | 0 | 0 |
| A1-Y | `A0&S` | fall | two_pin | +79.1 | +48.8 | +78.2 | +48.4 | +63.2 | +54.3 | +63.2 | +56.0 | 27 | 125 | 0 | 52 | 0 | 0 |
| A1-Y | `A0&S` | rise | tree_r2 | +18.4 | +12.9 | +18.4 | +13.7 | +13.1 | +10.2 | +13.1 | +8.93 | 29 | 143 | 0 | 32 | 0 | 0 |
| S-Y | `!A0&A1` | fall | tree_r2 | +65.9 | +45.2 | +61.9 | +44.8 | +67.4 | +59.3 | +67.6 | +60.5 | 4 | 129 | 3 | 68 | 0 | 0 |
| S-Y | `!A0&A1` | rise | two_pin | -11.8 | -9.86 | -11.7 | -8.71 | -21.9 | -14.6 | -21.9 | -15.5 | 0 | 170 | 0 | 34 | 0 | 0 |
| S-Y | `A0&!A1` | fall | tree_r2 | +12.4 | -4.90 | +12.4 | +4.70 | +63.5 | +56.7 | +63.7 | +58.0 | 27 | 132 | 0 | 45 | 0 | 0 |
| S-Y | `A0&!A1` | rise | two_pin | +29.3 | +17.9 | +29.3 | +18.4 | +12.9 | +10.1 | +12.9 | +8.94 | 0 | 170 | 0 | 34 | 0 | 0 |

## Arcs of sky130_fd_sc_hd__nand2_1

| arc | state | output | worst net | driver delay worst | driver delay median | sink delay worst | sink delay median | driver slew worst | driver slew median | sink slew worst | sink slew median | agree | table | load model | both | undetermined | apart |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| A-Y | `B` | fall | tree_r2 | +53.5 | +35.1 | +50.3 | +34.8 | +56.6 | +47.6 | +56.7 | +49.3 | 12 | 120 | 3 | 63 | 6 | 0 |
| A-Y | `B` | rise | two_pin | -22.6 | -18.1 | -22.1 | -17.9 | -32.3 | -26.8 | -32.7 | -26.8 | 9 | 140 | 0 | 50 | 5 | 0 |
| B-Y | `A` | fall | tree_r2 | +52.4 | +36.5 | +49.3 | +36.2 | +56.4 | +47.3 | +56.6 | +49.5 | 4 | 130 | 3 | 64 | 3 | 0 |
| B-Y | `A` | rise | two_pin | -23.3 | -18.9 | -22.6 | -18.4 | -33.0 | -27.0 | -33.4 | -27.2 | 7 | 142 | 0 | 50 | 5 | 0 |

## Cells

| cell | points | agree | table | load model | both | undetermined | apart | delay median | slew median |
|---|---|---|---|---|---|---|---|---|---|
| sky130_fd_sc_hd__inv_1 | 408 | 35 | 268 | 3 | 95 | 7 | 0 | +4.15 | +0.846 |
| sky130_fd_sc_hd__mux2i_1 | 2448 | 144 | 1642 | 63 | 599 | 0 | 0 | +20.6 | +11.0 |
| sky130_fd_sc_hd__nand2_1 | 816 | 32 | 532 | 6 | 227 | 19 | 0 | +7.52 | +2.09 |

## Histograms

The bins are 10 % wide. A value on a bin edge is counted in the bin above the edge.

### Relative total error of delay

| error (%) | points | |
|---|---|---|
| below -50 | 0 |  |
| -50 to -40 | 0 |  |
| -40 to -30 | 55 | `#######` |
| -30 to -20 | 74 | `##########` |
| -20 to -10 | 202 | `#########################` |
| -10 to 0 | 303 | `######################################` |
| 0 to 10 | 122 | `################` |
| 10 to 20 | 156 | `####################` |
| 20 to 30 | 324 | `########################################` |
| 30 to 40 | 187 | `########################` |
| 40 to 50 | 203 | `##########################` |
| 50 and above | 210 | `##########################` |

### Relative total error of slew

| error (%) | points | |
|---|---|---|
| below -50 | 0 |  |
| -50 to -40 | 64 | `#####` |
| -40 to -30 | 48 | `####` |
| -30 to -20 | 112 | `#########` |
| -20 to -10 | 360 | `###########################` |
| -10 to 0 | 49 | `####` |
| 0 to 10 | 311 | `#######################` |
| 10 to 20 | 248 | `##################` |
| 20 to 30 | 2 | `#` |
| 30 to 40 | 6 | `#` |
| 40 to 50 | 84 | `#######` |
| 50 and above | 552 | `########################################` |

## Points reported apart

No point is reported apart.
