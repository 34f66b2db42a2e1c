QA of the shipped tables
========================

QA answers RELIQ's question for a kit: does the shipped Liberty, loaded in OpenSTA, predict the
delay and slew that the cell really produces into an RC net? You run it with::

    make qa               # make lib, signoff's arcs check of the measured library, the sweep
    make qa-sample        # the fixed sample that CI runs

``make qa`` writes every point to ``build/qa/KIT/points.csv``, the histograms as PNG to
``build/qa/KIT/``, and the short report ``reports/qa_KIT.md``, which names the run and commit that
made it.

Points
------

A point is one cell, arc, side state, input edge, net and input slew:

============== ==================================================================================
part           source
============== ==================================================================================
cells          ``qa_cells`` of ``kits/KIT.tcl`` (sky130_fd_sc_hd__mux2i_1, inv_1 and nand2_1)
arcs, states   every sensitizing side state of each input, from the cell's function
edges          both input edges, so both output edges
nets           every net of the committed SPEF files in ``tests/cases/KIT``
input slews    the first, the middle and the last entry of the kit's own slew index (10 ps,
               224 ps and 5 ns for sky130hd), so the shipped table is read on its rows
============== ==================================================================================

The sample that CI runs takes the first arc and state of each cell on the nets ``qa_sample_nets``
(line_long and comb), with both edges.

Each point is simulated and timed several ways:

================================= =================================================================
value                             source
================================= =================================================================
truth                             ngspice, the transistor cell into ``NET.sp`` with a transistor
                                  receiver at every sink, the library's straight input ramp, Gear
                                  integration as in the characterization
shipped                           OpenSTA with the kit's Liberty, ``NET.spef`` and the default
                                  delay calculator
measured                          the same with RELIQ's measured library
arnoldi, prima                    the shipped Liberty with those calculators, reported beside
lumped                            ngspice, the cell into a capacitor of STA's C_eff
================================= =================================================================

OpenSTA reads a Verilog netlist that QA writes for each cell and SPEF file, in which every net of
the file is driven by the cell. For each point the script sets the input transition of the arc's
input, holds every side input by ``set_case_analysis`` and disables the side inputs' arcs with
``set_disable_timing``. A held pin still sends its slew through its arcs, and the output's slew
property is the largest of them, so without the disable a stale 5 ns side slew showed up as a
770 ps output slew on every later point. For the same reason the script disables the timing edges
of the arc's own input whose sense differs from the point's: S of mux2i_1 has arcs of both senses,
and their merged slew was that of the state the point rules out (finding T7). The script writes the arrival and slew of the output edge
at the driver pin and every sink with ``get_property``, from OpenSTA's own Tcl commands.

C_eff is the load at which the measured library's table of the arc, state and edge gives STA's
driver-pin delay at the point's input slew. OpenSTA 3.1.0 has no Tcl command that returns the
effective capacitance of its delay calculation, and its default calculator reads the table at
C_eff, so the inverse lookup recovers it. A point whose driver delay lies outside the table's load
index has no C_eff.

Attribution
-----------

For delay and slew at every pin, with a bound of the larger of 5 % of the truth and 2 ps:

============ =================================================================================
part         definition
============ =================================================================================
total        shipped STA minus the truth
table        shipped STA minus measured STA, on the same Verilog and SPEF
reference    the measured table's own error at C_eff: the table there minus the lumped ngspice
             run (its driver-pin value, for the sinks too)
load model   measured STA minus the truth minus the reference
============ =================================================================================

The table and load-model parts are each judged against the bound on their own, because they can
have opposite signs (finding R27): the verdict is ``agree``, ``table``, ``load_model`` or
``both``. A point whose reference exceeds a fifth of the bound is ``undetermined`` (finding R28),
and so is every point of an arc that did not pass signoff's arcs check on the measured library
(``make arcs`` writes that check's ``report.json``). A point whose sink slew in ngspice lies outside
the receivers' slew index, or that has no C_eff, is reported apart and enters no median, worst or
histogram.

The QA figures are findings about the shipped library, not accuracy gates of RELIQ. A run that
fails or a waveform that never crosses fails its point with its message, and ``reliq qa`` then
exits non-zero.

Results
-------

``reliq qa sky130hd`` on 2026-12-20 at commit a856c91 (``reports/qa_sky130hd.md``) ran 594 points
in 1,188 ngspice runs at 0.090 s of ngspice time each, with 5 s of STA. Over every pin and
quantity the verdicts were 2,442 ``table``, 921 ``both``, 72 ``load_model``, 211 ``agree`` and 26
``undetermined``. No point was reported apart. The shipped tables are the main fault. Their falls
are slower than ngspice, by a median of +31 % to +49 % in driver delay and worst +79 % (A1 to Y of
mux2i_1 with A0 high), except S to Y of mux2i_1 with A0 high (median -4.9 %). The rises of inv_1
and nand2_1 are faster by a median of -18 % to -33 %. The slews follow the same pattern, up to
+68 %. The report gives the worst and median error of each arc, state and output edge.

The ``load_model`` and ``both`` verdicts come from two sources that the report does not separate:

- On the crafted net of 20 kOhm to 50 fF, OpenSTA's default calculator misses the full-net sink
  delay by 5 % to 8 % even with RELIQ's own library (``tests/qa.test``, case c2-slew-table, a
  listed miss).
- On two_pin, whose wire is 1.2 fF, the load-model part is 4 % to 7 %. The
  receiver's Liberty capacitance (charge over swing, 2.08 fF) is more than a transistor inv_1
  without a load draws during a fast edge, so part of what QA calls load model is the receiver's
  pin model.

The prima calculator gave the default calculator's values to the last printed digit on these NLDM
libraries.

Tests
-----

``tests/qa.test`` holds the verdict rules (the R27 numbers give ``both``, R28's subtraction,
bounds just inside and past), the STA output parser with garbled, empty and NaN rows, C_eff by
inverse lookup off the grid and in the last interval, one OpenSTA value against the shipped table
by hand (``lumped_cap`` at an on-grid slew and load, 0.3553856 against 0.355386 ns), one full-net
delay at a quarter of the step ceiling (360.057 against 360.408 ps), a measured library scaled by
1.05 on a lumped net (every point ``undetermined``, none ``load_model``), and the C2 case above.
``tests/report.test`` holds the report's picks, bins and refusals.
