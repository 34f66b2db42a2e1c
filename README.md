# RELIQ

RELIQ tells you whether a shipped Liberty predicts a cell's delay and slew when the cell drives an RC net. A Liberty delay table is characterised with a lumped load capacitance, while a real output drives a distributed wire with several receivers. RELIQ replaces each net by an AWE macromodel, a reduced-order model that ngspice can simulate in place of the full RC tree. The driver cell's transistors then see the real load, and every figure comes from ngspice runs of the project.

The net is read from SPEF as the flow's extraction writes it, with coupling capacitors grounded at the net's own node (OpenSTA's treatment without SI), and cut into pieces at its ports. For every piece, the admittance moments at its ports are computed and fitted by a stable Padé approximation of order up to `q_max` (4 for every kit). The result is written as a SPICE subcircuit with the same name and the same port order as the full net (`NET.sp`). A testbench can include either one and instantiate it unchanged.

Two proof benches compare each macromodel with its full net in ngspice:

| Bench | What is compared |
|---|---|
| yparam | y-parameters of the macromodel against an AC run of the full net, every port pair, up to the net's Elmore frequency, and the same net terminated by the driver's resistance and the receivers' pin capacitance (transfer to every sink and driving-point admittance) |
| macromodel | transient runs with the driver cell, for the delay from the cell input to the driver pin and to every sink, the wire delay from the driver pin to every sink, and the slew at the driver pin and every sink |

RELIQ also measures its own Liberty of the kit's cells with ngspice (`make lib`, described in `doc/liberty.rst`). A kit's cells are released when its measured library passes signoff's liberty, logic and arcs checks and its median error against the kit's own tables (the kit median) is within the specification's limit. The limit is 10 % for cells simulated from extracted layout (sky130hd and sg13g2) and 25 % for ASAP7, whose cells are simulated from the kit's plain netlist.

| Kit | Cells | Worst against signoff's ngspice | Kit median against the shipped tables | Released |
|---|---|---|---|---|
| sky130hd | sky130_fd_sc_hd__mux2i_1, ebufn_4, fa_1, inv_1, nand2_1, buf_1 | 3.50 % (fa_1; ebufn_4's Z tables: 0.580 of the bound in RELIQ's own check) | 20.92 % | no cell |
| sg13g2 | sg13g2_a221oi_1, buf_8, inv_1, nand2_1 | 4.31 % | 3.45 % | all four |
| asap7 | BUFx4_ASAP7_75t_SL, INVx1_ASAP7_75t_SL, NAND2xp5_ASAP7_75t_SL | 1.87 % | 2.83 % | all three |

The figures come from the libraries committed at commit 4a7061f, judged at that commit on 2026-12-20 by `signoff run signoff/sg13g2.toml -v` and `signoff run signoff/asap7.toml -v` (both `SIGNOFF PASS`), and for sky130hd by `signoff run signoff/sky130hd_measured.toml` with `--only liberty,logic,arcs -v` and with `--only reference -v`, and by `reliq three-state sky130hd` (390 of 390 items within the bound). `doc/liberty.rst` gives each cell's worst point. signoff's arcs check loads a three-state output with the table's index as the external capacitor, while OpenSTA and RELIQ's tables count the pin's own capacitance in the index, so the Z delay and slew items of ebufn_4 stay open in two `tool:` rows of `signoff/pending`, and RELIQ's own check of the Z tables between grid points stands in for them. The shipped sky130hd tables are at fault, so no sky130hd cell is released and `liberty/reliq_sky130hd_ss_n40C_1v28.lib` is the measured library. For sg13g2 and asap7 the committed library is the released one.

This release covers three kits. The kit settings are in `kits/KIT.tcl`, and wire resistance and capacitance come from the flow's `platforms/PLATFORM/setRC.tcl`.

| Kit | Library and corner | Drivers and arcs of the benches | Receivers |
|---|---|---|---|
| sky130hd | `sky130_fd_sc_hd` at `ss_n40C_1v28` (1.28 V, -40 C) | `sky130_fd_sc_hd__mux2i_1`, A0 to Y with S=0 and A1=0, and `sky130_fd_sc_hd__ebufn_4`, A to Z with TE_B=0 | `sky130_fd_sc_hd__inv_1`, and on `comb_mixed` also `sky130_fd_sc_hd__nand2_1` with B tied high |
| sg13g2 | `sg13g2_stdcell` at `slow_1p08V_125C` (1.08 V, 125 C) | `sg13g2_a221oi_1`, A1 to Y with A2=1 and B1, B2, C1 at 0, and `sg13g2_buf_8`, A to X | `sg13g2_inv_1`, and on `comb_mixed_a221oi` also `sg13g2_nand2_1` with B tied high |
| asap7 | ASAP7 SLVT (`asap7sc7p5t`) at `ss_0p63V_100C` (0.63 V, 100 C) | `BUFx4_ASAP7_75t_SL`, A to Y | `INVx1_ASAP7_75t_SL`, and on `comb_mixed` also `NAND2xp5_ASAP7_75t_SL` with B tied high |

Each case net is driven by the driver that it was sized for, as its `NET.v` says. ASAP7's Liberty is two gzipped files, its units are ps and fF and its slew thresholds 10 % and 90 %, and its cells are simulated from the kit's plain netlist, prepared as `signoff` prepares it (`doc/kits.rst`).

## Limits

The limits are locked in `signoff/KIT.limits.toml` (the same rows for every kit) and are judged by `signoff`. Each ratio is the worst error divided by the larger of 5 % of the full-net value and 2 ps. A ratio of 1 is therefore the bound.

| Spec row | Figure | Max |
|---|---|---|
| macro_delay_ratio | macromodel.macro_delay_ratio | 1 |
| macro_wire_ratio | macromodel.macro_wire_ratio | 1 |
| macro_slew_ratio | macromodel.macro_slew_ratio | 1 |
| macro_yparam_pct | yparam.macro_yparam_pct (the larger of the plain and the terminated error) | 5 % |

## Getting started

You need the following before the first run:

| Prerequisite | Purpose |
|---|---|
| `PDK_ROOT` | the folder that holds `sky130A`, `ihp-sg13g2` and `asap7`, from which the kit files read the Liberty, SPICE netlist, LEF and device models |
| `FLOW_HOME` | the flow's `flow` folder, from which the kit files read `setRC.tcl` of each platform, and the Liberty and LEF of sg13g2 and ASAP7 |
| `ngspice`, `sta`, `yosys`, `signoff` and `gnuplot` on PATH | the tools listed under Tools below |
| Debian packages `tcl`, `tcllib`, `make` and `gnuplot-nox` | tclsh with tcllib, make and gnuplot (`.ci/run` installs them) |

Every `bin/reliq` command and every make target that uses the kit checks the kit and the tools it runs before its first step, and names what is missing. An unset `PDK_ROOT` or `FLOW_HOME` is named as well.

Then these commands, run from the project's root, do the main job of each kit and the tests:

    make qa
    make qa KIT=sg13g2
    make qa KIT=asap7
    make test

`make qa` runs `make lib` first, so its time grows with the cells. `taskset -c 0-5 make lib` on 2026-12-20 from the sources of commit 7a43c7e took 1,650 s for sky130hd (6 cores), 777 s for sg13g2 and 38 s for asap7, and `doc/liberty.rst` gives each cell's share. The QA sweep that follows took 317 s of ngspice wall time and 22 s of STA for sky130hd in `taskset -c 0-7 make qa` at commit fc45577, and 363 s and 24 s of wall time for sg13g2 and asap7 in `taskset -c 0,1,2 make qa KIT=...` at commit 6d70ddc.

`make qa` runs the main job on the built-in sample: the QA of the shipped tables of the kit (sky130hd unless `KIT=` names another) on every committed net (`doc/qa.rst`). It builds the measured Liberty, runs signoff's arcs check on it, times every cell, arc, side state, edge, net and input slew in OpenSTA with the shipped Liberty, the measured Liberty, and the shipped driver with the measured receivers, simulates the transistor cell into the full net with ngspice, with transistor receivers and with receivers of their measured pin capacitance, and says for the delay and slew at every pin whether the table or the load model is at fault. It names the parts past the bound (driver table, receiver capacitance, net, receiver model) and writes `reports/qa_KIT.md`, `build/qa/KIT/points.csv` and a PNG histogram per quantity and output edge, all with one run line that names the commit and a digest of the case nets read. Each report also puts the kits side by side, from the last full run of each kit, and `make qa` writes that table into the other kits' reports too. ASAP7's shipped tables were characterized with the driver waveform `PreDriver20.5` rather than a ramp, so its report names that waveform, as the shipped Liberty gives it, beside each finding, and it lists the OpenSTA warnings that the kit file expects of the shipped files. A run in which any point failed keeps the last good outputs, lists the failed points under `build/qa/KIT/failed/` and exits non-zero. `make proofs` runs the two proof benches of the macromodels.

`make test` is the whole CI job, `tests/run_ci.tcl`. For every kit with a configuration of its measured library (sky130hd, sg13g2 and asap7) it characterizes the kit's fixed sample of cells and lays it over a copy of the committed library (`make lib-sample`). It then runs the unit tests, and for each kit writes every macromodel afresh, runs `signoff run signoff/KIT.toml` as a whole (this takes minutes), runs `signoff run signoff/KIT_measured.toml --only liberty,logic,arcs` on the measured library, runs `reliq three-state KIT` for a kit with three-state cells (sky130hd), runs the fixed QA sample (the first arc of each output of each cell on the sample nets that it drives, both edges) and prints the bench figures. The arcs check of the measured library may leave items open only where a `tool:` row of `signoff/pending` names them. Last it checks the list of open items. It prints the time of each step and the total, ends with a line `N passed, N failed` and exits non-zero when any step failed.

The whole `.ci/run` of a clean clone is run as `env -i HOME=$(mktemp -d) PATH=$PATH PDK_ROOT=$PDK_ROOT FLOW_HOME=$FLOW_HOME taskset -c 0,1 bash .ci/run`, on 2 cores, where the plan allows 45 minutes. On 2026-12-20 the clone of commit 48ba91c took 1,043 s (17 min 23 s) and passed 1,289 tests and steps, and the sign-off runs of all three kits ended in `SIGNOFF PASS`:

| Step | sky130hd | sg13g2 | asap7 |
|---|---|---|---|
| `make lib-sample` | 180 s | 115 s | 37 s |
| unit tests (all kits) | 360 s | | |
| `make macro` | 8 s | 8 s | 4 s |
| `signoff run signoff/KIT.toml` | 84 s | 70 s | 27 s |
| `signoff run signoff/KIT_measured.toml --only liberty,logic,arcs` | 16 s | 10 s | 1 s |
| `reliq three-state KIT` | 62 s | | |
| QA sample | 39 s | 12 s | 10 s |

## Sign-off

`signoff` (version 1.6c, on the machine's PATH) is the tool that judges what the project builds, and the project cannot be signed off without it. Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed on `signoff/pending`, and such a run is not signed off. `make test` accepts both, and fails on any other verdict or on a non-zero exit.

The figures of a run are in `build/signoff/NAME/report.json`, with each tool's script and log beside it.

| Configuration | What it judges |
|---|---|
| `signoff/sky130hd.toml` | the macromodel spec rows, the committed library (`rebuilt`) and the planted faults; it names no lib and sets `models.no_liberty`, as signoff asks for a lib with nothing to simulate, because every cell of the only corner is withheld |
| `signoff/sg13g2.toml` | the macromodel spec rows, the released library of all four cells with every Liberty check (liberty, logic, arcs and reference), and the committed library (`rebuilt`) |
| `signoff/asap7.toml` | the macromodel spec rows, the released library of all three cells with every Liberty check, the reference check against the specification's 25 %, and the committed library (`rebuilt`) |
| `signoff/KIT_measured.toml` | the measured library of each kit, with `--only liberty,logic,arcs`; it ends in `SIGNOFF PARTIAL`, which is no sign-off, and `make test` requires each of the three checks to pass |

## Tools

The tools are used as they are installed on the machine. None is built or copied by the project.

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation, in batch mode with `OMP_NUM_THREADS=1` |
| OpenSTA (`sta`) 3.1.0 | QA timing; `tests/nets.test` reads every committed `NET.v` and `NET.spef` with the shipped Liberty, fails on any warning, and compares each net's capacitance and Elmore delays with RELIQ's; `tests/fixtures.test` compares the capacitance of every net of the routed fixtures; `tests/liberty_read.test` reads every written Liberty; the SDF check is an open item |
| Yosys 0.69 | `tests/yosys.test` maps a small design to each kit's measured library and proves it equal to the source; `tests/liberty_read.test` reads every written Liberty |
| signoff 1.6c | sign-off of each kit's configuration |
| gnuplot (Debian `gnuplot-nox`) | the PNG histograms of the QA report |
| tclsh 8.6 with tcllib 2.0 | the package `reliq` in `lib/reliq`, the tools and the tests |

`make test` checks that `ngspice`, `sta`, `yosys`, `signoff` and `gnuplot` are on PATH before anything else runs.

The CharLib package named for the peer characterisation (`charlib` 1.0.0) is served from PyPI here. It is not used by this release.

CI runs `.ci/run`, which installs the Debian packages `tcl`, `tcllib`, `make` and `gnuplot-nox`, checks that `ngspice`, `sta`, `yosys` and `signoff` are on PATH, and then runs `make test`.

## Commands

The make targets call `bin/reliq`, which you can also run directly, for example `tclsh bin/reliq lib sky130hd`. `tclsh bin/reliq help` prints the list below.

| Command | Action | Tools |
|---|---|---|
| `reliq nets ?--out DIR? KIT` | writes the case nets of the kit with `tools/gen_nets.tcl` | none |
| `reliq macro KIT` | writes the macromodel of every committed net | none |
| `reliq lib KIT ?OPTION VALUE ...?` | characterizes the kit's cells and writes the measured and the released Liberty; the options are `-cells`, `-dir`, `-netlist_dir` and `-lib_dir` | ngspice |
| `reliq lib KIT --sample` | characterizes the kit's `lib_sample` cells, compares them with the committed library, and lays them over a copy of it as the measured and released libraries of the build | ngspice |
| `reliq bench yparam KIT ?OPTION VALUE ...?` | the y-parameter proof bench; the options are `-nets`, `-dir`, `-macro_dir` and `-spice_dir` | ngspice |
| `reliq bench macromodel KIT ?OPTION VALUE ...?` | the transient proof bench, with the same options | ngspice |
| `reliq three-state KIT ?--lib FILE?` | checks every table of the three-state outputs of the measured library (or FILE) against a second ngspice run between grid points, and exits non-zero when an item misses | ngspice |
| `reliq qa KIT ?--sample?` | the QA of the shipped tables, or the fixed sample that CI runs | ngspice, sta, gnuplot |
| `reliq benchmark ?NODES? ?SPICE_NODES?` | the speed benchmark of `make bench` | ngspice |
| `reliq check KIT ?TOOL ...?` | checks the kit and the named tools, as every make target does first | the named ones |
| `reliq help` | prints the commands (also `--help`) | none |

An unknown command or kit is named in the error, and the known kits (the files `kits/*.tcl`) are listed. A characterization or bench in which any ngspice job or point fails exits non-zero and names the first failure with its job's log. The libraries are written under temporary names and renamed only when the whole run succeeded, so a failed run leaves the last good libraries as they were.

## Make targets

The kit defaults to sky130hd and can be set with `KIT=NAME`.

| Target | Action |
|---|---|
| check | checks the kit and the tools of the targets asked for (`reliq check`); every target below that uses the kit runs it first |
| nets | writes the case nets of the kit with `tools/gen_nets.tcl` |
| macro | writes the macromodel of every committed net |
| extract | writes the cell netlists that `signoff` simulates (`signoff extract`), for benches and characterization run outside `signoff` |
| lib | `extract`, then characterizes every cell of the kit and writes the measured and the released Liberty, whose measured library is committed in `liberty/` |
| lib-sample | `extract`, then the kit's CI sample of cells, compared with the committed library and laid over a copy of it |
| yparam | `macro`, then the y-parameter bench |
| macromodel | `macro` and `extract`, then the transient bench |
| proofs | `macro` and `extract`, then both benches |
| arcs | `lib`, then signoff's liberty, logic and arcs checks of the measured library |
| three-state | `lib`, then `reliq three-state KIT`, the check of the three-state tables between grid points |
| qa | `arcs` (and `three-state` for sky130hd), then the QA sweep and `reports/qa_KIT.md` |
| qa-sample | `arcs` (and `three-state` for sky130hd), then the QA sample that CI runs |
| unit | runs every `tests/*.test` file with `tests/all.tcl` |
| test | the whole CI job, `tests/run_ci.tcl` |
| bench | speed benchmark of moments and fit on the generator's 20,000-node tree (5 ports) and on a random 20,000-node tree with 8 sinks, and ngspice on a 2,000-node net against its macromodel |
| clean | removes `build/` |

`tclsh tests/all.tcl 'spef*'` runs only the test files that match the pattern.

## Files

| Path | Contents |
|---|---|
| `tests/cases/KIT/NET.sp`, `NET.spef`, `NET.v` | the committed case nets, written by `make nets` from one description each (`coupled.spef` and `coupled.v` hold the two nets `coupled_a` and `coupled_b`, sg13g2's nets carry the suffix of their driver, `_a221oi` or `_buf8`, and sky130hd's nets of ebufn_4 carry the suffix `_ebufn`; the mixed nets `comb_mixed` of sky130hd and ASAP7 and `comb_mixed_a221oi` of sg13g2 have the inverter and the NAND2 receiver in turn, with B tied high) |
| `tests/fixtures/KIT/lfsr_acc.spef`, `.v` | routed SPEF and netlist of the project's own design on each kit, made as `tests/fixtures/flow/README.md` says |
| `build/KIT/macro/NET.sub` | the macromodel of each net, its file name made reversible by `%XX` for every character other than a letter, digit, `_` or `-` |
| `build/KIT/macro/run.done` | the marker of the last run of `make macro` that modelled every net; a bench refuses a model of any other run |
| `build/KIT/` | run folders of the benches |
| `build/lib/KIT/measured/reliq_KIT_CORNER.lib` | the measured library, every characterized cell |
| `build/lib/KIT/reliq_KIT_CORNER.lib` | the released library, the measured cells less those that `withheld` in `kits/KIT.tcl` lists |
| `build/lib/KIT/sample/` | the libraries of the CI sample's cells alone |
| `liberty/reliq_KIT_CORNER.lib` | the committed library, written by `make lib`: the measured library, which for sg13g2 and asap7 is also the released one |
| `build/KIT/runs/char/` | the run folders of the characterization |
| `build/lib/KIT/threestate.txt` | the verdict of every item of the last `reliq three-state KIT`, which QA reads |
| `build/qa/KIT/points.csv`, `hist_QUANTITY_EDGE.png` | every row of the last good `make qa` and its histograms per quantity and output edge |
| `build/qa/KIT/reliq_receivers_KIT_CORNER.lib` | the measured receivers under the prefix `reliq_receiver_`, which QA links with the shipped driver |
| `build/qa/KIT/failed/` | what a failed `make qa` measured and every failed point with its message |
| `build/signoff/NAME/` | the last sign-off run of `signoff/NAME.toml` and its `report.json` |
| `build/benchmark/` | the speed benchmark's nets and decks |
| `signoff/pending` | the open items |

Everything under `build/` is written by the make targets and by `signoff`, and is not committed.

## Open items

What this release does not build yet is listed on `signoff/pending`, one row per item with its reason. Rows whose key begins with `reliq:` are items of the project plan, such as the SDF and the timed paths. `signoff` reads only the rows that name the configuration it runs.

A row must never leave an accuracy check open. `make test` fails on a row whose check is `arcs` or `reference`, or on a `spec` row of a macromodel (`macro_*`) or path (`path_*`) figure. The one exception is a row on named items of an arcs check whose reason starts with `tool:`, which says that signoff itself cannot judge those items. The two rows of ebufn_4's Z tables are of this kind, because signoff's arcs check loads a three-state output by another convention than OpenSTA's (`doc/liberty.rst`), and `reliq three-state` stands in for them and fails CI when an item misses. CI still fails every arcs item that no such row names. A cell left out of the released library is listed by name with its measured error and the run that measured it, and `make test` fails on a withheld row whose figure names no commit. signoff would list such a cell as `NAME:liberty:CELL/CORNER/present`. While `models.no_liberty` is set, the row is the project's own `reliq:withheld:CELL`.

| Row kind | Meaning |
|---|---|
| `reliq:withheld_corner:KIT_CORNER` | a corner whose every cell is withheld, with its kit median against the specification's limit and the run that measured it |
| `reliq:withheld:CELL` | a measured cell left out of the released library, with its median error against the kit and the run that measured it |
| `reliq:miss:FILE_NAME` | a test case that fails today and stays in; `tests/helpers.tcl` (`known_miss`) runs it, prints its outcome, and fails the file once it passes, so that the row is removed |

## Documents

| Document | Contents |
|---|---|
| `doc/macromodel.rst` | the macromodel step: model form, order rule, realization, proof benches and results |
| `doc/liberty.rst` | the measured Liberty: cells and arcs, simulation, grid, netlists, results and release |
| `doc/qa.rst` | the QA of the shipped tables: points, runs, attribution, run line, failures, CSV columns, results |
| `reports/qa_sky130hd.md`, `reports/qa_sg13g2.md`, `reports/qa_asap7.md` | the QA report of each kit, written by `make qa` and naming its run |
| `doc/kits.rst` | the kit files, their keys, the device models, the cell netlists and the case nets |
| `doc/design_review.rst` | every review finding and trial-run finding, with its fix and the test or run that covers it |
| `doc/plan.rst` | where the built design departs from the plan, and rules for the parts not built yet |
