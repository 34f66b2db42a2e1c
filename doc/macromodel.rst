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

Realization
-----------

Each piece and each of its ports j has a chain of q states in controller-canonical form (the
paper's section 3). Each state is a node with a 1 F capacitor to ground, fed by
voltage-controlled current sources. The current into port p is the sum of the direct terms
d_pj V_j and of G elements controlled by the states of every chain of the piece. The port
capacitance is a voltage-controlled voltage source that puts C_p times the port voltage on a 1 F
capacitor through a zero-volt sense source, and a current-controlled current source of gain 1 that
draws the sense current from the port. The subcircuit holds nothing but these controlled sources,
zero-volt senses and ties, and 1 F capacitors. Coefficients are written with 15 significant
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
run. ``make macro`` first removes the last run's models and its marker ``run.done``, and writes the
marker only when every net was modelled. A bench refuses a model whose SPEF or code has changed,
whose run is not the last finished one, or that has no ``.ends``. Contents are compared rather than
times, because a checkout sets file times at random.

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

The plain y-parameter error of a pair is |y_macro - y_full| / sqrt(|y_pp| |y_jj|). It is scaled by
the net's own wire conductances, so it cannot see an error that is small against the wire but large
against the driver (a 20 kOhm shunt at a sink of fork scores 0.17 %). The terminated comparison
therefore puts the driver resistance of each output edge at the driver pin and the receiver's pin
capacitance at every sink, and compares the transfer to every sink and the driving-point
admittance, each as |macro - full| / |full|. The terminations are the ones that the net generator
derives from the shipped Liberty (109.5 kOhm rise, 20.18 kOhm fall, 1.955 fF for sky130hd), so the
AC bench needs no device model. It runs at the net's own five frequencies and at lower ones, two a
decade, down to 0.01 over the terminated time constant, because the shunt hides above the driver's
corner (1.57 % there and 15,620 % below it). ``macro_yparam_pct`` is the larger of the plain and
the terminated figure over all nets.

The macromodel bench runs both comparisons of each net first, and starts no transient on a net
that misses the limit of ``macro_yparam_pct``. A threshold crossing or a slew threshold that either
model misses at any port fails its point and its net, with the net, point, node and threshold
named. No figure is printed from a failed net, no overall ratio is printed, and the bench fails.

Results
-------

The figures below were printed by ``signoff run signoff/sky130hd.toml -v`` on 2026-12-20 with the
changes of the first landing's review, on the 11 committed nets, with the cell netlists that
``signoff extract`` writes (``parasitics = "c"``). It ended in SIGNOFF PASS and caught
spef_cap_unit at 2067 % and y12_residue_sign at 90.49 % on ``macro_yparam_pct``.

================== ========== ==================================================================
figure             worst      where
================== ========== ==================================================================
macro_delay_ratio  0.005379   inline, driver pin, output rise at 630 ps input slew
macro_wire_ratio   0.00173    line_long, sink u1_A, output rise at 630 ps input slew
macro_slew_ratio   0.004051   inline, driver pin, output rise at 630 ps input slew
macro_yparam_pct   0.02434    coupled_b, terminated transfer to b1_A, output rise, 2.27 THz
================== ========== ==================================================================

The plain y-parameter worst was 0.004219 % (fork). The transient bench cost 0.23 s of ngspice time
per point (88 points).

The orders chosen by ``make macro`` were:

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

``make bench`` on 2026-12-20 took 0.44 s for the moments and fit of the generator's 20,000-node
tree with 5 ports, and 1.18 s for a random 20,000-node tree with 8 sinks, in Tcl. On a 2,000-node
net, ngspice took 1.41 s on the full net and 0.10 s on its macromodel (a ratio of 14.1, one run
each, start-up included), and both gave a far-end delay of 207.9 ps.
