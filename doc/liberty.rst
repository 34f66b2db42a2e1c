Measured Liberty
================

RELIQ measures its own Liberty of the kit's cells with ngspice, at the kit's lowest-voltage
corner, from the cell netlists that ``signoff`` simulates. You build it with::

    make lib KIT=sg13g2          # make extract, then every cell of kits/KIT.tcl lib_cells
    make lib-sample KIT=sg13g2   # the cells that CI characterizes, laid over the committed library

``make lib`` writes two libraries, named ``reliq_KIT_CORNER.lib``:

================================================ ================================================
file                                             contents
================================================ ================================================
``build/lib/KIT/measured/reliq_KIT_CORNER.lib``  every characterized cell
``build/lib/KIT/reliq_KIT_CORNER.lib``           the released cells, that is the measured ones
                                                 less those that ``withheld`` in the kit file lists
``liberty/reliq_KIT_CORNER.lib``                 the committed library, the measured library as
                                                 ``make lib`` wrote it
================================================ ================================================

The measured library feeds RELIQ's own proofs (the Yosys mapping, the macromodel benches and QA).
The released library is the one that ``signoff`` judges with every Liberty check. On sky130hd
every cell is withheld, so the committed file is the measured library and the released one holds
no cell. On sg13g2 and ASAP7 no cell is withheld, so the released library equals the measured
one, and the committed file is both the whole measured library and the released sample that
``[[rebuilt]]`` of ``signoff/KIT.toml`` compares.

Cells and arcs
--------------

The cells are ``lib_cells`` of ``kits/KIT.tcl``: for sky130hd, sky130_fd_sc_hd__mux2i_1,
sky130_fd_sc_hd__ebufn_4, sky130_fd_sc_hd__fa_1, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__nand2_1
and sky130_fd_sc_hd__buf_1, for sg13g2, sg13g2_a221oi_1, sg13g2_buf_8, sg13g2_inv_1 and
sg13g2_nand2_1, and for ASAP7, BUFx4_ASAP7_75t_SL, INVx1_ASAP7_75t_SL and NAND2xp5_ASAP7_75t_SL.
sky130's buffer is there because Yosys's ``abc`` stops on a library without one, and sg13g2's
buf_8 and ASAP7's BUFx4 serve the same end. From the
kit's Liberty RELIQ reads only the pins, each output's function and the range of the timing
indices. The arcs come from the function: for every input and every state of the other inputs,
the output follows the input if its two values differ, with a positive or negative sense.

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

ASAP7's shipped tables were characterized with the driver waveform ``PreDriver20.5``, which every
input pin names in ``driver_waveform_rise`` and ``driver_waveform_fall``. RELIQ's ASAP7 library
takes the kit's units (ps and fF) and slew thresholds (10 % and 90 %), and states its own
straight ramp over the kit's slew index (5 ps to 320 ps). Its input pins name no waveform.

Cells of two outputs
~~~~~~~~~~~~~~~~~~~~

sky130_fd_sc_hd__fa_1 has the inputs A, B and CIN and the outputs SUM and COUT. Each output gets
its arcs from its own function, so fa_1 has 18 arcs, each with its side state:

====== ====== ========================== ======================================================
output arcs   side states of each input  sense
====== ====== ========================== ======================================================
COUT   6      the two states in which    positive in both
              the other inputs differ
SUM    12     all four states of the     positive where the other inputs are equal, negative
              other inputs               where they differ
====== ====== ========================== ======================================================

Each SUM input is therefore written as two unconditional groups, one ``positive_unate`` and one
``negative_unate``, each holding the slower of its two states point by point, and four groups
with ``when``. Each COUT input has one unconditional group and two with ``when``. The output that
a run does not time is left on a node of its own with no load, so every table of an output is
measured with the other output unloaded. The input capacitance of each pin is measured in its
first arc, which for fa_1 is the pin's first arc to COUT.

Three-state cells
-----------------

A pin with a ``three_state`` attribute in the kit's Liberty is a three-state output. On sky130hd
that is Z of sky130_fd_sc_hd__ebufn_4, whose function is A and which floats while TE_B is high.
RELIQ writes ``three_state`` on Z and three arc types:

=========================== ================= ===================================================
timing_type                 from              how it is measured
=========================== ================= ===================================================
``combinational``           A, TE_B low       as any other arc, with no ``when``, because TE_B is
                                              held in the one state that drives Z
``three_state_enable``      TE_B falling      Z is held at the opposite rail by a conductance that
                                              is switched off over the half of the start delay
                                              before the input ramp, and then driven to A's level
                                              (A high gives cell_rise, A low cell_fall)
``three_state_disable``     TE_B rising       on the fixture below, to a move of Z by 10 % of the
                                              supply. Rise is 0 to Z and fall is 1 to Z, as
                                              Liberty defines them
=========================== ================= ===================================================

A disabled output holds its charge, so a disable arc on a capacitor never crosses (design review
finding R6). The disable fixture is a resistor from Z to the rail opposite its driven level, fed
from a source of its own so that the supply's energy stays the cell's. Its value is
``disable_resistance`` of the kit file, 200 kOhm for ebufn_4, and the library's header comment
states it. The driver must hold Z within 10 % of its rail against the resistor, or the point
fails. ebufn_4 holds Z at 7 mV and 1.234 V of 1.28 V. The delay runs from TE_B's threshold to a
move of Z by 10 % of the supply from that level. At slow TE_B ramps the driver weakens before the
threshold, so the fall table goes negative (as the kit's does at slews of 0.63 ns and above). The
transition tables of a disable arc are the scalar 0, because Z has no edge of its own once it
floats, and OpenSTA warns about a disable arc without them.

Z's ``capacitance``, ``rise_capacitance`` and ``fall_capacitance`` are measured with the driver
off. Z is driven by a ramp at the fourth grid slew with TE_B high, once per edge and level of A,
and the charge over swing is read 100 ns after the edge. The far internal node of the off driver
charges through a transistor in subthreshold, and about 1 nA still flows after 100 ns, but the
charge then lies within 1 % of its value at 40 ns. Each edge's value is the mean over the levels
of A.

The load that an off ebufn_4's Z puts on a net depends on A's level as well as on the edge, and
Liberty gives one value per edge. A path through a net that holds it can therefore miss the
specification's 10 % with either library. This case is failing.

Load convention of three-state outputs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

OpenSTA adds a three-state output's own capacitance C_Z to the load of every arc of that output
(10 fF on the net gives a ``total_output_net_capacitance`` of 14.661 fF with the shipped
ebufn_4). The transistor Z node already carries C_Z. RELIQ therefore indexes every Z table by the
external load plus C_Z, and places the index less C_Z (of the table's edge) as the capacitor in
ngspice, so that OpenSTA gets the delay that ngspice gives (finding R4). The external loads run
geometrically over the kit's index less the kit's own C_Z (0.5 fF to 91.56 fF), and the measured
C_Z is added to them.

signoff's arcs check uses the other convention. Its deck places the index as the external
capacitor, as ``build/signoff/sky130hd_measured/models/sky130_fd_sc_hd__ebufn_4/ss_n40C_1v28/arcs1-0.sp``
shows for the first index::

    alter cload_z = 8.220243e-15

The two conventions differ by C_Z, about 7.7 fF. On the measured ebufn_4 that put 12 of signoff's
Z delay and slew items 6.7 % to 43.1 % away from the tables, the most at small loads. RELIQ keeps OpenSTA's convention, because OpenSTA is the tool
whose delays the library serves. The Z delay and slew items of signoff's arcs check on ebufn_4 stay
open in two rows of ``signoff/pending`` whose reason starts with ``tool:`` and quotes that deck
line. CI accepts an open arcs item only where such a row names it.

RELIQ's own check stands in for those items and for the disable arcs, which signoff does not
simulate (it notes ``three_state_disable`` among the entry types that it leaves out)::

    reliq three-state sky130hd      # or: make three-state

It reads every table of each three-state output of the measured library and runs ngspice again
with the same decks and fixtures, at a quarter of the characterization's step ceiling. Each table
and edge gets a point inside every slew interval and every load interval, placed along both
diagonals of the table at the geometric middle of its intervals, so that the first and last
interval of each axis meet both ends of the other. Each capacitor is the point's load less the C_Z
that the library states. The table's bilinear value must be within the larger of 5 % of the
ngspice value and 2 ps. The command prints every item, exits non-zero when one misses, and writes
the verdicts to ``build/lib/KIT/threestate.txt``, where QA reads which three-state arcs may serve
as its reference.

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
                                edge, whichever is longer; on a disable point, a two-hundredth
                                of the ramp or a thousandth of the fixture's RC, whichever is
                                longer
integration                     Gear, ``trtol=0.15``, ``reltol=1e-4``, ``chgtol=1e-16``
delay, transition               threshold crossings of the waveforms that ngspice writes,
                                measured in Tcl; a transition is divided by the slew derate
internal energy                 the supply's energy over the run, less the mean of the first and
                                last leakage over the run, less C_load V² on an output rise
=============================== ===============================================================

With the trapezoidal default and the ceiling alone, a fast output edge after a slow input ramp was
taken in 59 ps steps and its transition came out 15 % long, which signoff's arcs check caught
(finding T3 of the design review). A ceiling of a fiftieth of the ramp alone made a 17 ps ramp into
the largest load cost 23,000 time points (finding T2). At ``reltol=1e-3``, buf_1's fall
transitions after slow ramps came out 0.25 to 0.5 ps long, and at the disable arcs' first
ceiling ebufn_4's disable fall at 3,989 ps and 99.3 fF came out 2.3 ps from a run with a 1 ps
ceiling, where the entry crosses zero and the bound is 2 ps (finding T8).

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
tables for that cell. The first round simulates 13 slews and 13 loads, the 7-point series and the
geometric middle of each of its intervals, and the written grid starts as the 7-point series.
Every interval of the written grid is then judged at its middle, along every written value of the
other axis, on the delay and transition of every side state and of every group that the library
writes from several states (the unconditional groups, and the enable and disable groups). Where
linear interpolation between the ends of an interval misses the middle by more than 0.4 of the
arc bound (the larger of 5 % and 2 ps), the middle joins the written grid, and the next round
simulates the middles of the two halves beside it at every load or slew simulated so far. The
rounds stop when no written interval needs a middle, and a cell that still needs one after four
rounds fails the run. Every interval of the written grid therefore meets 0.4 of the bound at its
middle. The grids of the committed libraries are:

================= ============== ============== ============== ============ ==============
cell              written slews  written loads  simulated      points       ngspice time
================= ============== ============== ============== ============ ==============
mux2i_1           11             7              21 x 13        3,276        322 s
ebufn_4           21             14             41 x 27        6,642        1,232 s
fa_1              7              7              13 x 13        6,084        4,759 s
inv_1             12             11             23 x 21        966          34 s
nand2_1           11             9              21 x 17        1,428        67 s
buf_1             9              7              17 x 13        442          22 s
a221oi_1          12             10             23 x 19        18,354       2,811 s
buf_8             11             9              21 x 17        714          208 s
sg13g2 inv_1      12             11             23 x 21        966          35 s
sg13g2 nand2_1    12             11             23 x 21        1,932        119 s
BUFx4             7              7              13 x 13        338          53 s
INVx1             7              7              13 x 13        338          14 s
NAND2xp5          7              7              13 x 13        676          36 s
================= ============== ============== ============== ============ ==============

The rows come from ``taskset -c 0-5 make lib`` of each kit on 2026-12-20, run from the sources of
commit 7a43c7e. The points count every side state and input edge, and the ngspice time of a cell
adds the time files of its runs, its pin and leakage runs included. The whole run of sky130hd took
18,838 points in 114 ngspice runs and 1,111 s of ngspice wall time on 6 cores, that of sg13g2
21,966 points in 108 runs and 563 s, and that of ASAP7 1,352 points in 14 runs and 28 s. fa_1 and
a221oi_1 cost the most, because each of their side states gets its own runs (18 and 21), and
ebufn_4's disable tables, which bend where the driver weakens during a slow TE_B ramp and cross
zero where the bound is 2 ps, took four rounds of middles.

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

sky130hd
~~~~~~~~

``signoff run signoff/sky130hd_measured.toml --only liberty,logic,arcs -v`` on 2026-12-20 at commit
4a7061f passed liberty (22 items) and logic (7), and its arcs check passed 389 of 400 items. The
11 others are delay and slew items of ebufn_4's Z tables, which that check loads with the index as
the external capacitor (above), and they stay open under the two ``tool:`` rows. The worst delay
or transition of each other cell against signoff's own ngspice runs was:

================= ======== ==================================================================
cell              worst    where
================= ======== ==================================================================
mux2i_1           -1.49 %  A1 to Y with A0 and S, fall transition between points, slew
                           2377 ps, load 19.15 fF
fa_1              +3.50 %  CIN to SUM with A and not B, rise delay between points, slew
                           151.5 ps, load 28.87 fF (4890 ps against 4725 ps)
inv_1             +0.87 %  rise transition between points, slew 2377 ps, load 9.98 fF
nand2_1           +1.18 %  B to Y, fall transition between points, slew 844 ps, load 28.0 fF
buf_1             -0.57 %  fall transition, slew 10 ps, load 5.76 fF
================= ======== ==================================================================

An unconditional table lay at most 3.39 % past the range of its side states' ngspice values (fa_1
CIN to SUM, negative, rise delay between points, 5053 ps against 4692 ps to 4887 ps).

``reliq three-state sky130hd`` at the same commit passed 390 of 390 items of ebufn_4:

=========================== ===== ==================================================================
tables                      items worst
=========================== ===== ==================================================================
A to Z                      156   0.079 of the bound, fall transition, slew 4393 ps, load 8.56 fF
                                  (141.97 ps against 141.41 ps)
TE_B to Z, enable           156   0.114 of the bound, rise transition, slew 2617 ps, load 12.37 fF
                                  (392.25 ps against 390.03 ps)
TE_B to Z, disable          78    0.580 of the bound, fall delay, slew 519 ps, load 20.81 fF
                                  (379.95 ps against 369.24 ps)
=========================== ===== ==================================================================

Z measured 7.756 fF on a rise and 7.684 fF on a fall with the driver off, where the kit ships
4.661 fF. fa_1's pin capacitances measured 6.855 fF (A), 5.828 fF (B) and 4.425 fF (CIN), where
the kit ships 5.717 fF, 5.279 fF and 4.028 fF.

The same command with ``--only reference -v`` at commit 4a7061f gave a kit median of 20.918 %
over 12,920 entries, where the specification allows 10 %. The cell medians were 15.9 % (mux2i_1),
24.9 % (ebufn_4, 2,184 entries of A to Z and the enable arcs), 20.5 % (fa_1, 19.2 % for COUT and
22.6 % for SUM), 33.0 % (inv_1), 27.3 % (nand2_1) and 11.0 % (buf_1). The measured tables agree
with ngspice, so the shipped tables are at fault at those points. Read from that check's
comparison file, the median signed error of the measured tables against the kit's was:

================= ========== ========== ================ ================
cell              cell_rise  cell_fall  rise_transition  fall_transition
================= ========== ========== ================ ================
mux2i_1           -2.9 %     -22.2 %    +0.2 %           -30.0 %
ebufn_4, A to Z   -25.1 %    +3.9 %     -31.7 %          -11.8 %
ebufn_4, enable   -22.3 %    +5.1 %     -32.1 %          -28.9 %
fa_1, COUT        +6.2 %     -19.6 %    +34.8 %          -16.6 %
fa_1, SUM         -0.4 %     -23.0 %    +33.4 %          -18.6 %
inv_1             +45.2 %    -23.8 %    +62.6 %          -30.8 %
nand2_1           +23.7 %    -22.6 %    +30.5 %          -28.3 %
buf_1             -0.4 %     +3.2 %     +14.9 %          -18.7 %
================= ========== ========== ================ ================

The kit's falls are slower than ngspice in every cell but ebufn_4 and buf_1, and the rises of
inv_1 and nand2_1 faster. The kit's ebufn_4 rises are slower. Every cell is therefore withheld and
the released library holds none.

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

sg13g2
~~~~~~

``signoff run signoff/sg13g2.toml -v`` judges the released library of all four cells at
slow_1p08V_125C with every Liberty check. On 2026-12-20 at commit 4a7061f it passed liberty (16
items), logic (4), arcs (282) and reference, and ended in ``SIGNOFF PASS``. The kit median against
the shipped tables was 3.45 % (3.4475 %, over 15,516 entries) where the specification allows 10 %,
and buf_8 was the furthest cell at 5.12 %. No cell is withheld, so the committed
``liberty/reliq_sg13g2_slow_1p08V_125C.lib`` is the released library.

The worst error of each cell's delay and transition tables against signoff's own ngspice runs,
read from the arcs items of that run's ``report.json``, was:

================= ======== ==================================================================
cell              worst    where
================= ======== ==================================================================
a221oi_1          +4.31 %  C1 to Y, unconditional rise delay, slew 216 ps, load 17.3 fF
buf_8             -1.60 %  A to X, rise transition between points, slew 1387 ps, load 31.2 fF
inv_1             -1.14 %  A to Y, rise delay between points, slew 79.4 ps, load 1.79 fF
nand2_1           -1.38 %  B to Y with A, rise transition between points, slew 1387 ps, load
                           14.0 fF
================= ======== ==================================================================

An unconditional table must give the slowest side state that its arc allows. The worst of
a221oi_1 is such a table: it holds the slowest of C1's nine states point by point, 426.9 ps,
against 409.2 ps for the slowest state that the arcs check simulated there. Every conditional
table of a221oi_1 was within 2.1 % of its own state.

ASAP7
~~~~~

``signoff run signoff/asap7.toml -v`` on 2026-12-20 at commit 4a7061f judged the released library
of all three cells at ss_0p63V_100C with every Liberty check. It passed liberty (13 items), logic
(3), arcs (65) and reference, and ended in ``SIGNOFF PASS``. The kit median against the shipped
tables was 2.83 % (2.8254 %, over 1,176 entries) where the specification allows 25 % for cells
simulated from the plain netlist, and NAND2xp5 was the furthest cell at 3.06 %. No cell is
withheld, and the committed file ``liberty/reliq_asap7_ss_0p63V_100C.lib`` is the released library.

The worst error of each cell's delay and transition tables against signoff's own ngspice runs,
read from the arcs items of that run, was:

================= ======== ==================================================================
cell              worst    where
================= ======== ==================================================================
BUFx4             -0.97 %  A to Y, rise delay between points, slew 240 ps, load 34.6 fF
INVx1             -1.06 %  A to Y, fall transition, slew 80 ps, load 0.72 fF
NAND2xp5          -1.87 %  B to Y, rise delay between points, slew 240 ps, load 1.08 fF
================= ======== ==================================================================

signoff's arcs check drives its inputs with a straight ramp, as RELIQ's library states, so
these figures do not involve the shipped ``PreDriver20.5`` waveform. The reference check compares
RELIQ's tables with the shipped ones point by point, and its median of 2.83 % includes the
difference between that waveform and the ramp.

In the ``.ci/run`` of a clean clone of commit eb5ecc6, ``tests/yosys.test`` mapped
``cmp4_sel.v`` to 19 INVx1 and 35 NAND2xp5 of the measured ASAP7 library and proved the netlist
equal to the source.

Own checks
----------

============================== ================================================================
test                           what it checks
============================== ================================================================
``tests/yosys.test``           for sky130hd, sg13g2 and ASAP7, Yosys maps
                               ``tests/fixtures/yosys/cmp4_sel.v`` to the kit's measured
                               library, only library cells remain, and a SAT miter proves the
                               netlist equal to the source; planted netlists and libraries fail
``tests/liberty_read.test``    OpenSTA and Yosys read the measured and released libraries of
                               every kit and every committed library, and link every cell with
                               no warning
``tests/sample.test``          the comparison of a sample cell with the committed library (a
                               value 1.01 % away, both orders, another grid, another word, a
                               missing cell), the overlay, and the released text without the
                               withheld cells
``tests/characterize.test``    lookup, grid, refinement (a middle missed by 0.39 and 0.42 of
                               the bound, a half whose own middle misses, a miss on a written
                               middle load, the slowest of two states in both orders, a missing
                               point, two points inside one interval, a three-state load
                               middle, the cut to the written grid), slowest state, point
                               measurements, a 10 fF capacitor's charge over swing, C V² from
                               the supply, one inv_1 point at two step ceilings, a cell whose
                               output is held low and a grid that runs out of rounds, each of
                               which fails the run and leaves the earlier libraries as they
                               were, the unloaded node of an output that a run does not time,
                               and fa_1's 18 arcs
``tests/interval.test``        the committed sky130hd library against ngspice at six points
                               inside kept intervals: ebufn_4's disable fall at 3,989 ps and the
                               last load index, at 261.5, 300 and 736.8 ps and the first, and at
                               486.2 ps and 8.56 fF, and buf_1's fall transition at 2,377 ps and
                               0.5 fF
``tests/logic.test``           function parsing, arcs, side states, ``when`` and ``sdf_cond``
``tests/threestate.test``      three-state arcs of ebufn_4 and of an active-high enable, the
                               check's points off the grid in every interval of both axes, the
                               bound just past and inside its
                               limit, the worst item in both orders, garbled items, the disable
                               delay by hand, a fixture that the driver cannot hold, the
                               shipped scalar disable tables, the committed library with A to Z
                               cell_rise 6 % slow (which fails the check at every point of that
                               table) and unchanged (which passes), and Z's capacitance against
                               ngspice's own integral
``reliq three-state KIT``      the three-state tables against a second ngspice run between grid
                               points (run by CI for sky130hd)
``tests/liberty.test``         every header attribute missing in turn, unknown units, nokit,
                               gzipped and garbled gzip files, missing semicolons, kits of two
                               files (a cell in both or in none, headers that disagree), and
                               the driver waveforms that input pins name
``tests/prepared.test``        the preparation of ASAP7's plain netlist and its agreement with
                               signoff's bench netlist
============================== ================================================================

CI sample
---------

Characterization is the cost that grows with the library, so CI does not run ``make lib``. It
runs ``make lib-sample`` for each kit, which characterizes the kit's ``lib_sample`` cells (the
cheapest brief cell and one receiver) into ``build/lib/KIT/sample/``, compares every group of each
sample cell with the same cell of ``liberty/reliq_KIT_CORNER.lib``, and fails when a word or the
count of numbers differs, or a number is more than 1 % away, which is the tolerance of signoff's
``rebuilt`` check. It then writes a copy of the committed library with the sample's groups laid
over it as the measured library of the build, and that copy less the withheld cells as the
released library. The Yosys and Liberty tests, the benches and the QA sample therefore read every
cell, and ``[[rebuilt]]`` compares the committed library with the one that the sample rebuilt.

======== ========================================== ===================================
kit      sample                                     points
======== ========================================== ===================================
sky130hd sky130_fd_sc_hd__mux2i_1, inv_1            4,242 (270 s of ngspice time)
sg13g2   sg13g2_buf_8, inv_1                        1,680 (200 s of ngspice time)
asap7    BUFx4_ASAP7_75t_SL, INVx1_ASAP7_75t_SL     676 (58 s of ngspice time)
======== ========================================== ===================================

The points and times come from the ``.ci/run`` of a clean clone of commit 48ba91c with
``taskset -c 0,1`` on 2026-12-20, where every sample cell agreed with the committed one to the last
printed digit. After a change to the characterization, ``make lib`` must be run for every kit and
its library committed, because the sample of CI will otherwise differ from the committed cells.

Neither OpenSTA 3.1.0 nor Yosys 0.69 reports an attribute that Liberty does not define, so the
read check cannot catch one. That case is a listed miss
(``reliq:miss:liberty_read_planted_unknown_attribute``).
