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
with the same decks and fixtures at four points per table and edge: off the grid in both axes, the
last slew interval with the first load interval, the first slew interval with the last load
interval, and both last intervals, each at the geometric middle of its interval. Each capacitor is
the point's load less the C_Z that the library states. The table's bilinear value must be within
the larger of 5 % of the ngspice value and 2 ps. The command prints every item, exits non-zero when
one misses, and writes the verdicts to ``build/lib/KIT/threestate.txt``, where QA reads which
three-state arcs may serve as its reference.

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
midpoints are dropped. This kept:

================= ========== =========
cell              slews      loads
================= ========== =========
mux2i_1           11         7
ebufn_4           10         8
fa_1              7          7
inv_1             12         10
nand2_1           11         8
buf_1             8          7
a221oi_1          12         10
buf_8             11         9
sg13g2 inv_1      12         11
sg13g2 nand2_1    12         11
BUFx4             7          7
INVx1             7          7
NAND2xp5          7          7
================= ========== =========

The sky130hd rows come from ``taskset -c 5,6,7 make lib`` on 2026-12-20, run from the sources of
commit d4bcfce. That run took 10,478 points in 74 ngspice runs, 6,115 s of ngspice time and
2,041 s of wall time on 3 cores. fa_1 alone took 6,084 points in 38 runs and 5,514 s of ngspice
time (0.906 s a point, read from the time files of its runs, against 0.04 s to 0.23 s for the
other cells), because each of its 18 side states gets two runs of 169 points. No midpoint of fa_1
was kept. The other five cells came out equal to the committed library to the last digit.

The sg13g2 rows come from ``make lib KIT=sg13g2``, run by ``taskset -c 3,4,5,6 make qa KIT=sg13g2``
on 2026-12-20 at commit d07b9be. That run took 8,450 points in 58 ngspice runs, 1,746 s of ngspice
time (0.207 s a point) and 450 s of wall time on 4 cores. a221oi_1 alone took 7,098 points,
because each of its 21 side states gets its own runs.

The ASAP7 rows come from ``taskset -c 2,3,4 make lib KIT=asap7`` on 2026-12-20 at commit aa6f6c3.
No midpoint of the ASAP7 cells was kept, so linear interpolation between the 7 points of each
axis missed no midpoint by more than 0.4 of the bound. The run took 1,352 points in
14 ngspice runs, 153 s of ngspice time (0.113 s a point) and 52 s of wall time on 3 cores.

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

``signoff run signoff/sky130hd_measured.toml --only liberty,logic,arcs -v`` on 2026-12-20 passed
liberty (16 items), logic (4) and arcs (145) on the measured library of four cells. After the unconditional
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

With sky130_fd_sc_hd__ebufn_4 added, the same run on 2026-12-20 at commit c696245 passed liberty
(19 items) and logic (5), and its arcs check passed 163 of 175 items. The 12 others are delay and
slew items of ebufn_4's Z tables, which that check loads with the index as the external capacitor
(above), and they stay open under the two ``tool:`` rows. The other cells' tables were those of the
earlier run, unchanged to the last digit. ``reliq three-state sky130hd`` at the same commit passed
40 of 40 items of ebufn_4:

=========================== ===== ==================================================================
tables                      items worst
=========================== ===== ==================================================================
A to Z                      16    0.149 of the bound, fall transition, slew 3859 ps, load 67.7 fF
                                  (352.71 ps against 350.10 ps)
TE_B to Z, enable           16    0.788 of the bound, fall transition, slew 3859 ps, load 8.56 fF
                                  (76.30 ps against 73.41 ps)
TE_B to Z, disable          8     0.240 of the bound, rise delay, slew 3859 ps, load 8.56 fF
                                  (1692.39 ps against 1712.92 ps)
=========================== ===== ==================================================================

Z measured 7.756 fF on a rise and 7.684 fF on a fall with the driver off, where the kit ships
4.661 fF.

With sky130_fd_sc_hd__fa_1 added, ``signoff run signoff/sky130hd_measured.toml --only
liberty,logic,arcs -v`` on 2026-12-20 at commit 4a9e19a passed liberty (22 items) and logic (7),
and its arcs check passed 388 of 400 items. All 225 items of fa_1 passed, and the 12 open items are
those of ebufn_4 above. The worst delay or transition of fa_1 against signoff's own ngspice runs
was +3.51 %, CIN to SUM with A and not B, rise delay between points, slew 151.5 ps, load 28.87 fF
(4891 ps against 4725 ps). An unconditional table lay at most 3.42 % past the range of its side
states' ngspice values (CIN to SUM, negative, rise delay between points, 5054 ps against 4692 ps
to 4887 ps). fa_1's pin capacitances measured 6.855 fF (A), 5.828 fF (B) and 4.425 fF
(CIN), where the kit ships 5.717 fF, 5.279 fF and 4.028 fF. The run took 18 s.

The same command with ``--only reference -v`` at commit 4a9e19a gave a kit median of 20.135 %
over 11,044 entries. fa_1's own median was 20.5 % over its 5,292 entries, 19.2 % for COUT and
22.6 % for SUM. The other cells' medians were those of the earlier run below.

``signoff run signoff/sky130hd_measured.toml --only reference -v`` at commit c696245, before fa_1,
gave a kit median of 19.64 % against 10 %, over 5,752 entries, with cell medians of 15.8 % (mux2i_1),
26.2 % (ebufn_4, 560 entries of A to Z and the enable arcs), 33.3 % (inv_1), 26.3 % (nand2_1)
and 10.7 % (buf_1). Before ebufn_4 was added, the kit median was 19.35 % over 5,192 entries. The
measured tables agree with ngspice, so the shipped tables are at fault at those points. Read from
that check's comparison file, the median signed error of the measured tables against the kit's
was:

================= ========== ========== ================ ================
cell              cell_rise  cell_fall  rise_transition  fall_transition
================= ========== ========== ================ ================
mux2i_1           -2.9 %     -22.2 %    +0.3 %           -29.9 %
ebufn_4, A to Z   -26.9 %    +4.1 %     -38.0 %          -6.1 %
ebufn_4, enable   -23.2 %    +6.1 %     -38.2 %          -28.1 %
fa_1, COUT        +6.2 %     -19.6 %    +34.8 %          -16.5 %
fa_1, SUM         -0.4 %     -23.0 %    +33.4 %          -18.5 %
inv_1             +47.0 %    -24.5 %    +62.5 %          -31.1 %
nand2_1           +23.0 %    -22.0 %    +31.1 %          -26.2 %
buf_1             +0.3 %     +3.1 %     +14.9 %          -18.6 %
================= ========== ========== ================ ================

The kit's falls are slower than ngspice in every cell but ebufn_4, and the rises of inv_1 and
nand2_1 faster. The kit's ebufn_4 rises are slower. The fa_1 rows come from the run at commit
4a9e19a, the others from the run at commit c696245, which gave the same cell medians as the later
run. Every cell is therefore withheld and the released library holds none.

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

``signoff run signoff/sg13g2.toml`` judges the released library of all four cells at
slow_1p08V_125C with every Liberty check. In the run of ``taskset -c 3,4,5,6 make test`` on 2026-12-20 at commit cc25a1f it passed liberty (16 items), logic (4),
arcs (282) and reference, and ended in ``SIGNOFF PASS``. The kit median against the shipped tables
was 3.45 % (3.4512 %, over 15,516 entries) where the specification allows 10 %, and inv_1 was the
furthest cell at 5.05 %. No cell is withheld, so sg13g2 has RELIQ's first released library,
committed as ``liberty/reliq_sg13g2_slow_1p08V_125C.lib``.

The worst error of each cell's delay and transition tables against signoff's own ngspice runs,
read from the arcs items of that run's ``report.json``, was:

================= ======== ==================================================================
cell              worst    where
================= ======== ==================================================================
a221oi_1          +4.30 %  C1 to Y, unconditional rise delay, slew 216 ps, load 17.3 fF
buf_8             -1.16 %  A to X, rise delay between points
inv_1             -1.18 %  A to Y, rise delay between points
nand2_1           -1.34 %  A to Y with B, rise delay between points
================= ======== ==================================================================

An unconditional table must give the slowest side state that its arc allows. The worst of
a221oi_1 is such a table: it holds the slowest of C1's nine states point by point, 426.8 ps,
against 409.2 ps for the slowest state that the arcs check simulated there. Every conditional
table of a221oi_1 was within 2.3 % of its own state.

ASAP7
~~~~~

``signoff run signoff/asap7.toml -v`` on 2026-12-20 at commit 5c0091d judged the released library
of all three cells at ss_0p63V_100C with every Liberty check. It passed liberty (13 items), logic
(3), arcs (65) and reference, and ended in ``SIGNOFF PASS``. The kit median against the shipped
tables was 2.83 % (2.8306 %, over 1,176 entries) where the specification allows 25 % for cells
simulated from the plain netlist, and NAND2xp5 was the furthest cell at 3.08 %. No cell is
withheld, and the committed file ``liberty/reliq_asap7_ss_0p63V_100C.lib`` is the released library.

The worst error of each cell's delay and transition tables against signoff's own ngspice runs,
read from the arcs items of that run, was:

================= ======== ==================================================================
cell              worst    where
================= ======== ==================================================================
BUFx4             -0.86 %  A to Y, rise delay between points, slew 240 ps, load 34.6 fF
INVx1             -0.79 %  A to Y, fall transition, slew 80 ps, load 0.72 fF
NAND2xp5          -1.91 %  B to Y, rise delay between points, slew 240 ps, load 1.08 fF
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
``tests/characterize.test``    lookup, grid, refinement, slowest state, point measurements, a
                               10 fF capacitor's charge over swing, C V² from the supply, one
                               inv_1 point at two step ceilings (641.342 against 641.646 ps),
                               a cell whose output is held low, which fails the run and
                               leaves both earlier libraries as they were, the unloaded node of
                               an output that a run does not time, and fa_1's 18 arcs
``tests/logic.test``           function parsing, arcs, side states, ``when`` and ``sdf_cond``
``tests/threestate.test``      three-state arcs of ebufn_4 and of an active-high enable, the
                               check's points off the grid, the bound just past and inside its
                               limit, the worst item in both orders, garbled items, the disable
                               delay by hand, a fixture that the driver cannot hold, the
                               shipped scalar disable tables, the committed library with A to Z
                               cell_rise 6 % slow (which fails the check) and unchanged (which
                               passes), and Z's capacitance against ngspice's own integral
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
sky130hd sky130_fd_sc_hd__mux2i_1, inv_1            2,366 (321 s of ngspice time)
sg13g2   sg13g2_buf_8, inv_1                        676 (169 s of ngspice time)
asap7    BUFx4_ASAP7_75t_SL, INVx1_ASAP7_75t_SL     676 (92 s of ngspice time)
======== ========================================== ===================================

The points and times of sky130hd and sg13g2 come from ``make lib-sample`` of each kit in
``taskset -c 3,4,5,6 make test`` on 2026-12-20 at commit cc25a1f, where both samples agreed with
the committed cells to the last printed digit. The asap7 row comes from the ``.ci/run`` of a clean
clone of commit eb5ecc6 with ``taskset -c 2,3``, where the ASAP7 sample agreed with the committed
cells to the last printed digit as well. After a change to the characterization, ``make lib`` must be run for every kit
and its library committed, because the sample of CI will otherwise differ from the committed
cells.

Neither OpenSTA 3.1.0 nor Yosys 0.69 reports an attribute that Liberty does not define, so the
read check cannot catch one. That case is a listed miss
(``reliq:miss:liberty_read_planted_unknown_attribute``).
