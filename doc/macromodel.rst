Macromodels of RC nets
======================

RELIQ replaces each RC net by an AWE macromodel, a small ngspice subcircuit that behaves like the
net at its pins. The method follows Kim, Gopal and Pillage, "AWE Macromodels of VLSI Interconnect
for Circuit Simulation" (sections 2 to 4). You run it with::

    make macro            # build/sky130hd/macro/NET.sub for every committed net
    make qa               # the macromodels and both proof benches, outside signoff

``make macro`` reads every ``tests/cases/KIT/NET.spef`` and writes ``build/KIT/macro/NET.sub``.
The subcircuit has the name of the net and the ports of ``NET.sp`` in the same order (the driver
pin first, then the sinks), so a testbench can include either file and instantiate it unchanged.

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
eliminating the internal nodes leaf first. The tree gives no fill, so each solve is linear in the
node count. The poles come from the moments m_1 to m_2q of the piece's own driving point (the port
nearest the driver), through the Hankel system of the paper's section 2. Before the system is
formed, s is scaled by t0 = abs(m_2q / m_1)^(1/(2q-1)), which balances the moments that the fit uses.
The residues of each y_pj then come from its own moments m_1 to m_q with the poles fixed, and d_pj
is set so that y_pj(0) equals m_0. The DC value and the first q moments of every entry are matched
exactly.

Order rule
----------

The order of a piece starts at q = min(q_max, internal nodes with capacitance). ``q_max`` is set per
kit in ``kits/KIT.tcl`` (4 for sky130hd). The order steps down by one when any of these holds:

============================== =========================================================
test                           step down when
============================== =========================================================
poles                          a pole has a real part of zero or more, or lies at infinity
pivots of the Hankel solve     the smallest is below 1e-12 of the largest
condition estimate             the ratio of the largest to the smallest singular value exceeds 1e10
passivity                      the symmetric part of Re Y is not positive semidefinite at any of
                               41 frequencies from 0.01 times the slowest pole to 100 times the
                               fastest, or at infinite frequency
============================== =========================================================

A piece without internal capacitance is exact at q = 0 (direct conductances only). A two-pin net
of one section, the commonest net in real SPEF, is such a piece. A piece with internal capacitance
never goes below q = 1, so its capacitance is never dropped. If q = 1 also fails, the net is
refused with every reason. The header comment of the subcircuit records the order of each piece,
the reason for it, each step down, the poles, t0 and the Hankel condition.

Realization
-----------

Each piece and each of its ports j has a chain of q states in controller-canonical form (the
paper's section 3). Each state is a node with a 1 F capacitor to ground, fed by
voltage-controlled current sources. The current into port p is the sum of the direct terms
d_pj V_j and of G elements controlled by the states of every chain of the piece. The port
capacitance is a voltage-controlled voltage source that puts C_p times the port voltage on a 1 F
capacitor through a zero-volt sense source, and a current-controlled current source of gain 1 that
draws the sense current from the port. The subcircuit holds nothing but these controlled sources,
zero-volt senses and 1 F capacitors.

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

Proof benches
-------------

Two benches compare every macromodel with its full net. ``signoff`` runs both and holds their
figures to the locked limits in ``signoff/sky130hd.limits.toml``.

=================== ==============================================================================
bench               comparison
=================== ==============================================================================
yparam              every y_pj of ``NET.sub`` against an ngspice AC run of ``NET.sp``, at five
                    frequencies from 0.01/tau to 1/tau (tau is the largest Elmore delay of the net)
macromodel          the transistor sky130_fd_sc_hd__mux2i_1 (A0 to Y, S = 0, A1 = 0) into ``NET.sp``
                    and into ``NET.sub``, with a transistor sky130_fd_sc_hd__inv_1 at every sink,
                    both output edges, input slews of 79.4 ps and 630 ps
=================== ==============================================================================

The macromodel bench runs the y-parameter comparison of each net first, and starts no transient on
a net whose macromodel misses 5 %. Such a net is reported as failed with its reason.

Results
-------

The figures below were printed by ``signoff run signoff/sky130hd.toml -v`` on 2026-12-19 at commit
602c229, with the cell netlists that ``signoff extract`` writes (``parasitics = "c"``).

================== ========== =====================================================
figure             worst      where
================== ========== =====================================================
macro_delay_ratio  0.005381   inline, driver pin, output rise at 630 ps input slew
macro_wire_ratio   0.00173    line_long
macro_slew_ratio   0.004055   inline, driver pin, output rise at 630 ps input slew
macro_yparam_pct   0.004219   fork
================== ========== =====================================================

``make qa`` at the same commit printed 0.005381, 0.001729, 0.004056 and 0.004219 with RELIQ's own
model header, at 0.39 s of ngspice time per point (72 points).

The orders chosen by ``make macro`` at that commit were:

========== ======= =========================================================
net        q       note
========== ======= =========================================================
comb       4
fork       4
inline     3, 4    sink u1_A on the trunk splits the net into two pieces
line_long  4
line_short 3       three internal capacitive nodes
near_far   4
tree_r1    3       three internal capacitive nodes
tree_r2    4, 1, 1 two branches leave the driver pin directly
two_pin    0       a single section with no internal node, exact
========== ======= =========================================================

``make bench`` at the same commit took 3.37 s for the moments to order 8 and 0.05 s for the fit of
a 20,000-node tree in Tcl. On a 2,000-node net, ngspice took 4.16 s on the full net and 0.13 s on
its macromodel (a ratio of 32.4, one run each, start-up included),
and both gave a far-end delay of 207.9 ps.
