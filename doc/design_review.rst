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
       in the fitter and the unit fault reads a PF net as fF. A sink that never crosses gives the
       lower bound of its error.
     - The sign-off run caught y12_residue_sign at 87.66 % and spef_cap_unit at 98.66 % (limit
       5 %). ``tests/bench.test`` (never-bound, never-full).
   * - R4
     - sky130_fd_sc_hd__ebufn_4: OpenSTA adds C_Z to every Z arc's load.
     - high
     - Not built yet.
     - ``reliq:cell:sky130_fd_sc_hd_ebufn_4``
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
     - Not built yet.
     - ``reliq:disable_arcs:sky130_fd_sc_hd_ebufn_4``
   * - R7
     - A missed kit median would take the only corner out of the library and stop the proofs.
     - high
     - Not built yet (measured and released libraries are kept apart when the Liberty is built).
     - ``reliq:measured_liberty:sky130hd``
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
       condition-inside, condition-past). The ASAP7 tree of the finding waits for
       ``reliq:asap7:nets``.
   * - R10
     - Fixed 30 ns windows made a point cost 0.36 s to 0.51 s.
     - medium
     - Each point has its own end time from the ramp and an RC estimate, with ngspice's step control
       under a ceiling of a fiftieth of the ramp. Each bench run prints its cost per point, and
       ``make test`` prints it with the total time.
     - ``make test`` printed 0.44 s of ngspice time per point for the macromodel bench (72 points),
       and 0.39 s in a run of ``.ci/run`` on a clean clone. The characterization budget waits for
       ``reliq:measured_liberty:sky130hd``, and the CharLib point for ``reliq:charlib:peer``.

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
     - held, not built yet
     - The QA attribution rule in ``doc/plan.rst`` (table error from the shipped against the
       measured Liberty in OpenSTA, load-model error from the measured Liberty against ngspice).
     - ``reliq:qa:attribution``
   * - C3
     - The locked limits files hold only the four macromodel rows, so no row would read a path
       figure.
     - held, not built yet
     - Each kit's configuration gets a ``path_delay_pct`` row (max 10) with the path bench, as
       ``doc/plan.rst`` says.
     - ``reliq:paths:path_delay_pct``
