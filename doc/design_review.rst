Design review findings
======================

This table holds every finding of the review of the plan, the findings of the trial runs, and the
cases of the second review. Each row gives the fix, or the reason there is none yet, and the test
or run that covers it. A finding whose part is not built yet names its row in ``signoff/pending``.

The runs named below are ``signoff run signoff/sky130hd.toml -v`` on 2026-12-19 at commit 602c229
(called "the sign-off run") and ``make qa`` at the same commit.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - sky130_fd_sc_hd__mux2i_1 into a met1 line is electrically lumped, so neither the macromodel
       nor a load-model verdict is tested.
     - high
     - The generator sizes the nets per driver and refuses a set without a net whose wire
       resistance reaches 20 % of the driver's on its stronger edge. line_long (28.4 %) and
       inline (29.5 %) use li1. The wire delay has its own figure, macro_wire_ratio.
     - ``tests/nets.test`` (rule-ratio-under, rule-ratio-at, figures-not-resistive,
       driver-resistance-sky130); the generator's table; macro_wire_ratio in the sign-off run.
       The load-model verdict itself is part of QA (``reliq:qa:shipped_tables``).
   * - R2
     - Separate delay and slew rows in ps had no points on sky130.
     - high
     - One ratio per quantity: worst error over the larger of 5 % of the full-net value and 2 ps.
     - ``tests/bench.test`` (bound-floor, bound-share, ratio-floor-past, ratio-floor-within,
       ratio-share-past, ratio-share-within, worst-first-larger, worst-last-larger).
   * - R3
     - Faults without a build ran the clean macromodels, and transient faults stalled.
     - high
     - Both faults rebuild with ``make macro`` and name ``spec:macro_yparam_pct``. The y12 flip sits
       in the fitter and the unit fault reads a PF net as fF. The lower bound for a sink that
       never crosses is withdrawn by R22.
     - The sign-off run caught both faults on ``spec:macro_yparam_pct`` (figures under R22 to
       R26 below).
   * - R4
     - sky130_fd_sc_hd__ebufn_4: OpenSTA adds C_Z to every Z arc's load.
     - high
     - Z tables are indexed by the external load plus C_Z (measured with the driver off, 7.756 fF
       rise and 7.684 fF fall), and ngspice places the index less C_Z. Every lumped QA point
       subtracts the driver's own C_Z from C_eff. signoff's arcs check places the index as the
       external capacitor (``alter cload_z = 8.220243e-15`` in its deck), so its 12 Z delay and
       slew items of ebufn_4 that miss stay open in two ``tool:`` rows, and ``reliq three-state``
       stands in for them. The case nets of ebufn_4 count C_Z in their load.
     - ``tests/threestate.test`` (arcs-ebufn, intervals-off-grid, lookup-check-point,
       judge-past-limit, judge-floor, judge-worst-orders, judge-garbled, main-planted-table,
       z-capacitance-second-run, qa-points); ``tests/qa.test`` (ceff-three-state,
       ceff-three-state-below); ``reliq three-state
       sky130hd`` on 2026-12-20 at commit 4a7061f (390 of 390 items, ``doc/liberty.rst``); the
       rows ``sky130hd_measured:arcs:sky130_fd_sc_hd__ebufn_4/ss_n40C_1v28/delay/*`` and
       ``.../slew/*``.
   * - R5
     - Sink slews past the receivers' slew index would judge extrapolation.
     - medium
     - The generator keeps the estimated sink slew inside the receivers' slew index (0.01 ns to
       5 ns for inv_1; the largest estimate is 2.88 ns on comb). Reporting out-of-range points apart
       belongs to QA.
     - ``tests/nets.test`` (rule-slew-above, rule-slew-below); ``reliq:qa:shipped_tables`` and
       ``reliq:paths:timed_paths`` for the rest.
   * - R6
     - A disable arc of ebufn_4 never crosses on a capacitor.
     - high
     - Disable arcs are measured on a fixture of 200 kOhm from Z to the opposite rail, stated in
       the library's header, to a move of Z by 10 % of the supply. The driver must hold Z within
       10 % of its rail against it. ``reliq three-state`` checks the disable tables against a
       second ngspice run of the same fixture off the grid in both axes and in the last interval,
       and fails CI when an item misses.
     - ``tests/threestate.test`` (disable-hand, disable-held, disable-never, disable-edges,
       shipped-scalar); ``reliq three-state sky130hd`` on 2026-12-20 at commit c696245 (the 8
       disable items pass, the worst at 0.240 of the bound).
   * - R7
     - A missed kit median would take the only corner out of the library and stop the proofs.
     - high
     - The risk came true: the measured library misses the kit median (19.35 %, and 19.64 % with
       ebufn_4 at commit c696245). The measured library (every characterized cell) is kept apart
       from the released one (cells not withheld), and the proofs and the Yosys test read the
       measured one. Dropping the only
       corner's lib was tried first: signoff stops every model check with "no [[corner]] has a
       lib", and with a lib of no cell it stops logic and arcs with "the check judged nothing".
       The configuration therefore names no lib and sets ``models.no_liberty`` (finding R38), and
       ``signoff/sky130hd_measured.toml`` runs liberty, logic and arcs on the measured library
       in CI.
     - The trial runs and the run ``signoff run signoff/sky130hd_measured.toml --only
       liberty,logic,arcs -v`` on 2026-12-20 (``doc/liberty.rst``); rows
       ``reliq:withheld_corner:sky130hd_ss_n40c_1v28`` and ``reliq:withheld:*``.
   * - R8
     - A single-section net has no moments above m0, and a two-section net gives a rank-1 Hankel.
     - medium
     - q starts at min(q_max, internal capacitive nodes). q = 0 is kept for pieces without internal
       capacitance and is exact. A pivot below 1e-12 of the largest steps the order down.
     - ``tests/macromodel.test`` (single-section-exact, two-section-q1); ``tests/pade.test``
       (pivot-inside, pivot-past, rank-one-steps-down); two_pin has q = 0 in the sign-off run.
   * - R9
     - Scaling by m1/m0 follows a fast branch and leaves the Hankel matrix ill-conditioned.
     - medium
     - s is scaled by abs(m_2q/m_1)^(1/(2q-1)), and a condition estimate above 1e10 steps down.
     - ``tests/pade.test`` (scaling-near-far, on a sky130 li1 tree with 5 um and 1000 um branches,
       condition-inside, condition-past; scaling-asap7-near-far on the committed ASAP7 near_far,
       whose conditions of 6.0e6 under m1/m0 and 3.0e5 balanced are far milder than the trial
       tree of the finding).
   * - R10
     - Fixed 30 ns windows made a point cost 0.36 s to 0.51 s.
     - medium
     - Each point has its own end time from the ramp and an RC estimate, with ngspice's step control
       under a ceiling of a fiftieth of the ramp. Each bench run prints its cost per point, and
       ``make test`` prints it with the total time.
     - ``make test`` printed 0.44 s of ngspice time per point for the macromodel bench (72 points),
       and 0.39 s in a run of ``.ci/run`` on a clean clone. ``make lib`` on 2026-12-20 ran 3,380
       points at 0.056 s to 0.079 s of ngspice time each, in 28 runs (findings T1 and T2 below).
       The CharLib point waits for ``reliq:charlib:peer``.

Found by trial runs
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R11
     - A non-passive macromodel can stall a transient run.
     - high
     - The faults name ``spec:macro_yparam_pct``. The transient bench compares the y-parameters of
       each net first and starts no transient on a model that misses 5 %, reporting the net as
       failed.
     - ``tests/bench.test`` (gate-no-transient, on a two_pin model with twice the resistance:
       99 % error, no transient, the bench fails).
   * - R12
     - The first realization copied the port voltage at full scale onto the 1 F capacitor of the
       port capacitance. Every macromodel transient with the transistor driver stopped in its first
       femtoseconds with "timestep too small" on the sense source.
     - high
     - The copy is C_p times the port voltage and the mirror has a gain of 1, so the sense current
       is the real port current.
     - The sign-off run (every macromodel transient ran); ``tests/macromodel.test``
       (only-sources-and-unit-caps, ngspice-ac).
   * - R13
     - With states at port-voltage level, ngspice followed the femtosecond poles of short nets, and
       one macromodel transient took 573 s where the full net took 2 s.
     - medium
     - The states of a piece are scaled by t0 times its largest high-frequency conductance, so their
       charges are of the order of the net's own.
     - The sign-off run: each macromodel transient run of four points took 1.0 s to 3.0 s, and
       each full-net run 1.0 s to 3.4 s.
   * - R14
     - RELIQ's own header (``.lib`` of the combined library, no start-up file) cost 6.5 s per point
       and gave full-net delays 0.7 % away from the runs under ``signoff`` (2809.8 ps against
       2830.8 ps on comb).
     - medium
     - The header is the kit's ``ss`` section with its includes made absolute, and every run folder
       gets the kit's ngspice start-up file (compatibility mode hsa, no model check) and one thread.
     - ``tests/header.test`` (same-files-as-signoff); ``make qa`` printed the sign-off run's ratios to
       four digits at 0.39 s per point.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - case
     - failing case, as checked here
     - result
     - fix
     - covered by
   * - C1
     - Poles fitted only at the driver miss the wire beyond an in-line sink. With the sink shorted,
       every moment of y11 above m0 is zero. With a lead line of a tenth of the RC before the sink,
       the driver-only fit at q = 2 has stable poles and a high-frequency conductance of -12.8 S at
       the far sink, and is not passive.
     - held, fixed
     - The net is split at every port and each piece is fitted at its own port nearest the driver.
       q = 0 only for pieces without internal capacitance. A fit whose Re Y is not positive
       semidefinite steps down. The net inline (a sink on the trunk) is in both benches.
     - ``tests/macromodel.test`` (driver-fit-only, plan-method-inline-lead, inline-sink,
       inline-lead); ``tests/moments.test`` (split-inline); net inline in the sign-off run.
   * - C2
     - A slew table 58 % low gives a 1 ns pole a wire delay of 0.806 ns instead of 0.948 ns (a
       hand calculation of the ramp response), which the first plan counted as load-model error.
     - held, fixed
     - QA times every point with the shipped and with the measured Liberty on the same Verilog
       and SPEF; the table part is their difference, so a wrong slew table never enters the
       load-model part (``doc/qa.rst``).
     - ``tests/qa.test`` (c2-slew-table). The case is a listed miss
       (``reliq:miss:qa_c2_slew_table``): on the crafted net OpenSTA's default calculator misses
       the sink delay by 5 % to 8 % with RELIQ's own library too, so the sink verdict is ``both``,
       with the crafted table's error in the table part.
   * - C3
     - The locked limits files hold only the four macromodel rows, so no row would read a path
       figure.
     - held, not built yet
     - Each kit's configuration gets a ``path_delay_pct`` row (max 10) with the path bench, as
       ``doc/plan.rst`` says.
     - ``reliq:paths:path_delay_pct``

Review of the first landing
---------------------------

The review read real routed SPEF and probed the reader, the benches and the fitter. The project's
own routed design (``tests/fixtures/flow/README.md``) reproduces findings R15, R16 and R24 on all
three kits. The runs that cover these rows are ``signoff run signoff/sky130hd.toml -v`` and
``make bench`` on 2026-12-20 with these changes, whose figures ``doc/macromodel.rst`` gives, and
``tclsh tests/all.tcl``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R15
     - Real flow files were refused at their first ``*PORTS`` entry, then at their first zero
       capacitor. Read net by net, about 5 % of real nets passed.
     - high
     - The reader takes the format as IEEE 1481 defines it: ``*PORTS`` and ``*PHYSICAL_PORTS``
       with their attributes, ``*N`` coordinates, ``*DESIGN_FLOW``, the declared ``*DIVIDER`` and
       ``*DELIMITER``, zero capacitors (dropped and counted), zero-ohm resistors (nodes merged) and
       parallel resistors (combined). An unknown keyword, a reduced net, an inductor and a
       triplet value are refused with file and line.
     - ``tests/spef.test`` (flow-file-whole, zero-cap-dropped, parallel-combined, zero-r-merges,
       other-delimiter, error-unknown-keyword, error-induc, error-reduced, error-port-direction,
       error-attribute, error-attribute-short, error-pin-twice, error-net-twice,
       error-missing-delimiter, error-missing-spef); ``tests/fixtures.test`` (read-sky130hd,
       read-sg13g2, read-asap7: every net of the three flow files read and modelled).
   * - R16
     - Coupling capacitors were refused, and a mis-scaled one would go unseen.
     - high
     - A coupling capacitor is grounded at the listing net's own node (a pin of the net, a node
       of its resistors, or a name with the net's prefix), with factor 1, whichever field it is
       in. The model header counts them. The generated case ``coupled`` holds two nets with
       coupling listed in both, own node first in one and second in the other, and its NET.sp
       files come from the generator's own description.
     - ``tests/spef.test`` (coupling-own-first, coupling-own-second, coupling-total-si,
       coupling-no-own-node, coupling-both-own); ``tests/nets.test`` (sta-wire, sta-reader,
       sta-pins and sta-elmore of every case net, sta-coupling-doubled); ``tests/fixtures.test``
       (sta-wire-sky130hd, sta-wire-sg13g2, sta-wire-asap7); the nets coupled_a and coupled_b in
       both benches of the sign-off run.
   * - R17
     - Nets named ``_119_/_048_`` could not be written and ``../../escaped_out`` was written
       outside build/.
     - high
     - A net's file name keeps letters, digits, '_' and '-' and writes every other byte as %XX,
       a reversible rule that never leaves the folder. Two nets of one name, in one file or in
       two, are refused naming both.
     - ``tests/macromodel.test`` (file-name-roundtrip, file-name-distinct, file-name-garbled,
       file-inside-folder, run-duplicate-net); ``tests/spef.test`` (error-net-twice).
   * - R18
     - Sinks ``u1:A`` and ``u1_A`` became one node, and sink ``c0:A`` became the model's own node
       ``c0_a`` in ngspice.
     - high
     - Every node of the model's own holds a '#', which no port name can, and the pins' node
       names are checked for collisions after ngspice folds them to lower case, and against
       ``0`` and ``gnd``. NET.sp written from SPEF names its internal nodes ``n#K`` for the same
       reason.
     - ``tests/macromodel.test`` (pins-collide, pins-collide-case, pin-ground,
       internal-namespace, sink-c0-dc: the sink sits at 1.000000 V in ngspice);
       ``tests/nets.test`` (roundtrip-names).
   * - R19
     - ``010`` was read as 8, ``0x1A`` as 26, ``Inf`` as an open circuit, and ``NaN`` stopped with a
       bare Tcl message.
     - medium
     - Every SPEF number must match the format's decimal syntax and be finite, and it is
       converted with ``scan %g``. Each refusal names the file and line.
     - ``tests/spef.test`` (octal-resistance, octal-unit, number-res-* and number-cap-* for hex,
       Inf, 1e400, NaN and a triplet, number-unit-hex).
   * - R20
     - An undefined name-map index stayed raw, a late ``*NAME_MAP`` applied to nothing, and any
       ``*D_NET`` total passed.
     - medium
     - An undefined index and a name map after the first net are refused. The total must equal
       the sum of the net's ground and coupling entries within half a unit in the last printed
       place of each entry and of the total.
     - ``tests/spef.test`` (error-undefined-index, error-late-map, total-wrong, total-garbage,
       total-missing, total-rounded with the 9.87652 case, total-rounded-past, total-rounded-below).
   * - R21
     - Abutting pins joined by a zero-ohm resistor put two ports on one node, so y11 and y12 were
       infinite.
     - medium
     - Pins merged by zero-ohm resistors become one electrical port. The others are its aliases,
       kept in the subcircuit's port list and tied to it by zero-volt sources, in the macromodel
       and in NET.sp alike. A resistor left between a node and itself is dropped and counted. The
       benches drive only electrical ports.
     - ``tests/spef.test`` (abutting-alias, abutting-driver); ``tests/macromodel.test``
       (abut-model, abut-finite).
   * - R22
     - A crossing that did not happen was scored by a lower bound or a zero (a 20 kOhm shunt at a
       sink of fork printed wire and slew ratios of 0).
     - high
     - A threshold crossing or either slew threshold that either model misses, at any port, fails
       its point and its net with net, point, node and threshold named. No figure is printed from
       it, no overall ratio is printed, and the bench fails.
     - ``tests/bench.test`` (never-macro-sink, never-macro-driver, never-macro-slew-second,
       never-full-slew-second, never-macro-slew-first, never-fall-thresholds, never-near-end,
       never-full, never-record, crossings-compared, shunt-transient, failed-net-no-figure).
   * - R23
     - The y-parameter error is scaled by the net's own wire conductances, so the same shunt scored
       0.17 % and passed.
     - high
     - The gate also compares the terminated net: the driver resistance of each edge that the net
       generator derives from the shipped table, the receiver's pin capacitance at every sink,
       the transfer to every sink and the driving-point admittance, each as ``|macro - full| /
       |full|``. It runs at the net's own five frequencies and at lower ones, two a decade, down to
       0.01 over the terminated time constant, because the shunt hides above the driver's corner
       (1.57 % there). ``macro_yparam_pct`` is the larger of the plain and the terminated figure,
       which is stricter than before.
     - ``tests/bench.test`` (shunt-plain 0.17 %, shunt-terminated 15,620 %, shunt-own-band,
       shunt-gate, shunt-yparam-bench, terminated-gate, terminated-cap-limit and the other
       terminated-* cases).
   * - R24
     - The root finder stopped 8 of 1,365 real nets and about 1 in 100 random trees, naming no
       net. The project's own routed design reproduced it on 14 of 772 nets.
     - high
     - The denominator's roots come from closed forms (degree 1 to 4, the quartic by Ferrari's
       resolvent cubic), the largest first and divided out, each polished by at most 8 Newton
       steps with Aberth's correction. Each root must have a backward error of at most 1e-10, and
       the roots must rebuild the coefficients. Any failure of the root step, and poles that
       coincide, are a step-down reason. A piece that fails at every order is refused with the
       file, line and net.
     - ``tests/pade.test`` (roots-real, roots-complex, roots-ten-percent, roots-six-decades,
       roots-reported-quadratic, roots-degree-five, roots-garbled, roots-zero-lead, backward-*,
       rebuild-*, root-failure-steps-down, reported-net-fits, sweep-random-trees: 1,000 random
       trees, 11,626 pieces, none refused); ``tests/fixtures.test`` (all 772 nets of the three
       flow files modelled).
   * - R25
     - A killed run left empty or cut models, and after a failed net the bench used stale models
       of an earlier run without a word.
     - medium
     - Every model is written under a temporary name and renamed. Its header records its SPEF
       with the SPEF's md5, the md5 of the code that wrote it and the run. A run writes its models
       into a folder of its own and replaces the last run's models and ``run.done`` only when
       every net was modelled (finding R31).
       The bench refuses a model whose SPEF or code changed, whose run is not the last finished
       one, or that has no ``.ends``.
     - ``tests/macromodel.test`` (atomic-no-temporary, atomic-failure-keeps-old, current-passes,
       stale-spef, failed-run-keeps-last, stale-other-run, stale-code, stale-truncated, stale-missing,
       run-duplicate-net); ``tests/moments.test`` (benchmark argument check).
   * - R26
     - A 20,000-node tree with 8 sinks took 8.7 s to fit.
     - medium
     - The tree is factored once and the sweeps run over flat lists. The fit asks only for what it
       uses: the driving port's column to order 2q and every other column to order q.
       ``make bench`` reports both trees.
     - ``make bench`` (runs below); ``tests/moments.test`` (one-pass-committed, one-pass-random,
       for-fit-orders, benchmark-random-net, benchmark-bad-argument-keeps-folder).

Found by trial runs of the measured Liberty
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - On the 7-point geometric grid, signoff's arcs check failed two points between grid points
       (transitions 6.5 % off near the knee where the input ramp starts to set the output edge).
     - high
     - RELIQ simulates the middle of every interval in both axes and writes a middle where
       linear interpolation misses it by more than 0.4 of the arc bound (extended by T8).
     - ``tests/characterize.test`` (refine-inside, refine-past, refine-floor); the arcs check on
       the measured library passed 145 of 145.
   * - T2
     - A step ceiling of a fiftieth of the input ramp held a 17 ps ramp into the largest load to
       0.3 ps steps over an 80 ns window: 23,000 time points, 0.45 s of ngspice a point.
     - medium
     - The ceiling is a fiftieth of the ramp or a hundredth of the output edge that the kit's
       table expects, whichever is longer. No entry moved by more than 0.25 % against the finer
       ceiling.
     - ``tests/characterize.test`` (ceiling-quarter: 641.342 against 641.646 ps at a quarter of
       the ceiling).
   * - T3
     - Under ngspice's trapezoidal default, a fast output edge after a slow input ramp was taken
       in 59 ps steps, and its transition came out 15 % long on grid (mux2i_1 S to Y).
     - high
     - Gear integration with ``trtol=0.15`` and ``chgtol=1e-16`` in the characterization decks.
       Entries moved by up to 3.9 % against the trapezoidal runs.
     - The arcs check on the measured library (145 of 145).
   * - T4
     - Yosys's ``abc -liberty`` default script crashed (ABC status B, in ``&nf``) on a library
       without a buffer, and without the inverter ABC wrote a netlist that dropped the inversions.
     - medium
     - sky130_fd_sc_hd__buf_1 is characterized with the other cells. The mapping test proves the
       mapped netlist equal to the source, which catches the dropped inversions.
     - ``tests/yosys.test`` (map-default-script, map-proof, planted-no-inverter).
   * - T8
     - Halves beside a kept middle went unjudged: ebufn_4's disable fall missed by 2.7 bounds,
       buf_1's fall transition by 1.07.
     - high
     - Written intervals split while their simulated middles miss; finer disable ceiling,
       ``reltol=1e-4``.
     - ``tests/interval.test``; ``tests/characterize.test`` (refine-*).

QA attribution
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R27
     - Truth 300 ps, shipped STA 320 ps and measured STA 240 ps give table +80 and load model
       -60 ps; the larger part said "table", though the load model alone is 20 % off.
     - high
     - Each part is judged against the bound of 5 % or 2 ps on its own: ``agree``, ``table``,
       ``load_model`` or ``both``.
     - ``tests/qa.test`` (verdict-r27 gives ``both``, verdict-table-only, verdict-table-inside,
       verdict-load-both-signs, verdict-floor).
   * - R28
     - A measured arc within 4.8 % of ngspice books its own error as load-model error.
     - high
     - The measured table's error at STA's C_eff (the table against ngspice into that lumped
       capacitance) is subtracted from the load-model part; a point whose subtracted error
       exceeds a fifth of the bound is ``undetermined``; only arcs that passed signoff's arcs
       check on the measured library serve as reference.
     - ``tests/qa.test`` (verdict-r28, verdict-r28-moves, scaled-measured: a measured library
       scaled by 1.05 leaves every point of a lumped net ``undetermined``, none ``load_model``).
   * - T5
     - A side input held by case analysis still sent its last input transition through its arc,
       and OpenSTA's output slew property is the largest over arcs: a 5 ns side slew gave a
       770 ps output slew on every later point, and slew errors of +600 %.
     - high
     - Each point disables the side inputs' arcs with ``set_disable_timing``.
     - The QA run on 2026-12-20 (``doc/qa.rst``); the slew errors of the A1 and S arcs of
       mux2i_1 fell to their table values.
   * - T7
     - OpenSTA merges the slews of every arc into an output, so an input with arcs of both senses
       (S of mux2i_1) gave the slew of the sense that the side state rules out: 445 ps in STA
       against 104 ps in ngspice. A single non_unate unconditional group in the measured library
       also kept a default arc whose sense no conditional arc shared.
     - high
     - The measured library writes one unconditional group per sense, each with the slowest state
       of that sense. QA disables, for each point, the timing edges of the arc's input whose sense
       differs from the point's.
     - The arcs check on the measured library (153 of 153); the QA run (S to Y with A0 high and
       A1 low, fall at a 5 ns input slew: 107 ps in STA against 104 ps in ngspice).
   * - T6
     - A case net named ``lumped`` shared its run folder with the lumped runs of the same arc.
     - medium
     - The full-net run folders carry the prefix ``net-``.
     - ``tests/qa.test`` (scaled-measured uses that net name).

QA findings of the later review
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R29
     - mux2i_1 A0 fall with A1 = 0 and S = 0 on comb: the measured STA slew at Y was 3,328 ps,
       taken from the unconditional and ``A1&!S`` arcs that OpenSTA had disabled by constant,
       where the ``!A1&!S`` arc gives 3,227 ps.
     - high
     - Each point times exactly one arc from its input to the output, the one whose ``when``
       holds in the side state or the unconditional one of the point's sense where none holds.
       Every other edge from that input is disabled, and the STA log names the arc kept.
     - ``tests/qa.test`` (r29-one-arc: STA slew 3.227462 ns, ``report_dcalc`` of the kept arc
       3.227462 ns, hand lookup of the ``!A1&!S`` table at C_eff 3.227463 ns, the other two arcs
       3.328253 ns; one-arc-none-holds, one-arc-two-hold, one-arc-no-arc, one-arc-foreign-pin).
       The QA run at 84237f8 (``doc/qa.rst``) gives that point 3,227 ps in the measured STA.
   * - R30
     - With every transistor receiver replaced by a capacitor of its measured pin capacitance,
       ngspice matched the measured STA to 0.05 % on comb and tree_r1, so the load-model part
       there was the receivers' pin model. The QA guide blamed the crafted C2 net, which is not a
       QA net, and two_pin.
     - high
     - A second truth run with pin-capacitance receivers (the rise or fall value for the sink's
       edge) splits the load model into a net part and a receiver-model part, each judged on its
       own. The QA guide explains the load-model verdicts by these parts.
     - ``tests/qa.test`` (pincap-deck; lumped-parts: both parts within a fifth of the bound on a
       lumped net; planted-receiver-cap: 1 fF planted on the receiver's capacitor moved the
       receiver-model part by 6.602 and 48.958 ps against 6.597 and 48.946 ps from the measured
       table's slope). In the QA run at 84237f8 the net part was past the bound in 16 rows and the
       receiver model in 1,018, and the measured STA matched the pin-capacitance truth to a
       median of 0.03 % on comb and 0.01 % on tree_r1.
   * - R32
     - An untracked case net changed the QA from 594 to 648 points under a run line that named a
       clean commit, the tool's own report made the next run say "with uncommitted changes", and
       the run line had no time and was missing from points.csv and the PNGs.
     - medium
     - One run line in the report, in the first line of points.csv and in the title of each PNG:
       command, date and time, commit, and a digest of the case inputs read. Case inputs that are
       untracked, edited or outside the checkout are named. The run's own outputs are left out of
       the dirty check.
     - ``tests/qa.test`` (run-line-clean, run-line-two-runs, run-line-edited-code,
       run-line-untracked-net, run-line-one-byte, run-line-outside, run-line-no-checkout,
       run-line-missing-input); ``tests/report.test`` (report-write, report-run-line-read,
       report-no-run-line, report-write-renames-csv).
   * - R35
     - The cell table gave inv_1 a delay median of +4.15 % from rises at -31 % and falls at
       +31 %, "point" meant 594 on the console and 3,672 in the report, ``load_ps`` was
       undocumented, and the histograms pooled every cell and edge with an open bin as the
       largest bar.
     - medium
     - Worsts, medians and histograms per output edge everywhere. A point is one simulated case
       and a row one line of points.csv, in the console, the report and the QA guide. The QA
       guide has a table of every column with its unit and sign. The histogram bins reach the
       worst value, and each PNG names the sign convention and the run.
     - ``tests/report.test`` (report-median-per-edge, report-points-and-rows,
       report-histogram-per-edge, report-worst-row-parts, report-bin-edges, report-bin-width,
       report-bin-place, report-bin-outside, report-bin-csv, report-garbled-past); ``doc/qa.rst``.
   * - R40
     - R29's first fix left the unconditional arc on, and OpenSTA's slew at the output still
       came from it (+27.7 % on the shipped sg13g2_a221oi_1, +8.7 % on the measured mux2i_1).
     - high
     - The unconditional arc is disabled whenever an arc whose ``when`` holds is kept.
     - ``tests/qa.test`` (r29-one-arc, whose unconditional arc gives 3.328253 ns and is not kept;
       r40-unconditional-shipped, where the shipped mux2i_1 keeps its only, unconditional, arc;
       r40-a221oi-shipped, where the shipped sg13g2_a221oi_1 A1 fall with A2 = 1 gives Y a slew
       of 0.880061 ns, the driver-waveform slew of the ``(A2 * !B1 * !B2 * !C1)`` arc, whose
       table gives 0.879013 ns by ``report_dcalc`` and 0.879017 ns by hand, while the
       unconditional arc's table gives 1.073548 ns there).
   * - R42
     - The shipped inv_1 A capacitance (1.955 fF rise, 1.832 fF fall) against the measured
       2.084 fF moved a 4-sink fall on comb by about 20 ps, all booked against the driver's
       tables.
     - high
     - A third STA run links the shipped driver with RELIQ's measured receivers, copied under the
       prefix ``reliq_receiver_`` into a receiver library that is read first. The table part
       splits into the driver table and the receiver capacitance.
     - ``tests/qa.test`` (receiver-library, receiver-library-sta, receiver-library-missing;
       receiver-cap-scaled: the shipped receiver capacitance scaled by 1.1 moved only the
       receiver-capacitance part, by 1.811 and 5.963 ps against 1.810 and 5.963 ps by hand, and
       the shipped and mixed delays equal hand lookups within 0.1 %). In the QA run at 84237f8
       the receiver capacitance was past the bound in 535 rows, all of them falls.
   * - R44
     - Reading ASAP7's SIMPLE file, which holds NAND2xp5_ASAP7_75t_SL, prints ten warnings 1212
       ("timing group from output port"), seven from FAx1_ASAP7_75t_SL and three from
       HAxp5_ASAP7_75t_SL, cells that RELIQ does not use. Every STA job refused any warning, so
       every ASAP7 job on the shipped Liberty failed.
     - medium
     - The kit file lists each shipped file's expected warnings by number, count and text
       (``sta_warnings``). A job passes only when its log holds exactly those. Any other warning
       or error, and an expected one seen more or fewer times, fails it. The QA report names the
       expected warnings in its section Expected OpenSTA warnings.
     - ``tests/sta.test`` (log-exact passes the ten, log-one-more fails an 11th, log-one-less,
       log-none, log-unexpected-number fails a different warning, log-unexpected-text,
       log-unexpected-file, log-error, log-no-file, and OpenSTA reading each kit's shipped files);
       ``tests/qa.test`` (sta-log-expected, shipped-notes-asap7); ``tests/report.test``
       (report-expected-warnings); ``reports/qa_asap7.md``.
   * - R45
     - One failed point among 594 left the last good report in place, and the miss was written
       nowhere but the console.
     - low
     - Every output is written under a temporary name and renamed only when every point
       succeeded. A failed run writes what it measured and every failed point with its message
       and log under ``build/qa/KIT/failed/``, prints the first failure, and exits non-zero.
     - ``tests/qa.test`` (failed-point-keeps-report, with an ngspice that garbles one point's
       data); ``tests/report.test`` (report-gnuplot-error keeps the last report).
   * - R50
     - Report and QA guide said a wrong C_Z shifts every Z arc; it cancels from ebufn_4's own
       arcs. An off ebufn_4's load depends on A.
     - low
     - Both say what C_Z moves; the timed-paths row lists that failing path.
     - ``reports/qa_sky130hd.md``; ``doc/liberty.rst``.

Failed runs and first use
-------------------------

These findings of the review of the second and third landings concern a missing simulator, the
README and the withheld corner.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R31
     - With ngspice off PATH, ``make lib`` exited 0, replaced the 136,753-byte measured library
       with a 2,231-byte one that holds no cell, and printed the kit file's medians as if
       measured. ``reliq qa`` overwrote points.csv with a header only.
     - high
     - Every ``bin/reliq`` command checks its kit and the tools it runs before its first step
       (``::reliq::util::require_tools``), and make checks the kit and the tools of its goals. A
       characterization or bench in which any ngspice job or point failed exits non-zero and
       names the first failure with its job's log. Both libraries are written under temporary
       names and renamed only when the whole run succeeded, and ``make macro`` replaces the last
       run's models only when every net was modelled. The kit file's reasons for withheld
       cells hold no figure, and ``reliq lib`` refuses one that does, because the medians stand
       in ``signoff/pending`` with the run that measured them. For QA only the tool check is
       added here.
     - ``tests/commands.test`` (no-ngspice-lib, no-ngspice-bench-yparam,
       no-ngspice-bench-macromodel and no-ngspice-qa on a scratch copy with earlier outputs;
       failed-job-lib, failed-job-yparam and failed-job-macromodel with an ngspice wrapper that
       exits 3 in one job; tools-one-missing, tools-two-missing, tools-path-changed,
       write-files-second-fails); ``tests/characterize.test`` (failed-cell-fails-run,
       withheld-reason-figure, withheld-reason-kit); ``tests/macromodel.test``
       (failed-run-keeps-last).
   * - R36
     - The README named neither PDK_ROOT, FLOW_HOME, the run time of ``make qa`` nor
       ``bin/reliq``. An unknown subcommand was not named, and ``make qa KIT=nokit`` stopped in
       signoff with a Python errno.
     - medium
     - The README lists the prerequisites, the measured run time of ``make qa`` and the
       ``bin/reliq`` commands, and names the run of each figure. ``reliq help`` and
       ``reliq --help`` exit 0 with the list of commands, and an unknown command is named.
       ``reliq check`` refuses an unknown kit, listing the files ``kits/*.tcl``, and an unset
       PDK_ROOT or FLOW_HOME. Every make target that uses the kit runs it first.
     - ``tests/commands.test`` (help-word, help-option, unknown-command, unknown-kit-lib,
       unknown-kit-make, kit-unknown, kit-path, unset-pdk-root, check-tools);
       ``taskset -c 6,7 make qa`` on 2026-12-20 at commit 9b0b020 (10 min 43 s on 2 cores).
   * - R38
     - The row ``reliq:tool:sky130hd_only_corner`` called signoff unable to serve, but signoff's
       own message for a lib with nothing to simulate asks to name no lib and set
       ``models.no_liberty``, which the project does.
     - low
     - The row ``reliq:withheld_corner:sky130hd_ss_n40c_1v28`` gives the corner's kit median
       against the specification's 10 % and the run that measured it. The ``no_liberty`` reason
       and the comments no longer call it a tool fault. ``make test`` fails on a row of a
       withheld cell or corner whose figure names no commit.
     - ``tests/pending.test`` (pending-real-runs, pending-real-corner, ``pending-run-*``);
       ``signoff run signoff/sky130hd.toml`` in ``taskset -c 6,7 make test`` on 2026-12-20 at
       commit e7eb4c5 ended in SIGNOFF PASS with both faults caught.

Strict reading of SPEF
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R33
     - ``*C_UNIT 1 NF`` was read as nanofarads by RELIQ and as farads by OpenSTA, which warned, so
       the two differed by 1e9. ``*C_UNIT 1 F`` was accepted too.
     - medium
     - The reader accepts only the units that OpenSTA 3.1.0 reads without a warning (NS and PS,
       FF and PF, OHM and KOHM, HENRY, MH and UH, in any case, each with a positive factor) and
       refuses every other on its line. A zero factor is refused as well, although OpenSTA takes
       it without a warning.
     - ``tests/spef_units.test`` (accept-* for 29 accepted units, refuse-* for 27 refused ones,
       and sta-tie, which runs ``sta`` on all of them and fails when OpenSTA's behaviour no
       longer matches the reader's list).
   * - R34
     - A SPEF whose driver pin names an instance absent from ``NET.v`` was modelled and timed
       without a word (216 QA rows).
     - medium
     - Where a SPEF is read together with a Verilog netlist, every ``*I`` pin must be a pin of
       an instance's cell that the netlist connects to the same net, the driver must be an output
       in the kit's Liberty files, and every ``*P`` pin must be a port of the module. Otherwise
       the net is refused with the SPEF file, the line, the pin and the Verilog file. The QA
       context and the OpenSTA comparisons of ``tests/nets.test`` and ``tests/fixtures.test``
       run the check.
     - ``tests/netlist_agree.test`` (driver-absent, sink-absent, pin-absent, driver-input,
       pin-other-net, port-absent, cases-agree and the garbled-* cases); ``tests/nets.test``
       (sta-netlist-disagrees); ``tests/fixtures.test`` (sta-wire-sky130hd, sta-wire-sg13g2 and
       sta-wire-asap7 check the three flow netlists).

Review of the second and third landings
---------------------------------------

The review fitted 300 seeded random trees and ran the 30 largest gcd nets of its own in ngspice,
each as a macromodel and as a full net. The runs that cover these rows were made on 2026-12-20 at
commit 9e0ac4f: ``signoff run signoff/sky130hd.toml -v``, ``make bench``, the yparam bench on the
four review trees (``tests/review.test``) and ``tclsh tests/tree_score.tcl 1000``, whose figures
``doc/macromodel.rst`` gives, and ``tclsh tests/all.tcl``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R37
     - Four of 300 random trees (3 to 25 internal nodes, 1 to 4 sinks, 0.5 to 50 Ohm, 0.05 to
       5 fF) missed 5 % in y-parameters at f = 1/tau. Through the yparam bench at commit 66632ce
       they gave 12.47 % (t109), 6.627 % (t277), 6.529 % (t280) and 6.055 % (t196). The pieces
       that missed had passed every stability test, two of them at q = q_max.
     - high
     - A fit is accepted only when it meets 5 % / sqrt(2) against the piece's exact y-parameters
       at the bench's five frequencies. A piece that misses is split at the internal node that
       leaves the smallest largest part, and the parts are fitted again. The four trees are
       fixtures in ``tests/fixtures/review/`` and now give 0.04286 % at most. No committed or
       routed net is split.
     - ``tests/pade.test`` (accept-limit-spec, accept-inside, accept-past, accept-scale,
       accept-worst-orders, accept-garbled-missing, accept-garbled-short, accept-garbled-zero,
       accept-review-refused, accept-without-exact, accept-catches-flip);
       ``tests/macromodel.test`` (split-parts, split-next-to-port, split-garbled,
       split-node-middle, split-node-branch, split-node-tie, elmore-hand, elmore-committed,
       elmore-driver-only, review-split, review-accepted, split-header, split-namespace,
       split-ngspice-ac, split-ymatrix-exact); ``tests/moments.test`` (admittance-branches,
       admittance-review, admittance-resistors, admittance-dc); ``tests/review.test`` (the four
       trees through the yparam bench); ``tests/tree_score.test`` (a score of 100 trees, not a
       gate) and the score of 1,000 trees, which gave 23 trees past 5 % at commit 66632ce and none
       at commit 9e0ac4f.
   * - R39
     - Every one of the review's 30 largest gcd nets ran slower in ngspice as a macromodel than as
       the full net (an ASAP7 net of 76 capacitive nodes: 25.9 s against 3.6 s, with 4,343 matrix
       entries against 366).
     - medium
     - ``::reliq::macromodel::matrix_entries`` counts the nonzeros of the matrix that ngspice
       builds for a netlist, and ``::reliq::macromodel::choice`` takes the macromodel only when it
       has fewer. Both benches print both counts for every net. ``make bench`` times the full net,
       the model and the chosen one on the three largest routed fixture nets of each kit and on
       the 2,000-node net. The steps that will use the choice (QA of a design's nets, the timed
       paths) are not built yet, and ``doc/plan.rst`` gives their rule.
     - ``tests/macromodel.test`` (entries-hand-line, entries-hand-model, entries-ngspice-full,
       entries-ngspice-model, choice-limits, choice-both-orders, choice-text,
       entries-garbled-element, entries-garbled-fields, entries-garbled-sense,
       entries-garbled-frame, entries-continuation); ``tests/bench.test`` (counts-yparam-bench,
       counts-macromodel-bench); ``tests/review.test`` (the counts of the four trees);
       ``tests/moments.test`` (benchmark-miss-limit, benchmark-miss-full, benchmark-no-time,
       benchmark-fixture-nets); ``make bench``, where the chosen netlist was never slower than the
       full net on 10 nets.

Budget of CI for two kits
-------------------------

The row below covers the CI budget of the plan for sky130hd and sg13g2. Its runs are
``taskset -c 3,4,5,6 make test`` on 2026-12-20 at commit cc25a1f, which passed 1,091 tests and
steps, and the whole ``.ci/run`` of a clean clone of commit b51c48c with ``taskset -c 3,4`` on the
same day.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R43
     - The first budget text rebuilt 2 cells per kit in CI and judged "the whole committed
       library" with every Liberty check. On sky130 the measured library fails reference
       (19.35 %), the released one holds no cell, and the proofs and the QA sample, which read
       the measured library, would find only the 2-cell sample. A whole characterization of
       sg13g2 alone took 8,450 points and 1,746 s of ngspice time.
     - high
     - Each kit's whole measured library is committed in ``liberty/`` as ``make lib`` wrote it.
       CI runs ``make lib-sample`` for each kit, which characterizes the cheapest brief cell and
       one receiver (mux2i_1 and inv_1 of sky130hd, buf_8 and inv_1 of sg13g2), compares each
       with the committed cell within signoff's 1 %, and writes a copy of the committed library
       with the sample laid over it as the measured library of the build and that copy less the
       withheld cells as the released one. ``signoff/KIT_measured.toml`` judges the measured
       library with liberty, logic and arcs, and ``signoff/KIT.toml`` judges the released one
       with every check, reference included. sky130hd, whose released library holds no cell,
       keeps ``models.no_liberty``. ``tests/run_ci.tcl`` runs every kit that has a measured
       configuration and prints each step's time and the total.
     - ``tests/sample.test`` (compare-equal, compare-just-past, compare-both-orders,
       compare-other-grid, compare-word, compare-missing-cell, overlay-one-cell,
       overlay-missing, without-cells, without-all); ``tests/liberty_read.test`` (the measured
       and released libraries of both kits); ``tests/yosys.test`` (both kits); the whole
       ``.ci/run`` on 2 cores, 871 s against the 45 minutes of the budget, of which the two
       samples took 302 s. With ASAP7, ebufn_4, fa_1 and the mixed nets, the ``.ci/run`` of a
       clean clone of commit 5e8930f with ``taskset -c 0,1`` took 1,131 s, of which the three
       samples took 337 s.

Findings not yet built
----------------------

The row below is open. Its figures are the review's own counts on the routed fixtures in
``tests/fixtures/``, and the plan's section on the QA of a design's nets gives the rule that
answers it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R41
     - On the routed fixtures, 4 sky130 nets, 3 sg13g2 nets and no ASAP7 net have a
       characterized driver and only characterized sinks (the ASAP7 fixture uses ``_R`` cells,
       and RELIQ characterizes ``_SL`` ones). OpenSTA links every other cell as a black box,
       which has no pin capacitance, so a 10-net CI sample of a design's own nets would be
       empty.
     - high
     - Not built. A net will qualify only when its driver and every receiver are characterized,
       the count will be printed, and CI will fail when fewer than its sample qualify. The test
       design must first be mapped mainly to characterized cells.
     - No test yet. The row ``reliq:qa:design_nets`` of ``signoff/pending`` holds it open, and
       CI prints that list.
