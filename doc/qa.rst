QA of the shipped tables
========================

QA answers RELIQ's question for a kit: does the shipped Liberty, loaded in OpenSTA, predict the
delay and slew that the cell really produces into an RC net? When it does not, QA says which part
of the prediction is wrong, so that you know where a fix belongs. The table part is split into
the driver's own tables and the receivers' pin capacitance, and the load-model part into
OpenSTA's treatment of the net and the receivers' pin model. You run it with::

    make qa               # make lib, signoff's arcs check of the measured library, the sweep
    make qa-sample        # the fixed sample that CI runs

``make qa`` writes every row to ``build/qa/KIT/points.csv``, one histogram PNG per quantity and
output edge to ``build/qa/KIT/``, and the short report ``reports/qa_KIT.md``. All three carry the
same run line.

Points and rows
---------------

A point is one simulated case: a cell, arc, side state, input edge, net and input slew. A row is
one line of ``points.csv``, the delay or the slew at one pin of a point. The console, the report
and this guide use both words in exactly this sense, and the verdicts are counted in rows.

============== ==================================================================================
part           source
============== ==================================================================================
cells          ``qa_cells`` of ``kits/KIT.tcl`` (mux2i_1, ebufn_4, inv_1 and nand2_1 of sky130hd,
               a221oi_1, buf_8, inv_1 and nand2_1 of sg13g2, and BUFx4, INVx1 and NAND2xp5 of
               ASAP7)
arcs, states   every sensitizing side state of each input, from the cell's function, and the
               enable arcs of a three-state output (below)
edges          both input edges, so both output edges
nets           the nets of the committed SPEF files in ``tests/cases/KIT`` that the cell drives
receivers      the cell that ``NET.v`` places at each sink, which must be one of the kit's
               receivers
input slews    the first, the middle and the last entry of the kit's own slew index (10 ps,
               224 ps and 5 ns for sky130hd, 18.6 ps, 329 ps and 2.51 ns for sg13g2, 5 ps,
               40 ps and 320 ps for ASAP7), so the shipped table is read on its rows
============== ==================================================================================

A kit without ``qa_drives`` has every cell drive every net, as ASAP7 does. A kit with several drivers gives in
``qa_drives`` the driver whose nets each cell drives, and QA reads the driver of each net from its
``NET.v``. Every net of the kit must be driven by at least one cell. On sg13g2, a221oi_1 drives
its own twelve nets and buf_8 its own eleven. inv_1 and nand2_1 share the load index of a221oi_1
(1 fF to 0.3 pF), so they drive the nets that were sized for that range, comb_mixed_a221oi
included. On sky130hd, mux2i_1, fa_1, inv_1 and nand2_1 drive mux2i_1's twelve nets, comb_mixed
included, and ebufn_4 drives its own eleven, whose names end in ``_ebufn`` and whose load counts
the shipped Z capacitance, as OpenSTA does. The sinks u2 and u4 of each comb_mixed net are nand2_1
with B tied high, so nand2_1 is also timed as a receiver there:

======== ================= ======================================================
kit      net               cells that drive it
======== ================= ======================================================
sky130hd comb_mixed        mux2i_1, fa_1, inv_1, nand2_1
sg13g2   comb_mixed_a221oi a221oi_1, inv_1, nand2_1
asap7    comb_mixed        BUFx4_ASAP7_75t_SL, INVx1_ASAP7_75t_SL, NAND2xp5_ASAP7_75t_SL
======== ================= ======================================================

A point
whose C_eff leaves the measured load index is reported apart, as below. The report lists the nets
of each cell.

A cell of two outputs (fa_1) drives each net from one output at a time, and its other output
goes to a port of its own with no load. The case net names the output of its own driver
(mux2i_1's Y), so QA writes a copy of the SPEF into its run folder in which the driver pin is
renamed to the output being timed (``u0:Y`` becomes ``u0:SUM``, through ``*NAME_MAP`` where the
file uses one), and OpenSTA reads that copy. ngspice reads the case net's own ``NET.sp``, which
names no cell.

The sample that CI runs takes the first arc and state of each output of each cell on the nets
``qa_sample_nets`` that the cell drives, with both edges: line_long, comb and line_long_ebufn on sky130hd,
line_long_a221oi and comb_buf8 on sg13g2, and line_long and comb_mixed on ASAP7.

Three-state drivers
~~~~~~~~~~~~~~~~~~~

A driver with a three-state output (ebufn_4) is timed on two kinds of arc. The function's arc (A
to Z) runs with the enable input in the state that drives Z (TE_B low), held by case analysis,
and it has no ``when``. The enable arc (TE_B falling to Z) runs in each state of A, and its
ngspice runs hold Z at the opposite rail until the input ramp starts, as the characterization
does. STA keeps the unconditional arc of the point's sense, which for TE_B is the enable arc,
because the disable arc has the other sense. Disable arcs are not timed, because a floating net
has no delay for STA to predict.

OpenSTA adds the driver's own Z capacitance to the net, and the measured tables are indexed the
same way. The lumped run therefore places C_eff less the measured C_Z of the edge. A three-state
arc serves as reference where signoff's arcs check passed it, or, for the items that a ``tool:``
row of ``signoff/pending`` leaves open, where ``reliq three-state`` passed every item of the arc
(it writes ``build/lib/KIT/threestate.txt``, and ``make qa`` runs it first). The report's section
"Three-state outputs" gives the shipped Z capacitance against the one measured with the driver
off.

Runs of a point
---------------

Each point is simulated three ways and timed three ways, with two more delay calculators beside:

==================== ============================================================================
run                  source
==================== ============================================================================
truth                ngspice, the transistor cell into ``NET.sp`` with a transistor receiver at
                     every sink, the library's straight input ramp, Gear integration as in the
                     characterization
pin-capacitance      the same deck with every receiver replaced by a capacitor of that receiver
truth                pin's capacitance in the measured library, the rise or the fall value for
                     the sink's edge
lumped               ngspice, the cell into a capacitor of STA's C_eff
shipped              OpenSTA with the kit's Liberty, ``NET.spef`` and the default delay calculator
mixed                OpenSTA with the shipped driver and RELIQ's measured receivers
measured             OpenSTA with RELIQ's measured library
arnoldi, prima       the shipped Liberty with those calculators, reported beside
==================== ============================================================================

A receiver's other inputs are held in the first side state in which its pin moves its output,
which is the state that its capacitance was measured in.

OpenSTA reads a Verilog netlist that QA writes for each cell and SPEF file, in which every net of
the file is driven by the cell and every sink is the receiver of the case netlist. The mixed run
reads a second netlist in which each receiver carries the name of its measured copy.

Receiver library
~~~~~~~~~~~~~~~~

The mixed run needs the shipped driver and the measured receivers in one design, and a cell such
as inv_1 can be both. QA therefore writes the measured receivers into a library of their own,
``build/qa/KIT/reliq_receivers_KIT_CORNER.lib``. Each cell is copied from the measured library
unchanged except for its name, which gets the prefix ``reliq_receiver_``
(``reliq_receiver_sky130_fd_sc_hd__inv_1``). The header, the units and the table templates are
those of the measured library. The mixed run reads this library before the shipped one, so an
inv_1 that drives the net links to the shipped inv_1 and its inv_1 receivers link to the measured
copies.

One arc per point
~~~~~~~~~~~~~~~~~

OpenSTA reports a pin's slew as the largest over every arc that reaches it, including arcs that
it has disabled by a constant (findings R29 and R40). Each STA run therefore times exactly one arc
from the point's input to the output:

- the arc whose ``when`` holds in the side state, or
- the unconditional arc of the point's sense, where no ``when`` holds.

Every other edge from that input to the output is disabled with ``set_disable_timing``,
unconditional ones included, and so are the side inputs' arcs, because a pin held by case
analysis still sends its slew through them. The STA log names the arc that each point kept. Two
conditions that hold in one state, a condition that reads a pin outside the side state, or no
arc to keep fail the point.

C_eff
~~~~~

C_eff is the load at which the measured library's table of the arc, state and edge gives STA's
driver-pin delay at the point's input slew. OpenSTA 3.1.0 has no Tcl command that returns the
effective capacitance of its delay calculation, and its default calculator reads the table at
C_eff, so the inverse lookup recovers it. A point whose driver delay lies outside the table's load
index has no C_eff.

Attribution
-----------

For delay and slew at every pin, the total error splits into four parts and the reference. All
values are STA minus ngspice or model minus truth:

======================= =========================================================================
part                    definition
======================= =========================================================================
total                   shipped STA minus the truth
driver table            mixed STA minus measured STA
receiver capacitance    shipped STA minus mixed STA
net                     measured STA minus the pin-capacitance truth, less the reference
receiver model          the pin-capacitance truth minus the truth
reference               the measured table's own error at C_eff: the table there minus the
                        lumped ngspice run (its driver-pin value, for the sinks too)
======================= =========================================================================

The total equals the sum of the four parts and the reference. The driver table and the receiver
capacitance form the table part, because both are numbers of the shipped library. The net and
the receiver model form the load-model part. The net part is what OpenSTA makes of the RC net
with RELIQ's own tables. The receiver model is the error of standing a transistor gate, which
draws a different charge during a fast edge, by a fixed pin capacitance.

Each part is judged on its own against the bound of the larger of 5 % of the truth and 2 ps,
because the parts can have opposite signs (finding R27). The verdict answers the question first,
and the column ``past`` names the parts past the bound:

================ ================================================================================
verdict          rule
================ ================================================================================
agree            no part is past the bound
table            the driver table or the receiver capacitance is past the bound, no load part is
load_model       the net or the receiver model is past the bound, no table part is
both             a table part and a load part are past the bound
undetermined     the reference exceeds a fifth of the bound (finding R28), or the arc did not
                 pass signoff's arcs check on the measured library, or the point has no C_eff
================ ================================================================================

An undetermined row names no part. ``make arcs`` writes the arcs check's ``report.json``, which QA
reads. A point whose sink slew in ngspice lies outside its receiver's slew index, or that has no
C_eff, is reported apart and its rows enter no median, worst or histogram.

The QA figures are findings about the shipped library, not accuracy gates of RELIQ.

Run line
--------

The report, the first line of ``points.csv`` and the title of each PNG carry one run line::

    reliq qa sky130hd, 2026-12-20 05:05:25 UTC, commit 84237f8, case inputs 9e163ddec9ba

It gives the command, the date and time, the commit, and the first 12 hexadecimal digits of a
SHA-256 digest over the name and content of every case input that the run read (every SPEF file
of the case folder, the Verilog beside each, and ``NET.sp`` of every net run). The commit is
followed by "with uncommitted changes" when a tracked file differs from it. The run's own outputs
(``points.csv`` and the report) are left out of that check, so a second ``make qa`` after the
first is not flagged. A case input that is untracked, edited or outside the checkout changes the
digest, is printed on the console, and is named in the report. Note that ``.gitignore`` hides
``.spef`` files, so an extra case net is found by comparing the inputs with ``git ls-files``.

Failures
--------

Every output is written under a temporary name and renamed only when every point succeeded. A
point fails when one of its STA or ngspice runs fails, when a waveform never crosses a threshold,
or when a value is missing or garbled. A run with a failed point keeps the outputs of the last
good run, writes what it measured to ``build/qa/KIT/failed/points.csv`` and every failed point
with its message and the log of its job to ``build/qa/KIT/failed/failures.txt``, prints the
first failure with the end of its log, and exits non-zero. The next run in which every point
succeeds removes ``failed/``.

Columns of points.csv
---------------------

Every time is in ps and every capacitance in fF. Every error column is a model minus the truth,
so a positive value means that STA predicts a later edge or a slower slew than ngspice.

==================== ====== ======================================================================
column               unit   meaning
==================== ====== ======================================================================
cell                        the driver cell
arc                         input and output pin, ``A0-Y``
state                       the side state as a Liberty ``when``, ``-`` for none
input_edge                  ``rise`` or ``fall`` at the input
output_edge                 ``rise`` or ``fall`` at the driver pin and every sink
net                         the case net
slew_ps              ps     the input slew, between the library's slew thresholds
pin                         the driver pin or a sink pin, ``INSTANCE:PIN``
role                        ``driver`` or ``sink``
quantity                    ``delay`` (from the input's threshold to the pin's) or ``slew``
truth_ps             ps     ngspice with transistor receivers
pincap_ps            ps     ngspice with pin-capacitance receivers
shipped_ps           ps     OpenSTA with the shipped library
mixed_ps             ps     OpenSTA with the shipped driver and the measured receivers
measured_ps          ps     OpenSTA with the measured library
arnoldi_ps           ps     the shipped library with the arnoldi calculator, empty when not run
prima_ps             ps     the shipped library with the prima calculator, empty when not run
ceff_ff              fF     C_eff, empty outside the measured load index
lumped_ps            ps     ngspice into C_eff at the driver pin, empty without C_eff
reference_ps         ps     measured table at C_eff minus ``lumped_ps``, empty when not usable
total_ps             ps     ``shipped_ps`` minus ``truth_ps``
driver_table_ps      ps     ``mixed_ps`` minus ``measured_ps``
receiver_cap_ps      ps     ``shipped_ps`` minus ``mixed_ps``
net_ps               ps     ``measured_ps`` minus ``pincap_ps`` minus ``reference_ps``
receiver_model_ps    ps     ``pincap_ps`` minus ``truth_ps``
bound_ps             ps     the larger of 5 % of ``truth_ps`` and 2 ps
verdict                     ``agree``, ``table``, ``load_model``, ``both`` or ``undetermined``
past                        the parts past the bound joined by ``+``, such as
                            ``driver_table+receiver_model``
apart                       the reason a point is reported apart, empty otherwise
==================== ====== ======================================================================

OpenSTA logs
------------

An STA run of a point fails on any warning or error in its log, except those that the kit file
expects of a Liberty file that the run read (``sta_warnings``, checked by
``::reliq::sta::check_log``), each seen exactly as often as expected. A kit whose Liberty is
several files gets one ``read_liberty`` for each. Neither sky130hd nor sg13g2 expects a warning.
ASAP7's SIMPLE file gives warning 1212 ten times, from cells that RELIQ does not use, as
``doc/kits.rst`` describes, and the ASAP7 report names these warnings in its section Expected
OpenSTA warnings.

Report
------

The report gives the verdict and part counts of each cell and output edge, the worst row of each
cell, output edge and quantity with its four parts, the worst and median error of each arc, state
and output edge, and one histogram per quantity and output edge. A worst is the error of largest
magnitude with its sign, and a median is signed. Worsts and medians are never taken over both
output edges, because the shipped rises and falls of a cell can be wrong in opposite directions.
The histogram bins are 10 % wide (wider when a range would need more than 16 bins) and run from
the bin of the lowest value to the bin of the highest, so no bin is open.

Where the shipped Liberty names a driver waveform on its input pins (``driver_waveform_rise`` and
``driver_waveform_fall``, as ASAP7's ``PreDriver20.5:rise`` and ``PreDriver20.5:fall``), the
report lists the waveform of every input pin in a section Shipped driver waveforms, and names the
waveform of each finding's input edge in the last column of the worst rows and of every arc
table. The names are read from the shipped Liberty of each run. The truth runs and the measured
library use a straight ramp, so on such a kit the table part includes the difference between the
two input waveforms. A kit whose Liberty names no waveform gets neither the section nor the
column. The report also names the OpenSTA warnings that the kit expects, when there are any.

The report also names the nets of each cell, and puts the kits side by side in one short table:
for each kit and output edge its cells, points, rows and verdict counts, and the worst and median
delay and slew errors. Each kit's figures come from its last full run (``build/qa/KIT/points.csv``),
whose run line is given below the table. ``make qa`` writes the same table into the report of
every other kit that has run, in place of the one there, so that every report names the newest
run of each kit.

Results
-------

sky130hd
~~~~~~~~

The newest run, which wrote ``reports/qa_sky130hd.md``, is ``taskset -c 0-7 make qa`` with the
run line ``reliq qa sky130hd, 2026-12-20 13:25:07 UTC, commit fc45577, case inputs
f156e343be67``. It is the first with fa_1 and comb_mixed. The characterization of the six cells
took 10,478 points and 6,244 s of ngspice time (846 s of wall time on 8 cores), and the whole
target about 33 minutes. The sweep ran 2,076 points (13,452 rows) in 6,228 ngspice runs at
0.403 s of ngspice time each (317 s of wall time), with 22 s of STA. No point failed and no point
was reported apart.

========= ====== ===== ===== ========== ===== ============ ====== =========== === ========
cell      points agree table load_model both  undetermined driver receiver    net receiver
                                                           table  capacitance     model
========= ====== ===== ===== ========== ===== ============ ====== =========== === ========
mux2i_1   432    139   1,832 27         810   0            2,642  478         12  833
ebufn_4   132    83    461   8          264   0            725    6           190 92
fa_1      1,296  729   6,334 6          1,310 45           7,644  0           85  1,284
inv_1     72     18    304   3          136   7            440    66          4   137
nand2_1   144    26    588   16         287   19           875    161         0   303
all cells 2,076  995   9,519 60         2,807 71           12,326 711         291 2,649
========= ====== ===== ===== ========== ===== ============ ====== =========== === ========

The last four columns count the rows in which each part is past the bound. The figures of
ebufn_4 are those of the earlier run at commit 63ec67c to the last digit, because its nets did
not change.

fa_1 drives mux2i_1's twelve nets from COUT and from SUM in turn. The shipped fa_1 has no
``when`` on any arc, only one table per input, output and sense, so every side state is compared
with the same table. Its falls are slow in the shipped tables, by driver delay medians of +20.5 %
to +51.2 % in most states, and far more where both other inputs are high: A to SUM with B and CIN
high has a median of +94.0 % (worst +104 %), B to SUM with A and CIN high +102 % (worst +114 %),
and CIN to SUM with A and B high +120 %. The worst row of the run is that last arc on two_pin,
+139 % (4.59 ns in the shipped STA against 1.92 ns in ngspice, almost all of it in the driver
table part). Its rising slews are fast, by driver slew medians between -27.8 % and -29.3 % on every arc,
while its rising delay medians lie between -11.0 % and +13.6 %. The driver table is past the bound in 7,644 of 8,424 rows, and the receiver capacitance
in none, because fa_1's nets are mux2i_1's.

The runs below were made before fa_1 and comb_mixed were added to sky130hd, so none of their
figures includes them.

The figures of mux2i_1, inv_1 and nand2_1 below come from ``taskset -c 0,1,2 make qa`` with the
run line ``reliq qa sky130hd, 2026-12-20 05:05:25 UTC, commit 84237f8, case inputs
9e163ddec9ba``. It ran 594 points (3,672 rows) in 1,782 ngspice runs at 0.168 s of ngspice time
each, with 27 s of STA. ``taskset -c 5,6,7 make qa`` at commit 63ec67c, with ebufn_4 added, gave
the same verdict and part counts for those three cells (run line ``reliq qa sky130hd, 2026-12-20
10:50:04 UTC, commit 63ec67c, case inputs 92ac0e1b92dc``). That
whole target took 8 min 40 s on 3 cores, of which the characterization took 192 s of wall time
and the sweep 148 s of ngspice wall time and 35 s of STA. The sweep ran 726 points (4,488 rows) in
2,178 ngspice runs at 0.203 s of ngspice time each. No point failed and no point was reported
apart.

=============== ======= ======= ============ ======= ============== ==============================
run             agree   table   load_model   both    undetermined   commit of the run
=============== ======= ======= ============ ======= ============== ==============================
earlier release 211     2,442   72           921     26             a856c91 (the report at 66632ce)
three cells     168     2,454   46           978     26             84237f8
with ebufn_4    251     2,915   54           1,242   26             63ec67c
=============== ======= ======= ============ ======= ============== ==============================

The parts were past the bound in these counts of rows:

===================== ============= ============
part                  three cells   ebufn_4
===================== ============= ============
driver table          3,432         725
receiver capacitance  535           6
net                   16            190
receiver model        1,018         92
===================== ============= ============

The shipped driver tables are the main fault. Their falls are slower than ngspice, by a median
of +31.5 % (inv_1), +40.3 % (mux2i_1) and +35.5 % (nand2_1) in delay and +48.5 % to +57.1 % in
slew. The rises of inv_1 and nand2_1 are faster, by a median of -31.5 % and -18.1 % in delay,
while the rises of mux2i_1 have a delay median of +5.5 %.

The receiver capacitance is past the bound only on falls (535 rows), because the shipped inv_1 A
fall capacitance (1.832 fF) is further from the measured 2.084 fF than the rise value (1.955 fF).
On the five sinks of tree_r2 it moves a mux2i_1 sink slew by -33.7 ps (bound 13.5 ps).

The load-model verdicts come from the receivers' pin model, not from the net. On comb and tree_r1
the measured STA matches the pin-capacitance truth to a median of 0.03 % and 0.01 %, and the net
part is past the bound in only 16 rows, all of them falling slews on the resistive nets inline and
line_long and on line_short and two_pin (at most 7.8 %). A receiver of its measured pin
capacitance loads the net more than the transistor receiver does, so the pin-capacitance truth is
slower. The receiver-model part is a median of +5.4 % on falling slews (at most +15.8 %, on
tree_r2) and +3.1 % on rising delays (at most +10.4 %). Nets with many sinks show it most
(tree_r2, comb and tree_r1).

The prima calculator gave the default calculator's values to the last printed digit on these NLDM
libraries. The arnoldi calculator was up to 13.4 % away from them.

ebufn_4 drives its own eleven nets, on its A to Z arc with TE_B low and on its enable arc from
TE_B. Its findings per arc and output edge, as errors of the shipped STA against the full-net
truth, are:

============= ======= ============== ============== ========================================
arc           output  delay median   slew median    verdicts (agree, table, load, both)
============= ======= ============== ============== ========================================
A to Z        fall    -5.34 %        +4.86 %        54, 115, 2, 33
A to Z        rise    +29.7 %        +25.6 %        0, 120, 0, 84
TE_B to Z     fall    -6.77 %        +26.3 %        0, 143, 4, 57
TE_B to Z     rise    +26.8 %        +25.1 %        29, 83, 2, 90
============= ======= ============== ============== ========================================

The shipped rises are slower than ngspice by about 27 % to 30 % in delay and 25 % in slew, on both
arcs, and the shipped enable falls have slews 26 % too slow. The driver table is past the bound in
725 of 816 rows. The shipped Z capacitance is a fault of its own: 4.661 fF against 7.756 fF (rise)
and 7.684 fF (fall) measured with the driver off. It does not move ebufn_4's own Z arcs, because
both libraries index them by the external load plus this capacitance.

The net part of ebufn_4 is past the bound in 190 rows, 144 of them rising slews. With RELIQ's own
tables, OpenSTA's default calculator gives ebufn_4's rising slews a median of 7.4 % (at most
24.9 %) slower than the pin-capacitance truth, on every net. On two_pin_ebufn (574 Ohm of wire)
the measured STA delay agrees with the truth to 0.1 ps at C_eff, while its slew of 397.5 ps is
what the table gives at about 13 fF, not the 318 ps that it gives at C_eff (11.0 fF). The arnoldi
calculator gives 394.7 ps there. The weak, two-stage rise of ebufn_4 is therefore a case where
OpenSTA's slew through an RC net does not follow the cell's own table.

sg13g2
~~~~~~

The newest run, which wrote ``reports/qa_sg13g2.md``, is ``taskset -c 0,1,2 make qa KIT=sg13g2``
with the run line ``reliq qa sg13g2, 2026-12-20 12:46:55 UTC, commit 6d70ddc, case inputs
6a1a395a834e``, the first with comb_mixed_a221oi. The characterization took 8,450 points and
549 s of wall time. The sweep ran 1,794 points (11,640 rows) in 5,382 ngspice runs at 0.201 s of
ngspice time each (363 s of wall time on 3 cores), with 19 s of STA. No point failed.

========= ====== ===== ===== ========== ==== ============ ====== =========== === ========
cell      points agree table load_model both undetermined driver receiver    net receiver
                                                          table  capacitance     model
========= ====== ===== ===== ========== ==== ============ ====== =========== === ========
a221oi_1  1,512  6,290 3,022 357        105  54           3,127  0           0   462
buf_8     66     119   235   15         38   1            273    0           40  13
inv_1     72     226   191   36         15   0            206    0           1   50
nand2_1   144    532   323   64         17   0            340    0           0   81
all cells 1,794  7,167 3,771 472        175  55           3,946  0           41  606
========= ====== ===== ===== ========== ==== ============ ====== =========== === ========

The findings below come from the run before it, made before comb_mixed_a221oi was added, so its
figures do not include that net. The worst delay and slew of each output edge (fall +15.9 % and
-20.9 %, rise -21.1 % and -30.9 %) are the same in both runs.
The figures below come from ``taskset -c 3,4,5,6 tclsh bin/reliq qa sg13g2``, run after
``make qa KIT=sg13g2`` at commit d07b9be had built the library and run the arcs check, with the run
line ``reliq qa sg13g2, 2026-12-20 07:25:51 UTC, commit 01da938, case inputs 10de48cfeb3d``
(``reports/qa_sg13g2.md``). The sweep ran 1,650 points (10,200 rows) in 4,950 ngspice runs at
0.217 s of ngspice time each (1,075 s in all, 272 s of wall time on 4 cores), with 14 s of STA.
No point failed and no point was reported apart. The run of ``make qa KIT=sg13g2`` before it gave
the same verdict and part counts.

=============== ======= ======= ============ ======= ==============
cell            agree   table   load_model   both    undetermined
=============== ======= ======= ============ ======= ==============
a221oi_1        5,491   2,614   304          105     54
buf_8           119     235     15           38      1
inv_1           206     166     26           10      0
nand2_1         482     278     44           12      0
all cells       6,298   3,293   389          165     55
=============== ======= ======= ============ ======= ==============

The parts were past the bound in these counts of rows:

===================== ======
part                  rows
===================== ======
driver table          3,458
receiver capacitance  0
net                   41
receiver model        513
===================== ======

The shipped sg13g2 tables are far closer to ngspice than sky130's. At the driver pin the delay
median of every arc, state and edge lies between +1.6 % and +8.0 %, except four states of
a221oi_1 below, and most rows agree. The findings per arc are:

================ ============================ ===================================================
cell             arc                          finding
================ ============================ ===================================================
a221oi_1         A1, A2, B1, B2 to Y          delay medians +2.3 % to +4.6 % and slew medians
                                              -1.3 % to -4.1 %. The worst delay is +11.5 % (A1
                                              fall on line_long_a221oi) and the worst slew -15.7 %
a221oi_1         C1 to Y, fall                delay medians +1.6 % to +2.1 %, worst +14.6 %. The
                                              worst slew is -20.9 % on tree_r1_a221oi
a221oi_1         C1 to Y, rise, with one of   the shipped tables are too fast: delay medians
                 A1 and A2 and one of B1 and  -9.3 % to -13.9 % and slew medians -18.2 % to
                 B2 high (four states)        -20.6 %, worst -21.1 % and -30.9 %, and the table is
                                              past the bound in 143 to 174 of each state's 204
                                              rows
a221oi_1         C1 to Y, rise, other states  delay medians +2.2 % to +2.7 %
buf_8            A to X                       delays slow by a median of +8.0 % (fall) and +7.8 %
                                              (rise), worst +15.7 %, with the table at fault
inv_1            A to Y                       delay medians +3.9 % (fall) and +3.4 % (rise),
                                              worst +15.9 %
nand2_1          A and B to Y                 delay medians +2.8 % to +3.9 %, worst +13.0 %
================ ============================ ===================================================

The receivers' capacitance is never past the bound. The shipped sg13g2_inv_1 A capacitance
(2.759 fF rise, 2.646 fF fall) is 7 % and 11 % below the measured 2.976 fF, which moves no sink
delay or slew by more than 0.74 of the bound. The net part is past the bound in 41
rows, 40 of them slews of buf_8 at the sinks of seven of its nets (most on comb_buf8), between
-5.0 % and -9.9 %. buf_8 drives about 500 Ohm, so the wire is a larger share of the sink edge,
and OpenSTA gives a faster sink slew there than the pin-capacitance truth. The receiver model is
past the bound in 513 rows, 409 of them a221oi_1's. Over every cell it is a median of +1.9 % to
+2.2 % in sink delay and -2.8 % to -2.9 % in sink slew. Of the 55 undetermined rows, 48 are C1 to
Y of a221oi_1, where the measured table's own error at C_eff exceeds a fifth of the bound.

The prima calculator again gave the default calculator's values, and the arnoldi calculator was
up to 15.4 % away from them.

ASAP7
~~~~~

The figures below come from ``taskset -c 2,3,4 make qa KIT=asap7`` with the run line ``reliq qa
asap7, 2026-12-20 10:53:10 UTC, commit 5c0091d, case inputs f5f7eb5f10a7``.
``taskset -c 0,1,2 make qa KIT=asap7`` at commit 6d70ddc (run line ``reliq qa asap7, 2026-12-20
12:55:15 UTC, commit 6d70ddc, case inputs f5f7eb5f10a7``), which wrote ``reports/qa_asap7.md``,
gave the same verdict and part counts. The whole target took 144 s on 3 cores, of which the characterization
took 58 s. The sweep ran 288 points (1,872 rows) on the 12 case nets in 854 ngspice runs at
0.110 s of ngspice time each (32 s of wall time), with 15 s of STA. No point failed.

The shipped ASAP7 tables were characterized with the driver waveform ``PreDriver20.5``, and the
truth runs use a straight ramp. Every finding below therefore holds for that waveform against a
ramp of the same 10-90 % slew, and the report names the waveform of each finding's input edge.

=============== ======= ======= ============ ======= ============== =======
cell            agree   table   load_model   both    undetermined   apart
=============== ======= ======= ============ ======= ============== =======
BUFx4           333     43      85           7       0              0
INVx1           334     28      12           0       34             60
NAND2xp5        630     78      0            0       28             200
all cells       1,297   149     97           7       62             260
=============== ======= ======= ============ ======= ============== =======

The parts were past the bound in these counts of rows:

===================== ======
part                  rows
===================== ======
driver table          156
receiver capacitance  0
net                   104
receiver model        0
===================== ======

The findings per arc are:

========= ====== ============= ===================================================================
cell      arc    output        finding
========= ====== ============= ===================================================================
BUFx4     A-Y    fall          delay medians +1.4 % (driver pin) and +0.5 % (sinks). The load
                               model is past the bound in 43 rows, most on inline, where the
                               sink u1:A on the route to u2:A gets +28.2 % in delay and -24.3 %
                               in slew from the net part alone
BUFx4     A-Y    rise          the driver table is fast, by a median of -3.8 % in driver delay
                               (worst -11.9 %), and past the bound in 37 rows. The net part is past
                               the bound in 49 rows, worst on inline (+22.0 % in delay and
                               -26.0 % in slew at u1:A)
INVx1     A-Y    fall          the driver table is fast, by a median of -4.6 % in driver delay
                               (worst -15.9 % on two_pin at 320 ps, undetermined), and past the
                               bound in 18 rows
INVx1     A-Y    rise          agrees in 182 of 204 counted rows, and the table is past the bound
                               in 10
NAND2xp5  A-Y    fall, B high  the driver table is fast, by a median of -5.6 % in driver delay
                               (worst -18.2 %), and past the bound in 54 rows
NAND2xp5  B-Y    fall, A high  the driver table is fast, by a median of -4.3 % in driver delay
                               (worst -11.3 %), and past the bound in 17 rows
NAND2xp5  A-Y,   rise          agree, with the table past the bound in 7 rows of A-Y
          B-Y
========= ====== ============= ===================================================================

The receivers' capacitance and the receivers' pin model are never past the bound, on the INVx1
sinks of every net or on the NAND2xp5 sinks of comb_mixed. The net part is past the bound in 104
rows, 92 of them BUFx4's, and 74 of those are slews. Most are on the M2 lines inline (30 rows)
and line_long (18), whose wire resistance is several times the 857 Ohm that BUFx4 drives with on
its stronger edge.
INVx1 and NAND2xp5 drive BUFx4's nets too, because ASAP7 has one driver and no ``qa_drives``, and
on line_long, inline, coupled_a, coupled_b and tree_r2 their far sinks see slews past the
receivers' index of 320 ps. Those 260 rows are reported apart. All 62 undetermined rows are at
the 320 ps input slew, where the measured table's own error at C_eff exceeds a fifth of the
bound.

The prima calculator again gave the default calculator's values. The arnoldi calculator was up to
82.7 % away from them, in the driver-pin fall slew of BUFx4 on inline (94.0 ps against 51.5 ps,
where ngspice gives 64.4 ps).

Tests
-----

``tests/qa.test`` holds the verdict rules (each part alone just past and just inside the bound,
both signs, parts of opposite sign, R27's numbers give ``both``, R28's subtraction), the run line
in a scratch checkout (clean, a second run after the report was rewritten, edited code, an
untracked extra case net, a case net edited by one byte, an input outside the checkout), the
receiver library and its linking in OpenSTA, the one-arc rule (the R29 point against
``report_dcalc`` and a hand lookup, and crafted libraries in which no condition holds, two hold,
or a condition reads a foreign pin), the pin-capacitance deck of each edge, a lumped net whose net
and receiver-model parts stay within a fifth of the bound, 1 fF planted on a receiver's capacitor
against the measured table's slope, the shipped receiver capacitance scaled by 1.1 against the
shipped table's slope, a run with one failing point, C_eff by inverse lookup, one full-net
delay at a quarter of the step ceiling, and fa_1 on the nets of mux2i_1 (the driver pin renamed
in a SPEF of plain names and through a name map, a pin that the file lacks, the Verilog with
COUT on a port, the first arc of each output, and OpenSTA annotating the renamed copy in full
while it warns on the case SPEF itself). The crafted C2 net (20 kOhm to 50 fF) is not a QA net. It
stays in the same file as a listed miss (``reliq:miss:qa_c2_slew_table``), because OpenSTA's
default calculator misses its full-net sink delay by 5 % to 8 % even with RELIQ's own library.
``tests/report.test`` holds the report's picks per output edge, bins, parts and refusals.
