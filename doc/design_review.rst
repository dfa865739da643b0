Design review
=============

HEVEL studies a configurable logic slice built around the neuron CMOS
variable logic circuit (NVL) of the FPD paper, and compares it with two
conventional rival slices (a 2-input LUT and a static function selector)
drawn on the same template. Every verdict comes from ngspice runs on netlists
extracted from our own layouts, at tt (1.20 V, 25 C) and ss (1.08 V, 125 C).

The plan went through one review round before any design work. Three
independent reviews, none of which had a part in the plan, each looked for
one kind of failure (ordinary operation, limits and mode changes, budgets)
and reported at most five faults with a worked failing case. After merging
duplicates these are items R1 to R10 of the design review of the
architecture, and their fixes are written into the HEVEL architecture. Four
further cases, C1 to C4, come from a second review and were found by reading
the plan, not by simulation. They hold against the plan as written and
concern parts that are not built yet. The rule given for each here applies
when that part is built.

Items
-----

Covering runs are checks or testbenches in ``signoff run signoff/hevel.toml``
unless a unit test is named.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 18 18

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - With SW1 and SW2 as plain inputs driven low from t = 0, the operating
       point calibrates both floating gates at the inputs present at t = 0.
       V(FG_P) then lands 0.50 V above its intended value, and XNOR gives
       Y = 1 for A = 1, B = 0. A Verilog model that returns X whenever SW1
       or SW2 is not 0 gives X for every vector when the pins float.
     - high
     - SW1 and SW2 are bias ports left open and driven by a fixture that
       holds both high at t = 0, so the operating point is PHASE1. Y depends
       on A, B and C1 to C3 only. The Verilog model gives X only while SW1 or
       SW2 is exactly 1 (HEVEL architecture, NVL core ports).
     - ``signoff`` logic and arcs on hevel_nvl at tt and ss. A unit test of
       the Verilog model in Icarus Verilog with z on SW1 and SW2 over all 32
       combinations, and with SW1 or SW2 at 1.
     - Built. The fixture in the sign-off configuration and in the
       characteriser's cell table is the same, which a unit test checks.
       ``signoff``'s logic check passes on the extracted hevel_nvl at tt and
       ss, 123 of 123 steps for the Verilog model and for the Liberty
       function. Its arcs check is held by ``tool:`` rows in
       signoff/pending for side states, leakage and energy that it takes
       inside the calibration.
   * - R2
     - When the floating gates exist only as abutment pins inside subcells, a
       planted layout fault leaves them out of reach, because ``signoff``
       resolves only top-cell labels. The FPD testbench's V(FG_M) measure
       finds no vector and voids the run instead of failing it. ngspice drops
       an ``.ic`` on the missing node with only a warning, and the SW1
       removal fault goes unnoticed.
     - high
     - hevel_nvl, the NVL slice and the NVL array label FG_P, FG_M, OUT_P
       and G3 on metal in their top cells. Testbenches probe and set ``.ic``
       on those names only, and fail on ngspice's warning about an initial
       condition on a missing node (HEVEL architecture, Cells).
     - The ``[[fault]]`` entries for the SW1 removal and the C1/C2 swap, each
       failing its named testbench. A testbench with a misspelt ``.ic`` node,
       which must fail.
     - Built. hevel_nvl labels FG_P, FG_M, OUT_P and G3 with texts on
       Metal2 drawing in its top cell, and ``signoff extract`` keeps them as
       net names. The FPD, initial-charge and drift testbenches probe and set
       ``.ic`` on those names only, and fail on ngspice's
       ``IC on non-existent node`` warning (unit tests
       ``test_a_misspelt_initial_condition_fails`` and
       ``test_a_misspelt_floating_gate_fails``). In ``signoff``'s faults
       check on 2026-12-20 the SW1 removal took both initial-charge rows from
       8 of 8 functions to 0 of 8 (entries sw1_removed_zero and
       sw1_removed_vdd), and the C1/C2 swap took fpd_combinations from 32 to
       24 of 32 (c1_c2_swapped_fpd). With the swap planted, hevel_nvl's
       logic check found 30 of 123 steps wrong at tt and ss
       (c1_c2_swapped_logic).
   * - R3
     - CI must end within 60 min on two cores. The kit's DRC script took
       129 s on one small cell. Kit-sized 7 x 7 delay and 4 x 4 constraint
       tables with 10-step searches need about 8,100 ngspice runs per corner
       (about 200 min on two cores), and a sequential fmax bisection for
       three slices at two corners adds about 38 min.
     - high
     - A two-core time budget per stage, measured with ``taskset -c 0,1``
       and kept in the CI time note. Small index grids, one ngspice process
       per arc, side states walked after one calibration, and fmax as a
       parallel set of fixed periods. What does not fit becomes a pending
       row rather than a time-out (HEVEL architecture, CI time).
     - The CI time note from a two-core run of .ci/run. A test that fails
       when the characteriser's planned run count exceeds its budget.
     - Partly built. The CI time note holds the profile of a clean
       two-core run of .ci/run on commit 9c176ca (36 min 22 s, and
       40 min 28 s for the same code in a second run), in which every stage
       kept within its budget. The characteriser counts its
       transient runs before it simulates and stops past 120 a cell and
       corner, and the unit tests ``test_planned_runs_at_the_budget_pass``
       and ``test_planned_runs_one_past_the_budget_fail`` hold it there.
       The two-core run of commit a28d708, after the unit sweep's variants
       left CI, took 41 min 56 s, and a run of the same code at commit
       be2af33 took 54 min 28 s on the same machine. The note's budget for
       the parts still to come, one line a part from a measured run of its
       kind, brings the total to about 128 minutes on two cores, and
       signoff/pending holds that as the row ci_time:budget_to_come.
   * - R4
     - With a transmission-gate SW1 at ss and 125 C, 24.6 pA flows into FG_M
       when it sits 50 mV below the trip point and OUT is near V_DD, which
       pushes it towards the threshold. The earlier figure of 86 mV/ms was
       taken in the other direction. On about 91 fF the drift is about
       270 mV/ms, and the margin is gone after about 0.09 ms instead of
       0.3 ms.
     - medium
     - SW1 is an NMOS switch sized by the retention testbench, which measures
       both drift directions for all 32 combinations. PHASE1 lasts at least
       7 SW1 time constants at ss (HEVEL architecture, Calibration).
     - ``benches/retention`` at tt and ss. ``benches/calsw.sp`` for the time
       constant and charge injection.
     - Partly built. SW1 is an NMOS (W = 0.30 um, L = 0.13 um).
       ``benches/calsw.sp`` runs on the extracted netlist at tt and ss and
       prints the on-resistance of SW1, its time constant on 90 fF (from the
       transient, and R_on x 90 fF as a second figure) and the charge
       injected when SW1 falls. In the CI run of 2026-12-19 it gave
       122 kOhm, 11.4 ns (R_on x 90 fF: 11.0 ns) and -1.8 mV at ss, and
       45 kOhm, 4.1 ns and -2.1 mV at tt. The retention testbench
       (``python -m hevel.retention``, row retention_time) holds all 32
       combinations after one calibration and takes the largest drift rate
       in each direction against the least margin on the side it approaches,
       for FG_P and FG_M. Its unit tests in tests/test_retention.py hold the
       rates to a hand calculation on a stand-in with known leakage
       resistors, in both directions. A stacked SW1 of two 0.45 um NMOS
       halves the hot leakage but comes to 14.1 ns at ss (note "NVL design
       study", section A switch that leaks less), so SW1 stays one NMOS.
   * - R5
     - During PHASE1 Y sits near the main inverter's trip point for at least
       45 ns at ss. At 500 MHz the output register captures about 22
       undefined values per refresh, in every NVL slice of the column at
       once, and a refresh is due every 0.1 to 0.3 ms.
     - medium
     - The column's user clock is stopped low from SW1 rising until the
       stated settle time after SW2 falls. The study reports the refresh duty
       cycle (HEVEL architecture, Stated margin and refresh).
     - ``benches/fmax``, with one refresh in mid-pattern while the clock is
       stopped. Every capture must be right.
     - Not built yet. Held by a row in signoff/pending.
   * - R6
     - If every period in the fmax bracket fails, each bisection step raises
       the lower bound and the testbench prints about 1/T_hi as fmax. If the
       short end already passes, it prints T_lo. Setup and hold searches go
       wrong in the same way.
     - medium
     - Every search simulates both ends of its bracket first and fails
       unless one end passes and the other fails (HEVEL architecture, Views
       and flow).
     - Unit tests of the search with both ends failing and with both ends
       passing, each of which must fail.
     - Built for the characteriser's setup, hold and pulse-width searches.
       The unit tests ``test_threshold_just_past_the_passing_end_fails_both_ends``,
       ``test_threshold_just_past_the_failing_end_passes_both_ends`` and
       ``test_bracket_the_wrong_way_round_fails`` must each end in an error.
       The fmax testbench is not built yet and is held by a row in
       signoff/pending.
   * - R7
     - The copied platform's tap script only cuts rows, and filler runs to
       the core edge. Our cells fail Act.b and Act.d at every open row end,
       which is about 38 errors in a core of about 19 rows, and the routed
       check fails.
     - medium
     - The platform copy places hevel_tap as the endcap at both ends of
       every row (HEVEL architecture, Routed block).
     - ``signoff`` routed (DRC and LVS of the block's GDS).
     - Built. flow/platform/tapcell.tcl places hevel_tap at both ends of
       all ten rows of the routed block (20 endcaps), and ``signoff``
       routed passes DRC and LVS of its GDS (CI run of 2026-12-19).
   * - R8
     - MIM.c requires 0.60 um of Metal5 around the MIM. An upright
       1.5 x 4.4 um unit then needs a 5.6 um Metal5 plate in a 5.31 um row.
     - medium
     - The 10 fF unit is 1.65 x 3.87 um of MIM in a 2.85 x 5.07 um Metal5
       plate. The plan lists MIM.a to MIM.h and TM1.a/TM1.b (HEVEL
       architecture, Capacitors and devices).
     - ``signoff`` drc on hevel_preinv and hevel_maininv.
     - Built. ``signoff`` drc passes on hevel_preinv and hevel_maininv,
       each with its own Metal5 plates 0.12 um inside the row edges
       (CI run of 2026-12-19).
   * - R9
     - At 20 fF the two MIM arrays need about 58 um of width, against 36 um
       at 10 fF. With the column pitch frozen once the NVL slice is drawn
       and the sweep run afterwards, a larger unit would no longer fit.
     - medium
     - The sweep runs on hevel_nvl alone, extracted, before any slice is
       drawn. The column pitch is fixed after the unit (HEVEL architecture,
       Capacitors and devices).
     - ``benches/unit_sweep`` results in the study before any slice is
       drawn.
     - Built. The unit sweep (``python -m hevel.unitsweep``) ran on all
       twelve extracted variants of 5, 10 and 20 fF and four inverter sizes
       before any slice exists, and CI runs the three units at the chosen
       size (rows unit_sweep_*). The library took 5 fF and the l13n60
       inverter, and hevel_nvl is 55.20 um wide, so the column pitch is
       fixed from that width (note "NVL design study").
   * - R10
     - Eighteen of the 32 combinations sit at the smallest ideal distance,
       nine on each side of the threshold. A one-sided shift, such as a trip
       point away from V_DD/2, moves nine of them together. Any shift that
       uses up the headroom gives 23 of 32, not 30.
     - low
     - The margin budget is written per level and must close for all
       eighteen. The two-miss allowance covers single outliers only (HEVEL
       architecture, Stated margin and refresh).
     - The FPD bench (hevel.nvlbench), which prints the smallest FG_M
       margin at each ideal level at tt and ss (rows fpd_margin_below1 to
       fpd_margin_above5).
     - Built. On the extracted core all 32 combinations pass at tt and ss.
       The nine combinations VDD/14 above threshold keep 67.8 mV at tt and
       58.2 mV at ss, and the nine below keep 68.3 mV and 67.7 mV.
   * - C1
     - NVL speed is measured just after calibration but must hold until the
       next refresh. The floating-gate margin is the only overdrive of the
       neuron inverters, and it drifts from about 62 mV at ss down to the
       30 mV limit over one refresh interval. Stage delay roughly doubles
       late in the interval, while fmax and Liberty see only fresh charge.
     - high
     - Liberty of hevel_nvl keeps fresh-charge delays, because ``signoff``'s
       arcs check re-simulates it just after calibration. The slowdown late in
       a refresh interval is a stated derate instead: the slowest A-to-Y or
       B-to-Y delay with the floating gates shifted after SW1 falls until the
       worst combination keeps 30 mV, the slowest of the four sign pairs of the
       two gates' shifts, over the fresh delay, on the extracted core at tt and
       ss. Every timing run of a block that holds hevel_nvl applies it. The NVL
       fmax testbench shifts both floating gates in the slowest pair.
     - The drift bench (hevel.nvlbench, rows nvl_delay_fresh and
       nvl_drift_derate) and ``benches/fmax``. The stage delay against
       overdrive is printed by ``benches/overdrive.sp`` (rows
       neuron_delay_fresh and neuron_delay_at_margin).
     - The drift bench is built, and the routed block's timing applies its
       derate at tt to hevel_nvl's cell delays (flow/nvl_derate.tcl, which
       ``make signoff`` holds within 1% of the run's figure). ``benches/fmax``
       is listed in signoff/pending. On the library's present core, 10 fF with
       the l13n120 inverter, the slowest delay goes from 1076 ps to 1384 ps at
       tt (derate 1.286) and from 1872 ps to 2395 ps at ss (derate 1.280), in
       both with FG_P up and FG_M down (``signoff run signoff/hevel.toml`` at
       commit 927f9cf). In the same run the pre-inverter's neuron inverter
       alone took 323 ps at 62 mV of overdrive and 566 ps at 30 mV at ss (184
       ps and 318 ps at tt), 1.75 times longer at the margin. The whole core
       slows less because its input drivers, buffers and the pre-inverter do
       not lose their overdrive.
   * - C2
     - With A and B driven from ideal sources at the CLK edge, the fmax
       testbench credits the clock buffer's delay to the data path and leaves
       out clock-to-Q. With an 80 ps buffer, 60 ps setup and 150 ps
       clock-to-Q, a 150 ps LUT path counts as 130 ps instead of 360 ps and
       a 1200 ps NVL path as 1180 ps instead of 1410 ps. The ratio then reads
       9.1 instead of 3.9.
     - high
     - A and B are launched from registers of the slice's own kind, behind
       the same clock buffer and on the same CLK. The kit reference is run
       the same way.
     - ``benches/fmax``, for every slice and the kit reference.
     - Not built yet. Listed in signoff/pending.
   * - C3
     - Retention is checked only at tt at 25 C and at ss at 125 C. The NMOS
       of SW1 leaks most when its threshold is low and the die is hot. A
       typical or fast die at 125 C is therefore the worst case, and no run
       covers it.
     - medium
     - Retention also runs at tt and ff process at 125 C and the highest
       supply. The refresh interval and duty cycle are taken from the
       shortest retention time of all runs.
     - ``benches/retention``. SW1's leakage is printed now by
       ``benches/calsw.sp`` (rows sw1_leakage and sw1_leakage_hot).
     - Built for tt and ss. On the ff process at 125 C and 1.32 V the
       present core loses functions within the 9.04 us interval, and that
       corner waits in signoff/pending. The case holds and is worse than
       estimated. In the CI run of 2026-12-19 the extracted SW1 leaked
       269 pA at tt, 125 C and 1.32 V against 23.5 pA at ss, 125 C and
       1.08 V. The retention testbench runs at tt, ss and, through the row
       retention_time_hot, at 125 C and 1.32 V on both processes. The
       library's hevel_nvl held 150 us at tt, 36.9 us at ss, 4.65 us at tt,
       125 C and 1.32 V, and 50.6 us at ss, 125 C and 1.32 V
       (``signoff sim`` at commit 3b00a2c), so the hot typical die sets the
       refresh interval (note "NVL design study").
   * - C4
     - The fmax pattern covers input states, not transitions. Counting 00,
       01, 10, 11 never makes Y rise through both neuron inverters, as XOR
       does going from 11 to 10.
     - medium
     - For every function all 12 ordered transitions between the four input
       combinations are timed, including A and B changing together, and the
       capture is checked after each one.
     - ``benches/fmax``.
     - Not built yet. Listed in signoff/pending.

Routed block
------------

The routed block went through a review of its own before it was closed. A
reviewer with no part in it ran the flow in a clone on two cores, planted
the cases below and ran ``signoff run --only routed`` on the results as a
user would. Items B1 to B5 are its findings, most severe first.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 18 18

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - B1
     - The kit's antenna deck (``run_drc.py --antenna_only``) failed the
       first routed GDS at the SW1 gate of u_pre_sw: Ant.b on Metal3, a
       cumulative ratio of 212 against 200. The net sw1 ran 31 um from its
       port to 0.078 um2 of gate with no driver. The flow reported no
       violation because our LEF views carry no antenna areas, and
       ``signoff`` routed does not check antennas.
     - high
     - Every port of the block is buffered by hevel_rbuf_1 at its pin, so
       the long wires end on a driver's diffusion. ``make block`` runs the
       kit's antenna deck on the final GDS and fails on any marker.
     - ``python -m hevel.block check`` in ``make block`` (CI). Unit tests
       ``test_one_antenna_marker_is_found`` and
       ``test_bad_antenna_report_fails``.
     - Built. The CI run of 2026-12-19 found no marker. The LEF views still
       carry no ANTENNAGATEAREA or ANTENNADIFFAREA, and the library has no
       antenna diode, so the flow itself can neither see nor repair an
       antenna fault. The deck on the final GDS is the only check.
   * - B2
     - With ``REMOVE_ABC_BUFFERS = 1`` the floorplan step removed
       hevel_rbuf_1 instances that our netlist asks for (a buffer between
       two registers, a buffer on the clock), and the routed check still
       passed, because it compares the GDS with the flow's own netlist.
     - medium
     - ``REMOVE_ABC_BUFFERS = 0``. After the flow, every instance of
       flow/hevel_block.v must be in the final netlist with the same cell.
     - ``python -m hevel.block check`` in ``make block``. Unit tests
       ``test_lost_or_changed_instance_fails`` and
       ``test_kept_instances_pass_with_the_flow_buffers``.
     - Built. The check compares instance names and cells, not their nets.
   * - B3
     - With hevel_calsw's FG pin moved 0.3 um off its left edge, the flow
       finished clean and both floating gates were open. Only ``signoff``
       routed found it (LVS and M2.d). A net that joined only the pair was
       marked special even where one of its pins was not an abutment pin.
     - low
     - A net is marked special only where the inverter's pin lies on its
       right edge and meets the switch's pin. Pins on the edge that do not
       meet stop the flow with the pair and net named.
     - Unit tests ``test_pair_whose_pins_miss_stops_the_flow`` and
       ``test_pair_abuts_and_its_floating_gate_is_left_to_the_abutment``
       (R0 and MX rows), both running flow/pairs.tcl in OpenROAD.
     - Built.
   * - B4
     - The clock had one sink, so clock tree synthesis skipped it, five
       ports had no delay, and hevel_rbuf_1 as the flow's only buffer was
       never used.
     - low
     - A second hevel_cfg3 holds the next configuration on the same clock,
       and every port has a delay. The ports are buffered (B1).
     - ``make block`` (CI).
     - Built. Clock tree synthesis builds a tree of three hevel_rbuf_1,
       and the flow adds eight input and one output buffer. One endpoint,
       the port y behind the weighted inverters, stays unconstrained
       because those cells have no timing arcs. ``make block`` does not
       fail on the flow's warnings.
   * - B5
     - A LEF endcap class always has a subtype, so a tap with
       ``CLASS ENDCAP PRE`` stopped the abstract Liberty. GDS_FILES took
       every hevel_*.gds left in build/gds, and ``make -j`` could start the
       sign-off run before the block was rebuilt.
     - low
     - The class is matched on its first word. GDS_FILES comes from the
       Makefile's cell list. The Makefile runs its steps in order
       (``.NOTPARALLEL``).
     - Unit test ``test_endcap_class_needs_no_liberty``.
     - Built.

The reviewer also found that the pre-inverter's switch selects G5 from the
port ``high``, because the library has no tie cell. The block computes the
NVL functions only while that port is held high.

CI time and the kit comparison
------------------------------

After the NVL core landed, one reviewer with no part in the change read the
plan's sections on the NVL core ports, CI time and the cells against the
kit, and ran the extracted hevel_nvl and two of ``signoff``'s own arcs decks
at tt and ss. K3, on the configuration flip-flops, is taken up with that
family.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 18 18

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - K1
     - A shorter calibration window does not bring the CI time down. With
       the window cut from 110 ns to 15 ns, an arcs deck of hevel_nvl went
       from 3507 to 3352 Newton iterations (4.4 %), and a deck of three
       transients from 12.85 s to 12.71 s. Of the logic run's 22,561 time
       points, about 5 % lie where a shorter window would remove them,
       because ngspice takes few steps while nothing moves.
     - high
     - The plan no longer counts on the window. The CPU time is profiled per
       stage and check, and the cuts come from fewer transients and from
       rebuilds that the project controls. The DC operating point with SW1
       and SW2 high is PHASE1 already settled (within 0.1 uV at ss for
       three input patterns).
     - The profile of a clean two-core run of .ci/run in the CI time note.
     - Built. A clean two-core run of .ci/run on commit 9c176ca took
       36 min 22 s and 4214 CPU seconds, 91 % of the sign-off run's CPU
       time in ngspice, with hevel_nvl's 624 arcs transients the largest
       item (1246 CPU seconds). The window stays at 110 ns. The cuts were
       faults that simulate only the cell they must fail (707 to 388 CPU
       seconds), the characterisation running beside the unit tests and
       the routed block, and a shorter settle in one unit test's
       stand-in. A second run of the same code took 40 min 28 s, so whole
       runs on this machine spread by about 12 %.
   * - K2
     - ``signoff`` starts its single-edge arcs runs at a fixed 2.2 ns plus
       half the ramp, whatever the fixture says. A fixture that released
       SW1 at 1 ns and SW2 at 2 ns would have the tool time Y through the
       release, with FG_M still 37 mV from its final value 0.9 ns after SW1
       falls at ss.
     - medium
     - The fixture keeps its long window (SW1 falls at 100 ns, SW2 at
       101 ns). The ``tool:`` rows for the arcs items of hevel_nvl stay,
       with the facts read in the decks.
     - The arcs items of hevel_nvl under the ``tool:`` rows in
       signoff/pending, read again at each review.
     - Holds. In the run of commit 9c176ca the ten arcs decks that survey
       hevel_nvl's side states (five at each corner) put the input edge at
       2.2 to 3.6 ns, while the fixture holds SW2 high until 101 ns. The
       15 arcs items of hevel_nvl that fail all stand under the four
       ``tool:`` rows, and the run ended OPEN.

Slices, headline and CI budget
------------------------------

After the NVL design study landed, one reviewer with no part in the change
read the requirements and the whole plan, in which the sections on NVL core
speed, slices and arrays, studies, CI time and corners were new or
rewritten. The cases below were worked through those sections by reading,
not by simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 27 7 25 18 18

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - L1
     - The rule that chose the NVL core could not fail. The refresh interval
       is the time the worst combination takes to drift down to 30 mV, so
       any core that starts above 30 mV keeps 30 mV until the next refresh.
       A core left with 31 mV at ss would lose its spare millivolt in a few
       microseconds and refresh that often, with a window of at least
       107 ns. The clock would then be stopped for several percent of the
       time, and no testbench would fail.
     - high
     - The library keeps the fastest core with 30 mV left at ss whose
       refresh duty cycle is at most 5 % on a typical die at 125 C and
       1.32 V, where SW1 leaks the most. The limit is the locked row
       refresh_duty_cycle_hot. The headline also prints the NVL slice's
       rate with the duty cycle taken off, which is fmax times one less the
       duty cycle (HEVEL architecture, NVL core speed and Studies).
     - The row refresh_duty_cycle_hot in ``signoff run``, judged on the
       retention testbench's duty cycle at 125 C and 1.32 V. The rate
       without the duty cycle in ``benches/fmax``.
     - Partly built. signoff/hevel.limits.toml holds refresh_duty_cycle_hot (at
       most 5 % at 125 C and 1.32 V), and the retention testbench prints the
       duty cycle at that point. The NVL core speed work chose the library's
       core by this rule over all four sign pairs, and it added that the core
       must meet every row its stages are judged by, which ruled out the 5 fF
       l13n120 core and the 10 fF l13n240 core (note "NVL design study",
       sections Core speed and Choice). For the chosen core at 10 fF with the
       l13n120 inverter the row is met with 1.18 % on a typical die at 125 C
       and 1.32 V, and 0.11 % on the ss process at that point (``signoff run
       signoff/hevel.toml`` at commit 927f9cf). The rate with the duty cycle
       taken off comes with the headline bench work.
   * - L2
     - The fmax pattern holds one refresh and eight configuration loads in
       96 captures. A refresh keeps both neuron inverters at their trip
       points for about 107 ns, about a third of the pattern's time at ss,
       while in a fabric it recurs only about once in a thousand cycles.
       An energy a cycle taken over the whole pattern would weigh the
       refresh hundreds of times too heavily.
     - high
     - The energy a cycle is taken over the capture cycles only, at one
       period common to all four slices (the slowest slice's), with
       hevel_nvl's static power inside it. The energy of a refresh times
       the refresh duty cycle and the energy of a configuration load are
       printed on separate lines (HEVEL architecture, Studies).
     - The energy lines of ``benches/fmax`` and a check of them against a
       hand sum.
     - Not built yet. The headline bench work builds the energy lines and
       their check. The fmax bench is listed in signoff/pending.
   * - L3
     - Leakage pulls each floating gate towards its threshold from the side
       it sits on. In NOR with A and B falling, FG_P ends below its
       threshold and FG_M above it, so the slowest drift for that change
       moves the two gates in opposite directions. Neither the drift
       testbench (both gates up, then both down) nor the planned drifted
       fmax run tries that pair, and the drift derate of 1.09 at tt may be
       too low. The case was found by reading the drift testbench, not by
       a run.
     - medium
     - The drift testbench shifts the two gates in all four sign pairs and
       reports the slowest. The drifted fmax run shifts the gates in that
       pair after their release, by the drift allowed until the next
       refresh, and holds no refresh, because a refresh would undo the
       shift (HEVEL architecture, NVL core speed and Studies).
     - The drift testbench (hevel.nvlbench) over the four sign pairs, and
       the row fmax_nvl_drifted of ``benches/fmax``.
     - Built for the drift testbench. It takes all four sign pairs and reports
       the slowest (``signoff sim signoff/hevel.toml drift`` at commit
       cfa6b63). On the former 5 fF core FG_P up with FG_M down was the slowest
       pair at tt and ss, with NOR and A and B falling as its slowest step, and
       the derate rose from 1.090 to 1.327 at tt and from 1.086 to 1.315 at ss.
       On the library's present core at 10 fF with the l13n120 inverter the
       same pair is the slowest, with derates of 1.286 at tt and 1.280 at ss
       (``signoff run signoff/hevel.toml`` at commit 927f9cf), and
       flow/nvl_derate.tcl holds them. The drifted fmax run is not built yet,
       and the headline bench work builds it with the slowest pair.
   * - L4
     - Device evaluation is about 90 % of every run, and an array holds four
       slices. A logic check of four NVL slices at 110 ns a vector
       therefore costs at least four times the slice's, about 43 CPU
       minutes for the three arrays against a budget line of 12. That
       takes the two-core total past 100 minutes.
     - medium
     - An array's logic check walks a vector list of our own (the
       ``vectors`` key). The calibration is held once in unjudged vectors,
       then every slice is loaded with a different function and every
       change of A and B is run on all four at once, with the functions
       rotated until each slice has held each one. ``signoff`` still
       judges every capture against the array's Verilog model. The bar is
       the two-core total, not each budget line (HEVEL architecture,
       Slices and arrays and CI time).
     - The arrays' logic items in ``signoff run`` and their measured cost in
       doc/ci_time.md.
     - Not built yet. The arrays work builds the arrays' vector lists.
       A list of this kind was tried on hevel_nvl, whose calibration it
       held once, and ``signoff``'s logic check took it (note "NVL core
       benches", section Logic check). On a cell with Liberty the same list
       also drives the arcs check, which then cost about eight times as
       much, so hevel_nvl keeps its 110 ns step. A slice or an array is a
       block without Liberty, so its list drives the logic check alone.
   * - L5
     - The block's supply grid is Metal1 followpins and a ring with no
       straps. Rows are cut around a macro, the router does not route
       supply nets, and the platform's default macro halo keeps the rows
       40 um away. An array placed as a macro would then have VDD and VSS
       as separate nets, and the routed check's LVS would fail.
     - medium
     - The NVL array is placed on the row grid with no halo, with its rails
       on the rows' rails and end taps abutting it, because the supply
       reaches the array only through those rails (HEVEL architecture,
       Slices and arrays).
     - ``signoff`` routed with the NVL array in the block.
     - Not built yet. The arrays work places the array on the row grid in
       the routed block.

Closing an item
---------------

An item moves from "not built yet" to "built" when its covering testbench or
check passes in ``signoff run signoff/hevel.toml`` at every corner the row
names. The matching row in signoff/pending is then removed, and the status
here is changed to name that run. A partly built item keeps its pending row
until the last of its covering runs passes. No release is cut while
signoff/pending holds a row.
