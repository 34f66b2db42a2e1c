Changes to the plan and rules for later parts
=============================================

The project follows the RELIQ architecture. This page records where the built design departs
from it, and the rules that the parts not built yet must follow. ``doc/design_review.rst`` gives
the case behind each one.

Changes in the macromodel step
------------------------------

================================ ====================================================================
plan                             as built
================================ ====================================================================
one common denominator for the   the net is split at every port node, and each piece gets its own
whole net, fitted at the driver  poles, fitted at its port nearest the driver (case C1)
q = 0 reached by the order test  q = 0 only for a piece without internal capacitance; a piece with
or by stepping down              capacitance stops at q = 1
step-down on poles, pivots and   also on a real part of Y that is not positive semidefinite at 41
condition                        frequencies and at infinity
port capacitance copied at full  the copy is C_p times the port voltage and the mirror has gain 1
voltage, mirrored by C_p         (finding R12)
states at port-voltage level     states scaled by t0 times the piece's largest high-frequency
                                 conductance (finding R13)
states start at zero             states start at their DC values with the ports, which is the
                                 operating point ngspice finds
own header by ``.lib FILE ss``   the ``ss`` section's lines with absolute includes, and the kit's
                                 ngspice start-up file in every run folder (finding R14)
a piece that misses the moments  a fit is judged against the piece's exact y-parameters at the
it did not match is split or     yparam bench's five frequencies and accepted within 5 % / sqrt(2),
fitted at a higher order         because the series of moments diverges at 1/tau. A piece that
                                 misses is split at the internal node that leaves the smallest
                                 largest part. It is never fitted at a higher order, because every
                                 order above its final one up to ``q_max`` was already refused, and
                                 an order above ``q_max`` needs roots of degree above 4 (finding
                                 R37).
``q_max`` is the starting order  ``q_max`` is the highest order of one piece. It bounds the states of
                                 each chain, and a split, not a higher order, meets the bound.
================================ ====================================================================

A step that simulates a net for a figure of its own (QA of a design's nets, the timed paths) calls
``::reliq::macromodel::choice`` with the net's full netlist and macromodel, simulates the one it
names, and prints the line of ``::reliq::macromodel::choice_text`` (finding R39). The proof benches
run both netlists and print that line for every net.

Changes in the Liberty step
---------------------------

================================ ====================================================================
plan                             as built
================================ ====================================================================
7 slews and 7 loads, more where  the 7-point series and the middle of each interval are simulated
the check needs them             first, and every interval of the written grid is split at its
                                 middle while interpolation misses that middle by more than 0.4 of
                                 the arc bound, the middles of the halves simulated in the next
                                 round (findings T1 and T8)
step ceiling of a fiftieth of    the longer of a fiftieth of the ramp and a hundredth of the output
the ramp                         edge that the kit's table expects, with Gear integration at
                                 ``trtol=0.15`` and ``reltol=1e-4`` (findings T2, T3 and T8). A
                                 disable point takes the longer of a two-hundredth of the ramp and
                                 a thousandth of the fixture's RC
kit cells and receivers          sky130_fd_sc_hd__buf_1 as well, for Yosys's ``abc`` (finding T4)
released library judged by       on sky130hd every cell of the only corner is withheld because the
signoff                          corner misses the kit median, so ``signoff/sky130hd.toml`` names no
                                 lib and sets ``models.no_liberty``, as signoff asks for a lib with
                                 nothing to simulate (findings R7 and R38). On sg13g2 and ASAP7
                                 every cell is released and ``signoff/KIT.toml`` judges them with
                                 every check. Each kit's ``signoff/KIT_measured.toml`` judges the
                                 measured library with liberty, logic and arcs
a three-state table indexed by   as planned, but signoff's arcs check places the index itself as the
external load plus C_Z, judged   external capacitor, so its Z items of ebufn_4 stay open under two
by signoff's arcs check          ``tool:`` rows, and ``reliq three-state`` checks the Z tables and the
                                 disable tables between grid points instead and fails CI when an
                                 item misses (findings R4 and R6)
disable arcs measured on a       as planned, with 200 kOhm for ebufn_4. Their transition tables are
fixture                          the scalar 0, as the kit's are, because a floating Z has no edge
the whole measured library in    ``liberty/reliq_KIT_CORNER.lib`` is both, one file per kit, because
``liberty/`` and the released    the released library differs from the measured one only by the
sample                           withheld cells (all of sky130hd's, none of sg13g2's or ASAP7's), and
                                 ``make lib-sample`` derives the released library from it (finding
                                 R43)
================================ ====================================================================

Changes in the proof benches
----------------------------

The plan's benches run one driver cell with one receiver at every sink. As built, each net is
driven by the driver that its ``NET.v`` instantiates, on that driver's arc and side state from the
kit's ``drivers``, with its own drive run and terminations, and each sink gets the receiver that
``NET.v`` places there. sky130hd has two drivers (mux2i_1 and ebufn_4) and sg13g2 two
(a221oi_1 and buf_8). The nets ``comb_mixed`` (sky130hd and ASAP7) and ``comb_mixed_a221oi``
(sg13g2) place the kit's inverter and two-input NAND at their sinks in turn, with the NAND's
other input tied high. The terminated AC comparison places the pin capacitance of the kit's
first receiver at every sink, the NAND sinks included. Both netlists get the same terminations,
so the comparison of model and net still holds, although a termination can differ from the
real NAND pin by a quarter (in the measured ASAP7 library, 0.487 fF at A of NAND2xp5 against
0.613 fF at A of INVx1, and on sg13g2 3.189 fF at A of nand2_1 against 2.976 fF at A of
inv_1).

Changes in the QA step
----------------------

QA does not count an error of the shipped slew table as load-model error (case C2). For every net,
QA runs OpenSTA twice, once with the shipped Liberty and once with RELIQ's measured Liberty, on the
same Verilog and SPEF. The table part is shipped STA minus measured STA. The load-model part is
measured STA minus the full-net ngspice value, less the measured table's own error at STA's C_eff
(finding R28). Each part is judged against the bound on its own (finding R27), and a point whose
reference error exceeds a fifth of the bound is undetermined. ``doc/qa.rst`` describes the sweep.

================================ ====================================================================
plan                             as built
================================ ====================================================================
effective capacitance from       OpenSTA 3.1.0 returns none through its Tcl commands, so C_eff is
OpenSTA's delay calculation      the load at which the measured table gives STA's driver-pin delay
STA with case analysis for the   side inputs are also disabled with ``set_disable_timing``, because a
side state                       held pin's stale slew otherwise sets the output slew
lumped truths at C_eff and at    at C_eff only; the total capacitance and the CharLib points wait
the total capacitance            for ``reliq:charlib:peer``
every cell on every net          a kit with several drivers gives in ``qa_drives`` the driver whose
                                 nets each QA cell drives (on sg13g2 inv_1 and nand2_1 drive
                                 a221oi_1's nets and buf_8 its own), and every net is driven by at
                                 least one cell
================================ ====================================================================

Budgets as built
----------------

CI runs every kit that has a configuration of its measured library (``signoff/KIT_measured.toml``):
sky130hd, sg13g2 and ASAP7. The plan's budget table assumes a
peer point, paths and a design sample that are not built yet, so those rows cost nothing today.
``tests/run_ci.tcl`` prints the time of every step and the total, and ``README.md`` gives the
measured total on 2 cores.

The plan lets no waveform outlive its point. The characterization and the QA sweep delete each
point's waveform as soon as it is measured, and keep the waveform of a failed point beside its
log. Every job of a run still finishes before the first point is measured, so the waveforms of a
whole run are on disk at once. Before the deletion was added, ``make qa KIT=sg13g2`` at commit
6d70ddc left 1.0 GB of characterization waveforms and 375 MB of QA waveforms in ``build/``. The
transient proof bench still keeps its waveforms (at most 184 points per kit in CI), which no
change has removed yet.

Rules for the timed paths
-------------------------

The locked limits files carry no row for the path delay. When the path bench lands, each kit's
configuration (``signoff/KIT.toml``) gets a ``[[spec]]`` row ``path_delay_pct`` with ``max = 10``
on the figure of that bench, in the same change. The row is an accuracy gate and never stands on
``signoff/pending``. Until then the rule stands there as ``reliq:paths:path_delay_pct``.
