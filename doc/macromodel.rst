Macromodels of RC nets
======================

RELIQ replaces each RC net by an AWE macromodel, a small ngspice subcircuit that behaves like the
net at its pins. The method follows Kim, Gopal and Pillage, "AWE Macromodels of VLSI Interconnect
for Circuit Simulation" (sections 2 to 4). You run it with::

    make macro            # build/sky130hd/macro/NET.sub for every committed net
    make proofs           # the macromodels and both proof benches, outside signoff

``make macro`` reads every ``tests/cases/KIT/*.spef`` and writes one ``build/KIT/macro/NET.sub``
for each ``*D_NET`` in them. The subcircuit has the name of the net and the ports of ``NET.sp`` in
the same order (the driver pin first, then the sinks in ``*CONN`` order), so a testbench can include
either file and instantiate it unchanged.

Reading SPEF
------------

``lib/reliq/spef.tcl`` reads SPEF as IEEE 1481 defines it and as the flow's extraction writes it,
and returns every value in SI units. It reads the header units, ``*DIVIDER`` and ``*DELIMITER``,
the name map, ``*PORTS`` and ``*PHYSICAL_PORTS`` with their attributes, ``*POWER_NETS``,
``*GROUND_NETS``, ``*DEFINE`` and one or more ``*D_NET`` sections with ``*CONN`` (including ``*N``
coordinates), ``*CAP`` and ``*RES``. The driver is the instance output or the top-level input of
``*CONN``, and every other pin is a sink.

The header units are those that OpenSTA 3.1.0 reads without a warning. The unit word may be
written in any case, and the factor before it must be a positive decimal number
(``*C_UNIT 0.5 pF`` is 0.5e-12 F).

=============== ==================== ============================
keyword         unit words           SI value
=============== ==================== ============================
``*T_UNIT``     NS, PS               1e-9 s, 1e-12 s
``*C_UNIT``     FF, PF               1e-15 F, 1e-12 F
``*R_UNIT``     OHM, KOHM            1 ohm, 1e3 ohm
``*L_UNIT``     HENRY, MH, UH        1 H, 1e-3 H, 1e-6 H
=============== ==================== ============================

Any other unit is refused with the file and the line. OpenSTA warns on such a unit and then takes
the values as plain SI numbers, so ``*C_UNIT 1 NF`` gives farads there, 1e9 away from nanofarads
(finding R33).
A zero factor is refused as well, although OpenSTA takes it without a warning, because every value
of its kind would then be zero. ``tests/spef_units.test`` runs ``sta`` on each accepted and each
refused unit and fails when OpenSTA's behaviour no longer matches this table.

The reader changes the net only in these ways, and the model header counts each:

=========================== =====================================================================
entry                       treatment
=========================== =====================================================================
zero-valued capacitor       no element
coupling capacitor          grounded at the node of the listing net, with factor 1, whichever
                            field that node is in (OpenSTA's treatment without SI)
zero-ohm resistor           its two nodes merge; a pin merged into another pin becomes its alias
resistor left between a     dropped
node and itself
parallel resistors          combined
=========================== =====================================================================

A node belongs to the listing net when it is one of its ``*CONN`` pins, an end of one of its
resistors, or a name that starts with the net's name and the delimiter. A coupling capacitor with
no node on the net, or with both, is refused.

Numbers must match the format's decimal syntax and be finite (Tcl alone would read ``010`` as
octal and accept ``0x1A``, ``Inf`` and ``NaN``). The ``*D_NET`` total must equal the sum of the
net's ground and coupling entries within half a unit in the last printed place of each entry and of
the total, because the flow sums unrounded values. Every refusal names the file and the line. The
reader refuses an unknown keyword or unit, a missing ``*SPEF``, ``*DIVIDER``, ``*DELIMITER`` or unit
line, a negative value, an undefined name-map index, a ``*NAME_MAP`` after the first net, a second
driver, a pin listed twice, two nets of one name, an inductor, a reduced net, a triplet value, a
node that no resistor reaches and a true resistor loop.

SPEF and its netlist
~~~~~~~~~~~~~~~~~~~~

Wherever a SPEF file is read together with a Verilog netlist, RELIQ checks that the two describe
the same connections before it models or times a net. The QA checks each case SPEF against the
``NET.v`` beside it when it starts, and the OpenSTA comparisons in ``tests/nets.test`` and
``tests/fixtures.test`` check every SPEF and netlist that they give to ``sta``. Each pin of every
net must meet these rules:

=================== ==========================================================================
pin                 rule
=================== ==========================================================================
``*I`` pin          names an instance of the module and a pin of that instance's cell, and the
                    netlist connects that pin to the same net
driver ``*I`` pin   is an output pin of its cell in the Liberty files
``*P`` pin          is a port of the module (or one bit of a bus port) and the net of that name
driver ``*P`` pin   is an input port of the module
=================== ==========================================================================

The pin directions come from the kit's Liberty files (key ``liberty`` in ``kits/KIT.tcl``). The
key may list several files, and a cell is taken from the first file that holds it. A net that
breaks a rule is refused with the SPEF file, the line of its ``*CONN`` entry, the pin and the
Verilog file (``fork.spef:20: pin u9:Y of net fork names instance u9, which module fork of
fork.v does not hold``). This closes finding R34, where a driver on an instance missing from
``NET.v`` was modelled and timed without a word.

The netlist is read by a structural Verilog reader in ``lib/reliq/netlist.tcl``. It takes a module
header with its port names, ``input``, ``output``, ``inout`` and ``wire`` declarations with an
optional range, and cell instances whose pins are connected by name to a net, to one bit of a bus
or to nothing. Escaped names such as ``\lfsr[0]`` match their SPEF form ``lfsr\[0\]``. A netlist
with anything else (``assign``, constants, connections by position, port declarations in the
header) or with a syntax error is refused with the file and the line.

Names and files
---------------

A pin's SPICE node keeps its letters, digits and '_' and turns every other character into '_'
(``u1:A`` becomes ``u1_A``). The pins of a net are checked after ngspice folds them to lower case,
so ``u1:A`` and ``u1_A``, or ``u1:A`` and ``u1:a``, are refused naming both, as is a pin that ngspice
would take as ground (``0``, ``gnd``). Every node of the model's own holds a '#' (``s#1_0_2``,
``c#0_a``), which no pin's node can. A ``NET.sp`` written from SPEF names its internal nodes
``n#K`` for the same reason.

A net's file name keeps letters, digits, '_' and '-', and writes every other byte as ``%XX``, so
``_119_/_048_`` becomes ``_119_%2F_048_.sub``. The rule is reversible and never leaves the folder.
Two nets of one name, in one file or in two, are refused naming both before anything is written.

Pins merged by a zero-ohm resistor keep their place in the subcircuit's port list, and each alias
is tied to its port by a zero-volt source (``Vtie_1 u2_A u1_A 0``), in the macromodel and in
``NET.sp`` alike. The benches drive only the electrical ports.

Model form
----------

The net is split at every port node. Each piece is a group of internal nodes joined by resistors,
together with the ports that border it, or a single resistor that joins two ports. Because no port
lies inside a piece, shorting any port leaves the rest of its piece connected, and a fit at one of
its ports sees all of its capacitance. The admittance matrix of the net is the sum of the pieces'
matrices.

For a piece with ports P, every entry takes the form

.. code-block:: text

    y_pj(s) = d_pj + sum over i of k_pji / (s - p_i)

with one set of poles p_i for the whole piece. The capacitance on a port node is kept out of the
moments and added back as an exact term s C_p.

The moments of every y_pj are computed by driving port j with 1 V, shorting the other ports, and
eliminating the internal nodes leaf first. The tree gives no fill, so it is factored once and each
solve is linear in the node count. The fit asks for the driving port's column to order 2q and for
every other column to order q, which is all it uses. The poles come from the moments m_1 to m_2q of
the piece's own driving point (the port nearest the driver), through the Hankel system of the
paper's section 2. Before the system is formed, s is scaled by t0 = abs(m_2q / m_1)^(1/(2q-1)),
which balances the moments that the fit uses. The residues of each y_pj then come from its own
moments m_1 to m_q with the poles fixed, and d_pj is set so that y_pj(0) equals m_0. The DC value
and the first q moments of every entry are matched exactly.

The poles are the reciprocals of the denominator's roots. The roots come from closed forms
(degree 1 to 4, the quartic by Ferrari's resolvent cubic), the largest first and divided out, each
polished by at most 8 Newton steps with Aberth's correction on the original polynomial. A root set
is accepted when every root has a backward error of at most 1e-10 and the roots rebuild the
coefficients.

Order rule
----------

The order of a piece starts at q = min(q_max, internal nodes with capacitance). ``q_max`` is set per
kit in ``kits/KIT.tcl`` (4 for sky130hd). The order steps down by one when any of these holds:

============================== =========================================================
test                           step down when
============================== =========================================================
poles                          a pole has a real part of zero or more, lies at infinity, or
                               coincides with another within 1e-9
roots                          the root step fails its acceptance test
pivots of the Hankel solve     the smallest is below 1e-12 of the largest
condition estimate             the ratio of the largest to the smallest singular value exceeds 1e10
passivity                      the symmetric part of Re Y is not positive semidefinite at any of
                               41 frequencies from 0.01 times the slowest pole to 100 times the
                               fastest, or at infinite frequency
============================== =========================================================

A piece without internal capacitance is exact at q = 0 (direct conductances only). A two-pin net
of one section, the commonest net in real SPEF, is such a piece. A piece with internal capacitance
never goes below q = 1, so its capacitance is never dropped. If q = 1 also fails, the net is
refused with the file, line, net and every reason. The header comment of the subcircuit records
the order of each piece, the reason for it, each step down, the poles, t0 and the Hankel condition.

``q_max`` is therefore the highest order of one piece. It bounds the states of each chain, not the
accuracy of the model, because a piece that misses the acceptance limit below is split instead.

Acceptance and splitting
------------------------

A fit that passes the order rule is accepted only when it meets the bench's own measure against
the exact piece. RELIQ computes the piece's exact y-parameters, ports shorted, at the five
frequencies of the yparam bench (two a decade from 0.01/tau to 1/tau, where tau is the net's
largest Elmore delay to a sink). It uses the leaf-first elimination of the moments in complex
arithmetic, and each solve runs only over the nodes between the port-touching nodes and the root.
The error of a pair is ``|y_fit - y_exact| / sqrt(|y_pp| |y_jj|)`` on the piece's own diagonal. The
fit is accepted when its worst error is at most 5 % / sqrt(2) = 3.536 %. The entries of the pieces
that meet at a port add up, and RC admittances lie in the first quadrant, so the net's entry is at
least 1/sqrt(2) of the sum of the pieces' sizes, and a net of accepted pieces stays within the
5 % of ``macro_yparam_pct``. That argument does not cover a net with split nodes, because those
nodes are eliminated from the model's matrix, and it does not cover the terminated comparison of
the bench. Both are measured on the whole net by the yparam bench and by the random-tree score.

A piece that is not accepted is split at the internal node whose removal leaves the smallest
largest part (the first such node in elimination order on a tie). That node becomes a port of
every part, and each part is fitted and judged again. A part of one internal node is exact, so the
splitting always ends, at worst at the full net. The split node is a node of the model's own
(``i#K``, K its index in the tree), and its capacitance is realized like a port's. The header
comment names each split node with the piece, the error and the frequency that caused it, and
gives the error of every accepted piece.

The plan offered two remedies for a piece that misses: a split, or a fit at a higher order, with
the piece judged on the moments that it did not match. RELIQ splits, and judges the piece exactly,
for these reasons:

=============================== ===================================================================
choice                          reason
=============================== ===================================================================
exact y-parameters, not the     At f = 1/tau the series of moments does not converge. On the piece
unmatched moments               that missed in each review tree, 2 pi/tau lies 3 to 21 times beyond
                                the radius of convergence of its driving-point moments, so a bound
                                on the next moments says nothing about the error where it occurs.
split, not a higher order       An order between the final q and ``q_max`` has already failed the
                                order rule. An order above ``q_max`` needs roots of degree above 4
                                and a Hankel system whose condition grows with q, and the condition
                                already exceeds 1e10 at q = 4 on pieces of t196 and t280. A split
                                always exists, each part is smaller, and a part of one internal
                                node is exact.
=============================== ===================================================================

On the committed nets and on the 772 routed nets of ``tests/fixtures.test`` no piece is split, so
their models are the same as before the acceptance test. Of 1,000 seeded random trees, 33 are
split once (see Results).

Realization
-----------

Each piece and each of its ports j has a chain of q states in controller-canonical form (the paper's
section 3). A split node counts as a port of its pieces here. Each state is a node with a 1 F
capacitor to ground, fed by voltage-controlled current sources. The current into port p is the sum
of the direct terms d_pj V_j and of G elements controlled by the states of every chain of the piece.
The port capacitance is a voltage-controlled voltage source that puts C_p times the port voltage on
a 1 F capacitor through a zero-volt sense source, and a current-controlled current source of gain 1
that draws the sense current from the port. The subcircuit holds nothing but these controlled
sources, zero-volt senses and ties, and 1 F capacitors. Coefficients are written with 15 significant
digits. At 10 digits the rows of Y no longer summed to zero at DC, which left about 2e-10 S at the
driver pin and a terminated admittance error of 0.2 % at low frequency on a routed net.

Two scalings keep ngspice's step control on the macromodel as it is on the full net.

============================ ================================================================
scaling                      reason
============================ ================================================================
port copy at C_p times V     a copy at full voltage drives about 1e10 A through the sense
                             source, and ngspice's absolute current tolerance then stops the
                             first time step with "timestep too small"
states at t0 times the       states at port-voltage level hold charges some 1e14 times those of
piece's largest              the net's capacitors, so the truncation-error control followed the
high-frequency conductance   femtosecond poles of short nets (one bench run took 573 s instead
                             of 0.1 s)
============================ ================================================================

Both scalings change no transfer function. The states settle at their DC values with the ports,
which is the operating point that ngspice finds, because the state capacitors carry no DC current.

Whole files and stale models
----------------------------

Every model is written under a temporary name in its folder and renamed, so a stopped run never
leaves a cut file. The header of each model records its SPEF with the SPEF's md5, the md5 of the
code that wrote it (``util``, ``spef``, ``rctree``, ``moments``, ``pade`` and ``macromodel``) and the
run. ``make macro`` writes a run's models into a folder of their own beside ``build/KIT/macro/``
and moves them in, with the marker ``run.done``, only when every net was modelled, so a failed or
stopped run leaves the last finished run's models and marker as they were. A bench refuses a model whose SPEF or code has changed,
whose run is not the last finished one, or that has no ``.ends``. Contents are compared rather than
times, because a checkout sets file times at random.

Full net or macromodel
----------------------

A piece with N ports carries N chains of q states and about N^2 q controlled sources, and every port
capacitance is realized by four elements. On a short net with many sinks the macromodel's matrix is
therefore denser than the net's, and ngspice runs it slower. A step that simulates a net for a
figure of its own (QA of a design's nets and the timed paths, which are not built yet) uses the
macromodel only when its matrix has fewer entries than the full net's, and prints the choice. The
proof benches always run both, and each prints both counts for every net.

``::reliq::macromodel::matrix_entries FILE NAME`` counts the nonzero places of the modified nodal
matrix that ngspice builds for the ``.subckt NAME`` in FILE, with the ports as nodes and nothing
outside the subcircuit. Each element stamps where ngspice's own set-up stamps it:

========= ====================================================================================
element   places
========= ====================================================================================
R, C      the four places of its two nodes
G         its two output nodes in the columns of its two control nodes
V         its two nodes in its branch column, and its branch row in their columns
E         as V, and its branch row in the columns of its two control nodes
F         its two nodes in the branch column of the source it senses
========= ====================================================================================

A place in the row or column of ground is not stored, and a place that two elements share counts
once. An element of any other kind, a line with too few fields, a sensed source that the
subcircuit does not hold, and a missing ``.subckt`` or ``.ends`` are refused with the file and
line. ``::reliq::macromodel::choice NAME FULL MACRO`` returns both counts and ``use macro`` only
when the model has fewer entries (a tie takes the full net). The count was compared with ngspice's
own report (``Circuit original non-zeroes`` of ``rusage all``) on the full netlist of fork and on
the split macromodel of t109, with every port tied to ground by a resistor, and they agree
(``tests/macromodel.test``, entries-ngspice-full and entries-ngspice-model).

Proof benches
-------------

Two benches compare every macromodel with its full net. ``signoff`` runs both and holds their
figures to the locked limits in ``signoff/sky130hd.limits.toml``.

=================== ==============================================================================
bench               comparison
=================== ==============================================================================
yparam              every y_pj of ``NET.sub`` against an ngspice AC run of ``NET.sp``, at five
                    frequencies from 0.01/tau to 1/tau (tau is the largest Elmore delay of the
                    net), and the terminated comparison below
macromodel          the transistor sky130_fd_sc_hd__mux2i_1 (A0 to Y, S = 0, A1 = 0) into ``NET.sp``
                    and into ``NET.sub``, with a transistor sky130_fd_sc_hd__inv_1 at every sink,
                    both output edges, input slews of 79.4 ps and 630 ps
=================== ==============================================================================

The plain y-parameter error of a pair is ``|y_macro - y_full| / sqrt(|y_pp| |y_jj|)``. It is scaled by
the net's own wire conductances, so it cannot see an error that is small against the wire but large
against the driver (a 20 kOhm shunt at a sink of fork scores 0.17 %). The terminated comparison
therefore puts the driver resistance of each output edge at the driver pin and the receiver's pin
capacitance at every sink, and compares the transfer to every sink and the driving-point
admittance, each as ``|macro - full| / |full|``. The terminations are the ones that the net generator
derives from the shipped Liberty (109.5 kOhm rise, 20.18 kOhm fall, 1.955 fF for sky130hd), so the
AC bench needs no device model. It runs at the net's own five frequencies and at lower ones, two a
decade, down to 0.01 over the terminated time constant, because the shunt hides above the driver's
corner (1.57 % there and 15,620 % below it). ``macro_yparam_pct`` is the larger of the plain and
the terminated figure over all nets.

Both benches print, for every net, the matrix entries of its full net and of its macromodel and
which of the two a later step would simulate.

The macromodel bench runs both comparisons of each net first, and starts no transient on a net
that misses the limit of ``macro_yparam_pct``. A threshold crossing or a slew threshold that either
model misses at any port fails its point and its net, with the net, point, node and threshold
named. No figure is printed from a failed net, no overall ratio is printed, and the bench fails.

Results
-------

The figures below were printed by ``signoff run signoff/sky130hd.toml -v`` on 2026-12-20 at commit
9e0ac4f, with the acceptance test of finding R37, on the 11 committed nets, with the cell netlists
that ``signoff extract`` writes (``parasitics = "c"``). It ended in SIGNOFF PASS and caught
spef_cap_unit at 2067 % and y12_residue_sign at 90.49 % on ``macro_yparam_pct``. No committed net
is split, and both proof benches, run outside signoff with the code of commit 66632ce and of
commit 9e0ac4f, printed the same figure for every net.

================== ========== ==================================================================
figure             worst      where
================== ========== ==================================================================
macro_delay_ratio  0.005379   inline, driver pin, output rise at 630 ps input slew
macro_wire_ratio   0.00173    line_long, sink u1_A, output rise at 630 ps input slew
macro_slew_ratio   0.004051   inline, driver pin, output rise at 630 ps input slew
macro_yparam_pct   0.02434    coupled_b, terminated transfer to b1_A, output rise, 2.27 THz
================== ========== ==================================================================

The plain y-parameter worst was 0.004219 % (fork). The transient bench cost 0.38 s of ngspice time
per point (88 points) on a machine shared with other jobs.

The orders chosen by ``make macro`` for the sky130hd nets were:

========== ======= =========================================================
net        q       note
========== ======= =========================================================
comb       4
coupled_a  4       11 coupling capacitors grounded
coupled_b  4       11 coupling capacitors grounded
fork       4
inline     3, 4    sink u1_A on the trunk splits the net into two pieces
line_long  4
line_short 3       three internal capacitive nodes
near_far   4
tree_r1    3       three internal capacitive nodes
tree_r2    4, 1, 1 two branches leave the driver pin directly
two_pin    0       a single section with no internal node, exact
========== ======= =========================================================

On sg13g2 each of the 22 nets is driven by the driver that it was sized for (a221oi_1 on A1 to Y,
buf_8 on A to X), with inv_1 at every sink. ``signoff run signoff/sg13g2.toml`` in ``taskset -c 3,4,5,6 make test`` on 2026-12-20 at commit cc25a1f gave:

================== ========== ==================================================================
figure             worst      where
================== ========== ==================================================================
macro_delay_ratio  0.002864   comb_buf8, driver pin, output rise at 130 ps input slew
macro_wire_ratio   0.006303   line_long_a221oi, sink u1_A, output rise at 900 ps input slew
macro_slew_ratio   0.00518    comb_buf8, driver pin, output rise at 130 ps input slew
macro_yparam_pct   0.02561    coupled_b_a221oi, terminated transfer to b1_A, output rise, 60.9 GHz
================== ========== ==================================================================

On ASAP7 the 12 nets are driven by BUFx4_ASAP7_75t_SL on A to Y, with INVx1_ASAP7_75t_SL at every
sink except those of comb_mixed, whose sinks u2_A and u4_A are NAND2xp5_ASAP7_75t_SL with B tied
high. The cells come from the kit's plain netlist, as ``$SIGNOFF_NETLIST`` gives it under
``signoff``. ``signoff run signoff/asap7.toml -v`` on 2026-12-20 at commit 5c0091d gave:

================== ========== ==================================================================
figure             worst      where
================== ========== ==================================================================
macro_delay_ratio  0.009119   tree_r2, sink u1_A, output rise at 113 ps input slew
macro_wire_ratio   0.01679    tree_r2, sink u3_A, output rise at 113 ps input slew
macro_slew_ratio   0.04076    fork, driver pin, output rise at 113 ps input slew
macro_yparam_pct   0.02409    coupled_b, terminated transfer to b1_A, output rise, 62.4 GHz
================== ========== ==================================================================

The plain y-parameter worst was 0.004219 % (fork). The transient bench cost 0.39 s of ngspice
time per point (96 points). ``make macro KIT=asap7`` chose q = 4 for every piece except
line_short and tree_r1 (3), two_pin (0, a single section), and the three pieces of tree_r2 (4, 3
and 2). inline splits into two pieces of q = 4 at its sink u1_A. Note that the terminated AC
comparison ends every sink in the pin capacitance of the kit's receiver, INVx1 (0.618 fF), the
NAND2xp5 sinks of comb_mixed included, while the transient bench places each sink's own cell.

sky130hd's comb_mixed and sg13g2's comb_mixed_a221oi place nand2_1 with B tied high at u2_A and
u4_A and inv_1 at the other two sinks. ``taskset -c 2,3,4 signoff run signoff/sky130hd.toml`` and
``taskset -c 2,3,4 signoff run signoff/sg13g2.toml`` on 2026-12-20 at commit f1ba236 ended in
SIGNOFF PASS with the worst figures of the sky130hd and sg13g2 tables above unchanged, and printed
for the two nets:

========================== =========== ========== ========== ============= ============
net                        delay ratio wire ratio slew ratio y-parameter % terminated %
========================== =========== ========== ========== ============= ============
comb_mixed (sky130hd)      0.0003331   1.473e-06  0.0001542  5.493e-05     0.000797
comb_mixed_a221oi (sg13g2) 5.323e-05   4.854e-06  4.13e-06   0.0001821     0.002012
========================== =========== ========== ========== ============= ============

As on ASAP7, the terminated comparison ends the nand2_1 sinks in inv_1's pin capacitance. Each net
adds 8 transient points to its kit's bench (184 in all). In the spec check the ngspice runs of
the two nets took 8.1 s and 9.0 s of ngspice time, read from the ``ngspice.time`` file of each run
folder, which is about 3 s of wall time at the benches' three jobs. The two planted faults of
sky130hd add 0.75 s of ngspice time on comb_mixed. The whole runs took 119.9 s and 80.6 s, where
the same runs at commit 92ab1ff, before the nets were added, took 114.0 s and 85.6 s, so the added
time is smaller than the spread between runs.

Routed nets
-----------

``tests/fixtures.test`` reads the routed SPEF of the project's own design on all three kits
(``tests/fixtures/flow/README.md``), models every net, compares each net's grounded capacitance
with OpenSTA's wire capacitance, and runs both AC comparisons on every sky130hd net with more than
one sink. One run printed:

======== ===== ========= ========== ====================================== =================
kit      nets  modelled  coupling   pieces per order q (0, 1, 2, 3, 4)     step-downs
======== ===== ========= ========== ====================================== =================
sky130hd 232   232       1110       169, 46, 15, 1, 6                      none
sg13g2   290   290       784        112, 91, 36, 25, 29                    7 pieces
asap7    250   250       970        29, 113, 65, 22, 24                    9 pieces
======== ===== ========= ========== ====================================== =================

The step-downs were for a condition above 1e10, a pivot ratio below 1e-12, and on the asap7 net
net17 a real part of Y that was not positive semidefinite at q = 4, 3 and 2. OpenSTA's wire
capacitance agreed with RELIQ's grounded total of every net within 1.5e-6 (sky130hd), 1.3e-6
(sg13g2) and 7.2e-6 (asap7). The 70 sky130hd nets with more than one sink gave a worst plain
y-parameter error of 0.0011 % and a worst terminated error of 0.0016 %.

Review trees and random trees
-----------------------------

The four review trees of finding R37 (``tests/fixtures/review/README.md``) went through the yparam
bench with a full netlist written from each SPEF by ``lib/reliq/netlist.tcl``, once with the code
of commit 66632ce and once at commit 9e0ac4f, on 2026-12-20. The figures are the bench's plain and
terminated errors.

====== ======================= ======================= ====== ==============================
tree   plain, before and after terminated, before and  splits orders after
                               after
====== ======================= ======================= ====== ==============================
t109   12.47 %, 0.04286 %      11.59 %, 0.03068 %      1      3, 3, 1, 2, 0
t277   6.627 %, 2.77e-05 %     6.987 %, 1.918e-04 %    1      4, 1, 2, 3, 2, 1
t280   6.529 %, 0.01323 %      2.525 %, 0.005275 %     1      1, 1, 4, 1, 1, 4, 1, 3, 1
t196   6.055 %, 0 %            3.76 %, 7.145e-07 %     1      4, 3, 1, 2, 1, 1, 2, 3, 1
====== ======================= ======================= ====== ==============================

The plain error of t196 after the change is below the nine digits of ngspice's data files.

``tests/tree_score.tcl`` draws random trees from a fixed seed (20261221): 3 to 25 internal nodes,
each hung from the driver or an earlier internal node, 1 to 4 sinks on internal nodes, and
resistors of 0.5 to 50 Ohm and capacitors of 0.05 to 5 fF on every node, both spread evenly in
their logarithm. It compares each model with a dense nodal solve at the bench's five frequencies
with the bench's error, and prints the worst figure and where. It is a score and gates nothing.
CI runs 100 trees (``tests/tree_score.test``, about 5 s). The full score,
``tclsh tests/tree_score.tcl 1000`` on 2026-12-20, printed:

=============== ============================== =========== ================ ======
code of commit  worst                          past 5 %    splits           states
=============== ============================== =========== ================ ======
66632ce         53.12 % at y55 of t850         23 trees    none             16,235
9e0ac4f         3.104 % at y33 of t565         none        33 in 33 trees   16,461
=============== ============================== =========== ================ ======

An earlier form of the generator drew resistors and capacitors evenly in value. Its first 300
trees from the same seed gave no tree past 5 % with the old code or the new (worst 3.286 % and
3.072 %), so the score draws them evenly in their logarithm, as the review trees are spread.

Speed and the choice of netlist
-------------------------------

``make bench`` on 2026-12-20 at commit 9e0ac4f printed, in Tcl, 2.07 s for the whole model of the
generator's 20,000-node tree with 5 ports (moments 0.83 s, exact y-parameters 1.03 s) and 3.13 s
for a random 20,000-node tree with 8 sinks (moments 1.96 s, exact y-parameters 0.38 s), with no
split. On the same loaded machine the code of commit 66632ce took 1.02 s and 2.88 s for the
moments and fit of the same trees.

It then times each netlist in ngspice. Each deck drives a pulse train of 20 periods through
20 kOhm into the driver pin, with 2 fF at every sink, and the time is ngspice's own transient
analysis time, the least of 3 runs, with no transistor in the deck. The nets are the three
largest routed nets of each kit's fixture by node count, and the generator's 2,000-node net.

============================== ===== ===== ======= ======= ====== ======== ======== ======== ========
net                            nodes ports entries entries chosen full (s) model    chosen   full /
                                           full    model                   (s)      (s)      chosen
============================== ===== ===== ======= ======= ====== ======== ======== ======== ========
sky130hd net35                 66    34    196     6,352   full   0.1165   3.1990   0.1165   1.00
sky130hd clknet_2_3__leaf_clk  22    12    64      933     full   0.0511   0.2960   0.0511   1.00
sky130hd clknet_2_2__leaf_clk  18    10    52      673     full   0.0446   0.2627   0.0446   1.00
sg13g2 clknet_0_clk            26    9     76      549     full   0.0395   0.1810   0.0395   1.00
sg13g2 net75                   19    9     55      567     full   0.0434   0.1882   0.0434   1.00
sg13g2 net77                   18    9     52      576     full   0.0411   0.1808   0.0411   1.00
asap7 _146_                    70    21    208     2,040   full   0.0961   0.6535   0.0961   1.00
asap7 net17                    47    14    139     447     full   0.0793   0.1272   0.0793   1.00
asap7 clknet_2_3__leaf_clk     30    10    88      628     full   0.0491   0.1726   0.0491   1.00
generator net of 2,000 nodes   2000  5     5,998   205     model  2.7087   0.0763   0.0763   35.51
============================== ===== ===== ======= ======= ====== ======== ======== ======== ========

The chosen netlist was never slower than the full net. Both netlists gave the same delay to the
last sink to four digits on every net. Every committed case net also has fewer entries as a full
net (4 to 52) than as a macromodel (22 to 225), as both proof benches print.
