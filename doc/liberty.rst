Measured Liberty
================

RELIQ measures its own Liberty of the kit's cells with ngspice, at the kit's lowest-voltage
corner, from the cell netlists that ``signoff`` simulates. You build it with::

    make lib              # make extract, then every cell of kits/KIT.tcl lib_cells

``make lib`` writes two libraries:

============================================================== ==================================
file                                                           contents
============================================================== ==================================
``build/lib/sky130hd/measured/reliq_sky130hd_ss_n40C_1v28.lib`` every characterized cell
``build/lib/sky130hd/reliq_sky130hd_ss_n40C_1v28.lib``          the released cells, that is the
                                                               measured ones less those that
                                                               ``withheld`` in the kit file lists
``liberty/reliq_sky130hd_ss_n40C_1v28.lib``                     the committed sample, equal to
                                                               the measured library
============================================================== ==================================

The measured library feeds RELIQ's own proofs (the Yosys mapping now, QA and the timed paths
later). The released library is the one that ``signoff`` would judge.

Cells and arcs
--------------

The cells are ``lib_cells`` of ``kits/KIT.tcl``: for sky130hd, sky130_fd_sc_hd__mux2i_1,
sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1 and sky130_fd_sc_hd__buf_1. The buffer is there
because Yosys's ``abc`` stops on a library without one. From the kit's Liberty RELIQ reads only
the pins, each output's function and the range of the timing indices. The arcs come from the
function: for every input and every state of the other inputs, the output follows the input if
its two values differ, with a positive or negative sense.

Each arc then gets these timing groups:

========================= ====================================================================
group                     tables
========================= ====================================================================
unconditional, one per    point by point, the delay of the slowest side state of that sense for
sense                     each output edge, with that state's transition (S to Y of mux2i_1 has a
                          positive and a negative group)
one per side state        ``when`` and ``sdf_cond`` of the state, its own sense and tables
internal_power            for each output edge, the mean energy over the states
========================= ====================================================================

Every input pin has ``capacitance``, ``rise_capacitance`` and ``fall_capacitance`` from charge over
swing, measured in the pin's first sensitizing state at the fourth grid slew and the smallest grid
load. The cell has ``leakage_power`` in every input state and their mean as
``cell_leakage_power``. The area is width times height of the cell's LEF ``SIZE``, and the function
is written again from RELIQ's own parse of the kit's. The header takes the kit's units,
thresholds, slew derate, nominal values and operating conditions, and states the input ramp as a
``normalized_driver_waveform``.

Simulation
----------

Every (cell, arc, side state, input edge) is one ngspice run of ``templates/char_arc.sp`` that
loops over the grid with ``alterparam`` and ``reset``, in a run folder of its own under
``build/KIT/runs/char``. All runs of all cells share one job list, one ngspice process a core and
one thread a process. The deck is RELIQ's own model header (the kit's ``ss`` section and start-up
file) at the corner's temperature and supply.

=============================== ===============================================================
setting                         value
=============================== ===============================================================
input                           a straight ramp whose full swing lasts the slew times the slew
                                derate over the slew-threshold span (0.6 for 20-80 %), starting
                                at a tenth of its own length
end time                        start + ramp + 6 times the delay plus transition that the kit's
                                table gives there; only the window comes from the kit
step ceiling                    a fiftieth of the ramp or a hundredth of the expected output
                                edge, whichever is longer
integration                     Gear, ``trtol=0.15``, ``reltol=1e-3``, ``chgtol=1e-16``
delay, transition               threshold crossings of the waveforms that ngspice writes,
                                measured in Tcl; a transition is divided by the slew derate
internal energy                 the supply's energy over the run, less the mean of the first and
                                last leakage over the run, less C_load V² on an output rise
=============================== ===============================================================

With the trapezoidal default and the ceiling alone, a fast output edge after a slow input ramp was
taken in 59 ps steps and its transition came out 15 % long, which signoff's arcs check caught
(finding T3 of the design review). A ceiling of a fiftieth of the ramp alone made a 17 ps ramp into
the largest load cost 23,000 time points (finding T2).

A point whose run stops early, whose output never crosses its delay threshold or never completes
its transition is an error for that point, never a default. So is an ngspice job that exits
non-zero, reports an error in its log or leaves a data file unwritten. ``reliq lib`` then lists
every failure, exits non-zero and names the first with its job's log. Both libraries are written
under temporary names and renamed only when the whole run succeeded, so a failed or interrupted
run leaves the last good libraries as they were. ``reliq lib`` checks that ngspice is on PATH
before its first step.

Grid
----

The slews and loads run geometrically from the smallest to the largest index value of the kit's
tables for that cell. RELIQ simulates 13 slews and 13 loads, the 7-point series and the geometric
midpoint of each interval. A midpoint row or column stays in the tables only where linear
interpolation between its neighbours, on the 7-point grid of the other axis, misses the delay or
transition of any state by more than 0.4 of the arc bound (the larger of 5 % and 2 ps). The other
midpoints are dropped. On sky130hd this kept:

================= ========== =========
cell              slews      loads
================= ========== =========
mux2i_1           11         7
inv_1             12         10
nand2_1           11         8
buf_1             8          7
================= ========== =========

Netlists
--------

The cells are simulated from the netlists that ``make extract`` writes into ``build/extracted``.
For sky130hd and sg13g2 it runs ``signoff extract signoff/KIT.toml``, with ``parasitics = "c"``.
ASAP7 cells have no layout, so for that kit it prepares the cells of the kit's plain netlist as
``signoff`` does (``doc/kits.rst`` gives the rules). The kit's Liberty may be several files, and
gzipped, as ``doc/kits.rst`` describes.

On sky130hd the kit median was measured with both extractions, in trial runs of signoff's
reference check on 2026-12-20, before the unconditional groups were split by sense (finding T7).

=========== ============ =========== =========== =========== =========== ==================
extraction  kit median   mux2i_1     inv_1       nand2_1     buf_1       ngspice s a point
=========== ============ =========== =========== =========== =========== ==================
c           19.43 %      15.4 %      33.3 %      26.3 %      10.7 %      0.056
rc          18.91 %      16.3 %      29.4 %      25.2 %      11.7 %      0.098
=========== ============ =========== =========== =========== =========== ==================

Both miss 10 % by far, and "c" costs little more than half as much, so "c" is kept. The benches
use it too.

Results and release
-------------------

``signoff run signoff/sky130hd_measured.toml --only liberty,logic,arcs -v`` on 2026-12-20 passed
liberty (16 items), logic (4) and arcs (145) on the measured library. After the unconditional
groups were split by sense (finding T7) it passed arcs with 153 items. The worst delay or transition
of each cell against signoff's own ngspice runs was:

================= ======== ==================================================================
cell              worst    where
================= ======== ==================================================================
mux2i_1           +1.38 %  A0 to Y with A1 and not S, rise transition between points, slew
                           3989 ps, load 5.18 fF
inv_1             +0.96 %  fall transition between points, slew 2377 ps, load 97.8 fF
nand2_1           +1.31 %  B to Y, fall transition between points, slew 844 ps, load 28.0 fF
buf_1             -0.33 %  fall transition between points, slew 152 ps, load 0.81 fF
================= ======== ==================================================================

``signoff run signoff/sky130hd_measured.toml --only reference -v`` on the same library gave a kit
median of 19.35 % against 10 %, over 5,192 entries, with cell medians of 15.8 % (mux2i_1),
33.3 % (inv_1), 26.3 % (nand2_1) and 10.7 % (buf_1). The measured tables agree with ngspice, so
the shipped tables are at fault at those points. Read from that check's comparison file, the
median signed error of the measured tables against the kit's was:

========= ========== ========== ================ ================
cell      cell_rise  cell_fall  rise_transition  fall_transition
========= ========== ========== ================ ================
mux2i_1   -2.9 %     -22.2 %    +0.3 %           -29.9 %
inv_1     +47.0 %    -24.5 %    +62.5 %          -31.1 %
nand2_1   +23.0 %    -22.0 %    +31.1 %          -26.2 %
buf_1     +0.3 %     +3.1 %     +14.9 %          -18.6 %
========= ========== ========== ================ ================

The kit's falls are slower than ngspice in every cell, and the rises of inv_1 and nand2_1 faster.
Every cell is therefore withheld and the released library holds none.

The withheld corner is a finding about the shipped tables. The row
``reliq:withheld_corner:sky130hd_ss_n40c_1v28`` in ``signoff/pending`` gives its kit median with
the run that measured it, and each withheld cell has its own row ``reliq:withheld:CELL`` with its
median and run. ``reliq lib`` prints only the kit file's reason for each withheld cell, which holds
no figure, because no figure of that check comes from the run that prints it.

For a lib with nothing to simulate, signoff asks you to name no lib and set
``models.no_liberty``. ``signoff/sky130hd.toml`` does so, and CI runs
``signoff/sky130hd_measured.toml`` with ``--only liberty,logic,arcs`` on the measured library.
That run ends in ``SIGNOFF PARTIAL``, which is no sign-off, and CI requires each of its three
checks to pass.

Own checks
----------

============================== ================================================================
test                           what it checks
============================== ================================================================
``tests/yosys.test``           Yosys maps ``tests/fixtures/yosys/cmp4_sel.v`` to the measured
                               library, only library cells remain, and a SAT miter proves the
                               netlist equal to the source; planted netlists and libraries fail
``tests/liberty_read.test``    OpenSTA and Yosys read the measured, released and sample
                               libraries and link every cell with no warning
``tests/characterize.test``    lookup, grid, refinement, slowest state, point measurements, a
                               10 fF capacitor's charge over swing, C V² from the supply, one
                               inv_1 point at two step ceilings (641.342 against 641.646 ps),
                               and a cell whose output is held low, which fails the run and
                               leaves both earlier libraries as they were
``tests/logic.test``           function parsing, arcs, side states, ``when`` and ``sdf_cond``
``tests/liberty.test``         every header attribute missing in turn, unknown units, nokit,
                               gzipped and garbled gzip files, missing semicolons, kits of two
                               files (a cell in both or in none, headers that disagree)
``tests/prepared.test``        the preparation of ASAP7's plain netlist and its agreement with
                               signoff's bench netlist
============================== ================================================================

Neither OpenSTA 3.1.0 nor Yosys 0.69 reports an attribute that Liberty does not define, so the
read check cannot catch one. That case is a listed miss
(``reliq:miss:liberty_read_planted_unknown_attribute``).
