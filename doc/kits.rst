Kits
====

RELIQ runs each kit from one Tcl file, ``kits/KIT.tcl``, which fills a dict named ``kit``. The
file names the kit's Liberty, netlists, device models and wire values, and the cells that RELIQ
measures. Paths may use ``$PDK_ROOT`` and ``$FLOW_HOME``. The loader expands them and refuses a
path that does not exist, naming the key and the file. You load a kit with::

    set kit [::reliq::kit::load sg13g2]

Three kits have a file:

======== =============== ================ ========================== =============
kit      library         corner (signoff) Liberty                    cell netlists
======== =============== ================ ========================== =============
sky130hd sky130_fd_sc_hd ss_n40C_1v28     one file                   extracted
sg13g2   sg13g2_stdcell  slow_1p08V_125C  the flow's copy, one file  extracted
asap7    ASAP7 (SLVT)    ss_0p63V_100C    INVBUF and SIMPLE, gzipped plain
======== =============== ================ ========================== =============

The corner, units, thresholds, voltage and temperature are read from the Liberty header at run
time. ``operating_conditions`` names the operating conditions that each Liberty file must give
as its default, which for ASAP7 is ``PVT_0P63V_100C``.

Keys
----

=================== ==========================================================================
key                 contents
=================== ==========================================================================
liberty             the shipped Liberty as a list of files, plain or gzipped
netlist             the kit's SPICE netlist of its cells
cell_netlists       ``extracted`` (``signoff extract``) or ``plain`` (prepared from netlist)
setrc               the flow platform's ``setRC.tcl``
models              the device model file, with ``models_section`` where it has sections
spiceinit, osdi     the kit's ngspice start-up file, and OSDI libraries to load besides
deck_env            environment variables that every deck of the kit needs
supplies, pg_pins   supply pins with their nets, and their Liberty ``pg_pin`` groups
signal_layer        the wire of the signal nets (``signal`` is ``set_wire_rc -signal``)
resistive_layer     the layer of the resistive nets
drivers             driver cell and the arc of it that the proof benches time
driver, driver_arc  the first of ``drivers``, for callers that take one driver
net_sizes           per driver, the factors on the wire lengths and the suffix of its net names
receiver            the cell at every sink of the case nets, with ``receiver_pins``
receivers           every receiver of the kit with its pins and side inputs
mixed_receivers     the receivers that the sinks of ``comb_mixed`` take in turn
mixed_drivers       the drivers whose case nets include ``comb_mixed`` (every driver when absent)
lib_cells           the cells of the measured library
lib_sample          the cells that CI characterizes again, the cheapest brief cell and one
                    receiver
withheld            cells left out of the released library, each with its reason
qa_cells            cells whose shipped tables QA judges, the first driver first
qa_drives           per QA cell, the driver whose case nets it drives (every net when absent)
qa_sample_nets      the nets of the QA sample that CI runs
disable_resistance  per three-state cell, the resistor of its disable fixture in ohms
sta_warnings        per shipped Liberty file, the warnings that OpenSTA prints on reading it
=================== ==========================================================================

An arc of ``drivers`` is a dict with ``from``, ``to``, ``sense`` and ``side`` (the levels of the
other inputs). A kit with ``driver`` and ``driver_arc`` alone has that one driver, and
``::reliq::kit::drivers`` gives the drivers of any kit as a dict of cell and arc.
``::reliq::paths::driver_of`` gives the driver that a committed net was sized for, read from its
``NET.v``, and ``::reliq::paths::driver_nets`` gives the nets of one driver.

The proof benches drive every net with the driver that its ``NET.v`` instantiates, on that
driver's arc and side state, with its own drive run and terminations, and place at each sink the
receiver that ``NET.v`` places there. Every receiver in a ``NET.v`` must be one of ``receivers``.
Under ``signoff`` the macromodel bench's ``cell`` list must therefore hold every driver and
receiver of the kit, so that ``$SIGNOFF_NETLIST`` defines each of them.

Liberty of several files
------------------------

``::reliq::liberty::header`` and ``::reliq::liberty::cell`` take the kit's list of files. A
list of one file reads as that file does. With several files, the header is the first file's,
and every file must give the same units, thresholds, slew derate, nominal voltage and
temperature, and operating voltage and temperature. A cell is read from the one file that holds
it (``::reliq::liberty::holder``). A cell in two files or in none is an error that names the
files, and a header that disagrees names both files and lines.

Gzipped files are read with Tcl's zlib and need no copy on disk. A corrupt or cut file, or data
after the end of the gzip stream, is an error at the line of the text that the reader had
reached. Attribute lines that lack the closing semicolon, as in ASAP7's files, read like any
other.

Device models and the run folder
--------------------------------

``::reliq::kit::model_header`` gives the deck's model lines. With a ``models_section`` it writes
the section's own lines with their includes made absolute (sky130 ``ss``, IHP ``mos_ss`` of
``cornerMOSlv.lib``), and without one it includes the model file whole (ASAP7 ``7nm_SS.pm``).

``::reliq::kit::run_setup`` gives what a run folder needs besides its deck: the ``.spiceinit``
text and the environment of ngspice. IHP's start-up file loads its OSDI models from
``$PDK_ROOT/$PDK``, so the sg13g2 kit sets ``PDK=ihp-sg13g2`` and ``PDK_ROOT`` in ``deck_env``.
The decks must run with that environment, because a shell set up for sky130 has ``PDK=sky130A``
and ngspice then fails to open ``psp103.osdi``. ``::reliq::kit::ngspice_command`` gives the
command line with it, and the job runner of the characterization, the benches and QA starts
every ngspice run through it, whatever the user's shell sets. ASAP7 has no start-up file of its own, and RELIQ writes one that loads
``bsimcmg.osdi``.

``tests/header.test`` runs a probe bench under ``signoff`` for each kit and compares the model
files that RELIQ's header loads with those of signoff's header, and the OSDI libraries of both
start-up files. signoff's IHP header also loads the sections of high-voltage MOS, resistors,
capacitors, bipolar transistors and diodes and the bondpad model. RELIQ does not load them,
because the cells use only ``sg13_lv_nmos`` and ``sg13_lv_pmos``, and the test checks that every
device of the measured cells is defined in RELIQ's files. One inverter step per kit then runs
with RELIQ's header.

Cell netlists
-------------

``make extract KIT=...`` writes ``build/extracted/CELL.spice`` of every cell of ``lib_cells``.
For sky130hd and sg13g2 it runs ``signoff extract signoff/KIT.toml`` (``parasitics = "c"``). ASAP7
cells have no layout, so ``tools/extract.tcl`` prepares them from ``asap7sc7p5t_28_SL.sp`` as
signoff prepares the netlist that it simulates:

============================= ==============================================================
element                       change
============================= ==============================================================
M device                      renamed to start with N, because the OSDI BSIM-CMG model takes
                              only N devices, and its ``W=`` dropped
resistor under 0.05 Ohm       raised to 0.05 Ohm (the kit has resistors of 1e-5 Ohm)
continuation line             joined onto its element
============================= ==============================================================

Each file holds the cell and the parasitic subcircuits it instantiates, each once. A line that
is not an M, R, C or X element, a value that is not a number and a subcircuit that the netlist
does not define are errors that name the file and the line.

signoff's bench netlist (``$SIGNOFF_NETLIST``) keeps resistors under 0.05 Ohm as the kit writes
them, and only its arcs check raises them. ``tests/prepared.test`` therefore compares RELIQ's
prepared cells with signoff's bench netlist element by element and counts the raised resistors
apart. In a run on 2026-12-20 at commit 4b62ff0 (``tclsh tests/all.tcl prepared.test``) every
device, node and value agreed, and 12 resistors of BUFx4_ASAP7_75t_SL, 2 of INVx1_ASAP7_75t_SL and
3 of NAND2xp5_ASAP7_75t_SL were raised.

Expected OpenSTA warnings
-------------------------

OpenSTA 3.1.0 prints warning 1212 ("timing group from output port.") ten times when it reads
ASAP7's SIMPLE file, seven from the CON timing groups of FAx1_ASAP7_75t_SL and three from
HAxp5_ASAP7_75t_SL. Neither cell is used by RELIQ. ``sta_warnings`` lists each shipped file's
warnings by number, count and text, and ``::reliq::sta::check_log`` fails on an sta log with any
other warning or error, or with an expected warning seen a different number of times. Each
failure names the log and the line. ``::reliq::sta::expected`` picks the expectations of the
files that a job read.

Case nets
---------

``tools/gen_nets.tcl KIT`` writes the case nets of every driver of the kit into
``tests/cases/KIT``. The shapes are the same for every kit, and each driver's ``net_sizes``
scales their wire lengths on the signal and the resistive layer. The nets of a kit with several
drivers carry the driver's suffix (``line_long_a221oi``, ``line_long_buf8``), and each ``NET.v``
instantiates the driver cell that its net was sized for. The wire values of ``setRC.tcl`` are in
the units of the platform's Liberty (kOhm and pF per um for sky130 and IHP, kOhm and fF for
ASAP7), and the generator prints its figures in the Liberty's time and capacitance units.
On sky130hd, mux2i_1's nets keep their plain names and ebufn_4's end in ``_ebufn``. The load of a
net whose driver has a three-state output also counts that output's own capacitance, because
OpenSTA adds it to the net (4.661 fF in the shipped ebufn_4). Without it two_pin_ebufn (3.15 fF)
would fall below the first load index of 5.161 fF.

Metal1 of IHP and M1 of ASAP7 have a capacitance of 1e-10 in ``setRC.tcl``, a placeholder, so the
resistive nets use Metal2 and M2.

A kit with ``mixed_receivers`` gets one more net for each driver in ``mixed_drivers``, or for
every driver when the key is absent. The net is ``comb_mixed`` with the driver's suffix. It has the
wires of ``comb``, and its four sinks take the mixed receivers in turn, so that the kit's NAND2
receiver is used by a case net as well:

======== ================= ================== ================== ============================
kit      net               driver             sinks u1 and u3    sinks u2 and u4, B tied high
======== ================= ================== ================== ============================
sky130hd comb_mixed        mux2i_1            inv_1              nand2_1
sg13g2   comb_mixed_a221oi a221oi_1           inv_1              nand2_1
asap7    comb_mixed        BUFx4_ASAP7_75t_SL INVx1_ASAP7_75t_SL NAND2xp5_ASAP7_75t_SL
======== ================= ================== ================== ============================

ebufn_4 and buf_8 get no mixed net. Each mixed receiver must have the input and output pin names
of ``receiver``. Its side inputs are tied in ``NET.v`` to the levels that ``receivers`` gives them
(``.B(1'b1)`` on the NAND2 cells), and the benches and QA hold them at the same levels in ngspice.
RELIQ's Verilog reader takes a tie to ``1'b0`` or ``1'b1`` as no net. Any other constant is
refused, and so is a tie on a pin that the SPEF lists, naming both lines. The load of
``comb_mixed`` counts the largest input pin capacitance of its mixed receivers, where the other
nets count that of ``receiver``. This is nand2_1's 1.967 fF on sky130hd (inv_1 has 1.955 fF) and
2.775 fF on sg13g2, and INVx1's 0.618 fF on ASAP7. Adding the mixed nets changed no other committed
file. ``tests/nets.test`` (sky130hd) and ``tests/kits.test`` (sg13g2 and ASAP7) check that a fresh
run of the generator writes every committed file of the kit unchanged.

The generator checks three rules for each net and writes no net that breaks one. These figures
come from ``tclsh tools/gen_nets.tcl KIT`` on 2026-12-20 at commit 4b62ff0:

================== ============= ============== ===================== ================== ==========================
driver             stronger edge load index     receivers' slew index most resistive net largest sink slew estimate
================== ============= ============== ===================== ================== ==========================
sg13g2_a221oi_1    7015 Ohm      1 to 300 fF    18.6 to 2507 ps       inline, 24.0 %     2.44 ns
sg13g2_buf_8       476 Ohm       1 to 2400 fF   18.6 to 2507 ps       near_far, 122 %    0.160 ns
BUFx4_ASAP7_75t_SL 857 Ohm       2.88 to 184 fF 5 to 320 ps           inline, 895 %      288 ps
ebufn_4            5706 Ohm      5.16 to 96 fF  10 to 5000 ps         inline, 104 %      1.42 ns
================== ============= ============== ===================== ================== ==========================

The ebufn_4 row comes from ``tclsh tools/gen_nets.tcl sky130hd`` on 2026-12-20 at commit c208090,
which wrote its eleven nets and left mux2i_1's unchanged.

``tclsh tools/gen_nets.tcl sky130hd`` and ``tclsh tools/gen_nets.tcl sg13g2`` on 2026-12-20 at
commit f1ba236 printed these figures of the mixed nets, and both nets keep rules (a) and (b):

================= ======== =============== ============== ================== =====================
net               total C  load index      largest Elmore sink slew estimate receivers' slew index
================= ======== =============== ============== ================== =====================
comb_mixed        18.21 fF 0.5 to 25.19 fF 0.386 ps       0.522 to 2.884 ns  10 to 5000 ps
comb_mixed_a221oi 52.64 fF 1 to 300 fF     9.95 ps        0.541 to 1.295 ns  18.6 to 2507 ps
================= ======== =============== ============== ================== =====================

The sink slew estimate follows each kit's slew thresholds (ln 4 of the Elmore delay for 20-80 %,
ln 9 for 10-90 %). The slew rule refuses the cases of finding R5. In ``tests/kits.test``,
a221oi_1 at 0.3 pF gives an estimate of 5.80 ns, and BUFx4 on a 1,000 um signal line 6.2 ns.
