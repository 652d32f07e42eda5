Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and got only the specification and the plan. Their findings R1 to R11 are kept here with the test or run that covers each. R12 to R17 come from a second round, after the first driver library, by a reviewer who read the plan with the specification and the method and nets documents. R18 to R22 come from a third round, after the data-set release, by a reviewer who read the specification and the whole plan for the CCS tables, the tail-resistance driver model and the corners, and ran nothing. R23 to R27 come from a fourth round on the next release (RLC lines, coupled groups, ASAP7) and CI on two cores, by a reviewer who worked cases by hand and with exact linear solves and ran no simulator; a row whose part is not built yet says so. S1 and S2 come from a second reading of the plan, B1 to B5 were found by the library builds and their checks, B6 by a trial of ASAP7 in ngspice, B7 and B8 by the ASAP7 builds, B9 and B10 by the stage model on the RLC lines, and B11 to B13 by the crosstalk models and their tuning. A finding whose part is not built yet says so, and its part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - finding
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - R1
     - Step 2 fed the table ramp straight into the net without Rd, so the far capacitance no longer charged through the driver. buf_8 rise into 500 um met1 (446 ohm, 42 fF, 7 fF sink) at 100 ps: driver slew -8%, sink slew -9%; 1 mm met1: driver slew -36%.
     - high
     - The fitted saturated ramp drives Rd plus the net, Rd enters G for the node moments, and a two-pole model is fitted at every node including the driver output.
     - The stage check on held-out nets, where at the first corner every arc and edge meets the bound except sky130_fd_sc_hd__buf_8 A output fall, which is listed (see :doc:`results`). ``tests/test_ceff.py`` holds the second step on a lumped capacitor to the closed form within 0.1%, and ``tests/test_stage_ngspice.py`` holds it to ngspice on a two-node linear circuit within 0.5%; the stage check compares it with ngspice on a far-end tuning net per kit.
   * - R2
     - Delay and slew give two conditions for three Thevenin unknowns. 1 mm met1 with the table matched exactly: Rd 600 ohm gives driver slew -23%, 1113 ohm +1.5%, 1600 ohm no solution.
     - high
     - Rd from the load slope of the slew table at the current input slew, divided by ln 4.
     - ``tests/test_ceff.py`` works Rd, t0 and dt at one table point by hand and holds the fit to it within 0.5%.
   * - R3
     - The pi model naming was reversed against the lecture and OpenSTA. Unit ladder y1 = 4, y2 = -30, y3 = 246 gives far 150/41, near 14/41, R 1681/750.
     - medium
     - C1 is the far capacitance behind R, C2 the near one.
     - ``tests/test_moments.py`` holds the exact values C1 = 150/41, C2 = 14/41 and R = 1681/750 and the float path within 1e-12. The ``pi_swap`` fault is caught by the stage check on sky130_tuning_ladder_far_1002 and sg13g2_tuning_tree_far_1003.
   * - R4
     - Multiplying Rd by 1000 makes the Thevenin fit impossible, so the step stops with an error, which is no catch. buf_8 at 43.5 fF: Rd 1.07 Mohm gives a least slew of 64 ns against 0.11 ns.
     - high
     - The planted fault divides Rd by 1000.
     - The ``rd_divided`` fault on sky130_tuning_tree_far_1003 (sky130_fd_sc_hd__clkinv_4, slew -13.76% at a sink) and sg13g2_tuning_tree_far_1003 (sg13g2_buf_4, slew -20.25% at a sink), caught by signoff's faults check; see :doc:`results`.
   * - R5
     - The library's own 5% can use up the whole stage bound, and signoff checks one between-grid point per table. A 3% table error plus 2.3% method error gives 5.3% on 1 mm met1.
     - high
     - The bound is shared out (table 1.5%, method 2.5%, time step 0.5%, receiver 0.5%), and the characteriser adds index points until every cell centre is within 1.5% or 0.6 ps.
     - Built for every table and side state. The 1.5% or 0.6 ps budget holds over the range of input slew and load that stage pairs reach, and 2.5% or 1 ps elsewhere. Every build prints the worst centre per driver and writes it per table, state and range; the figures of the recorded run are in :doc:`results`.
   * - R6
     - The far-end net range went beyond what a pi model and one Rd can describe. 2 mm li1 is 150 kohm, up to 300 times Rd, and Ceff stays at C1 = 31 fF against an effective 5.8 fF (+24% delay).
     - high
     - Gated families keep wire R over Rd below a limit, and a family beyond it keeps its ngspice values with flagged model values, each listed with its error. S1 bounds that limit from below.
     - The nets are built with a beyond family (sky130 li1 lines of 23 to 75 kohm, ratios of 29 to 175 to Rd) kept apart from the gated ladders and trees; see :doc:`nets`. The stage check runs the model on them, and every beyond net stands in ``signoff/pending`` with its measured errors (up to 90% in delay on sky130).
   * - R7
     - The deck-hash cache collided under the alterparam loop and missed changed model files. Rise and fall at two input slews of one pair shared one deck text and one key.
     - high
     - The key covers the deck with the run's parameter values substituted, the run's control lines, every included file's bytes, ``.spiceinit`` and the files it loads, PDK, PDK_ROOT and the ngspice version.
     - ``tests/test_spice.py``: two runs that differ in one parameter get two keys, a changed include misses, a garbled entry is refused.
   * - R8
     - The sign-flip fault was guarded only on the exact sympy path. A flip in the float recursion leaves 1, -10, 85, -707 intact and negates odd moments on real nets.
     - medium
     - One recursion routine for both number types, and the float path also run on the unit ladder within 1e-12.
     - ``tests/test_moments.py`` runs the unit ladder on both paths. The ``moment_sign_flip`` fault patches the shared routine, and signoff's faults check shows it caught by that test in both configurations.
   * - R9
     - Yosys cannot map onto the sg13g2 library without an inverter, and the library held mux2_1, nor2_1 and buf_4.
     - high
     - sg13g2_inv_1 is characterised and written too.
     - sg13g2_inv_1 is in the sg13g2 library with sg13g2_buf_4. The mapping check ``python -m kozeff map`` runs in CI on every written library, and ``tests/test_mapping.py`` shows that a library without its inverter fails it.
   * - R10
     - A hand check of the moment metrics on a lumped RC cannot tell m2 from m1 squared. A wrong S2M is 28% off at the unit ladder's far node and exact on the lumped RC.
     - low
     - A second hand-calculated point at the unit ladder's far node (Elmore 10, D2M 7.518, S2M 18.38).
     - ``tests/test_metrics.py`` holds every metric at a lumped RC and at the unit ladder's far node, where a wrong S2M of ln 9 sqrt(2 m1^2 - m2) would give 23.56 instead of 18.38.
   * - R11
     - A fault's named net must pass on a clean copy, or signoff refuses the fault entry.
     - medium
     - Fault nets are chosen on the tuning set, where the clean model passes and the patched one fails.
     - Every stage fault names one tuning row where the clean model is within the bound and the patched one is not, chosen on the tuning reference; signoff's faults check runs each command on a clean copy before the patched one. The rows and the errors they reach are in :doc:`results`.
   * - R12
     - Only the side states that were slowest at a grid cell's corners were simulated at its centre, so a state's own table was never checked there. sky130_fd_sc_hd__a21oi_2 B1 with A1 = A2 = 0 has four pull-up devices on and is about 25% faster than the other two states, and none of its centres was simulated.
     - high
     - Every state of every arc has its own tables, and every one of them is simulated and checked at every grid-cell centre.
     - The centre report ``build/lib/KIT/CORNER/centres.csv`` of every build, one row per table, state and range, and its summary in :doc:`results`. ``tests/test_characterise.py`` checks that each state keeps its own table.
   * - R13
     - The CI budget was over 60 minutes once recomputed. The budget column summed to 56 minutes, and with the measured 28 to 31 minute library build it came to 71 minutes.
     - high
     - The library build was cut before coverage: one bench per cell, device values set with ``alter`` in place of ``alterparam`` and ``reset``, the tight budget only over the range that stage pairs reach, and sessions on every core. Every step prints its ngspice CPU seconds, from which the 2-core time is judged.
     - The CPU seconds and run counts of the library builds before and after, in :doc:`results`, and the step times of the CI log.
   * - R14
     - A batch of reference pairs runs at the smallest time step and over the longest window of its members. buf_8 into an 8.4 fF net sets a 1.4 ps step, while its 151 fF net alone would take 8.2 ps over 1.3 ns, and a 51 kohm beyond line stretches every window to 2.5 ns.
     - medium-high
     - Reference batches hold the pairs of one time-scale class, fixed by a pair's own load and wire delay, and a run's window and largest step follow from the class alone, so a row's values do not depend on the pairs that share its batch. The beyond family runs in batches of its own. (The first fix grouped pairs by their spread from a batch's first member, so the CI sample and a full run put a row in different batches, and one row differed by up to 0.55%.)
     - ``tests/test_reference_ngspice.py``: ``test_row_does_not_depend_on_its_batch`` runs one row in its class batch and alone (0.1%, failed at 0.24% before the fix), ``test_class_settings_cover_every_committed_pair`` holds the class window and step against each pair's own, and ``test_ten_times_smaller_step_agrees`` a far-end tuning net of each kit (0.5%). The batches of every reference run are listed in its log.
   * - R15
     - Per-state values had no slot in OpenSTA without case analysis, nor in one SDF INTERCONNECT. On a far-end tree the a21oi_2 arcs' driver resistances of 869, 1159 and 2300 ohm give wire delays of 133, 146 and 163 ps, and OpenSTA keeps the worst, up to 22% off some rows.
     - medium
     - The library has a timing group per side state with ``when`` and ``sdf_cond``, and none without a state, so case analysis leaves exactly one state's arc enabled. OpenSTA runs once per pin and state, and the reference SDF is written per pair, pin, state and slew.
     - ``tests/test_sta.py``: OpenSTA with no case analysis times the slowest state, whichever order the groups are written in, and with case analysis leaves only that state's arc enabled. ``python -m kozeff opensta`` holds every row to exactly one enabled timing group. ``tests/test_dataset.py``: an SDF file per state, each IOPATH under its state's COND, read by OpenSTA with case analysis on the probe's state, gives that state's annotated arrival (IOPATH plus INTERCONNECT, summed by hand) within 0.1 ps. ``python -m kozeff data`` has OpenSTA read every reference SDF and checks one arrival per pair, a conditional arc where the driver has one.
   * - R16
     - The beyond family was neither gated nor listed, so its misses vanished, and 2 of 14 held-out nets per kit dropped out of the gate's claim unnamed.
     - medium
     - The beyond family is a split of its own. Each beyond net on which a driver misses stands in ``signoff/pending`` with its measured error, and the gate's report states the gated range.
     - The beyond nets are committed under ``tests/cases/KIT/beyond`` and run in batches of their own. The stage check requires a ``kozeff:stage-model:beyond:NET`` row for every beyond net on which a driver misses, and the removal of one on which none does.
   * - R17
     - Real receiver transistors load a net very differently from their Liberty pin capacitance, far beyond the receiver share of 0.5%. On 12 routed nets per kit from the flow's gcd design, OpenSTA was within 0.9% (sky130) and 1.9% (sg13g2) of ngspice with pin-capacitance sinks and up to 24.3% and 16.5% slower with the receivers' transistors, because a receiver draws less than its average charge before its input reaches 50%.
     - high
     - The gate's reference has each sink as the receiver's pin capacitance for the timed edge. A physical reference with the receivers' transistor netlists runs for every pair too and is reported beside it with the receiver share per net.
     - Both references run for every pair in ``make reference``, and CI runs the physical one on a fixed sample. The receiver share per kit, driver and node is in :doc:`results`.
   * - R18
     - Receiver capacitance windows defined by voltage level exchange the two tables of a falling edge. A falling input crosses 80%, then 50%, then 20%, so "from the lower slew threshold to the delay threshold" is the later half of the edge, while Liberty and OpenSTA's ccs_ceff apply receiver_capacitance1 to the earlier half. One compared value per cell cannot show it.
     - high
     - Both windows are taken in time order, and all four receiver tables of one pin are compared with a second ngspice run that integrates the pin current over time-ordered windows.
     - ``python -m kozeff ccs`` compares all four receiver tables of every input pin with ``receivers.second_run``, which integrates the sensed pin current between threshold crossings found on the simulated input and sorted by time, within 3%, in CI at every corner. ``tests/test_ccs.py``: ``test_exchanged_fall_tables_of_the_built_library_fail_against_ngspice`` exchanges the two fall tables of sg13g2_inv_1 A (2.75 and 3.32 fF) and fails by name, and ``test_exchanged_fall_tables_fail`` does the same on a written library. ``tests/test_receivers.py`` shows that fall windows taken by voltage level miss the time-ordered ones by about 20%.
   * - R19
     - With Rd redefined as the tail resistance, gated membership looked as if it moved with Rd and with the corner. sky130_fd_sc_hd__buf_8 falling into a 1.4 kohm tree has a ratio of 2.4 to 4.3 with the slew-slope Rd and 4.9 to 6.2 with the tail resistance.
     - medium
     - Every ladder and tree net is gated for every driver at every corner, and the ratio in ``nets.csv`` is a description computed once from the first corner.
     - ``stage.needed_groups`` names the gated pairs by split and family alone, and the stage check fails when the reference lacks one of them (``tests/test_stage.py``). In the CI run of :doc:`results` the stage check gated the same 504 held-out groups of sky130 and 648 of sg13g2 at each of the three corners of its kit. The ratio's Rd is stated in :doc:`nets`.
   * - R20
     - A known miss on one arc (sky130_fd_sc_hd__buf_8 output fall, 25 tuning rows over in the probe) would keep the whole driver unclaimed, or be claimed with a known miss.
     - high
     - Claims are made per driver, input pin and output edge. A missing arc and edge stands in the list with its error, the rest is claimed and gated, and the gate fails CI for any claimed arc that misses.
     - ``stage.judge`` gives a verdict per driver, input pin and output edge, and the stage check fails for an arc and edge that misses without its ``kozeff:stage-model:DRIVER:PIN:EDGE`` row and for a listed one that passes (``tests/test_stage.py``). A later corner's rows name it (``kozeff:stage-model:CORNER:DRIVER:PIN:EDGE``), and a row of one corner claims nothing at another (``tests/test_corner_rows.py``). At the first corner sky130_fd_sc_hd__buf_8 A output fall stands listed with its held-out error (slew -14.26%), and every other arc and edge of both kits is claimed. The later corners list sky130_fd_sc_hd__buf_8 A output fall at ss_100C_1v60 and ff_n40C_1v95, sky130_fd_sc_hd__clkinv_4 A with both output edges at ff_n40C_1v95, and sg13g2_buf_4 A output fall at fast_1p32V_m40C (see :doc:`results`).
   * - R21
     - The cache key left out the compiled transistor models that the sg13g2 .spiceinit loads (psp103.osdi, psp103_nqs.osdi, r3_cmc.osdi and mosvar.osdi), so a recompiled model with unchanged cards would hit the cache.
     - high
     - The key holds the bytes of every file that .spiceinit or ngspice's own spinit loads.
     - ``tests/test_spice.py``: ``test_recompiled_osdi_misses`` changes one byte of a copied psp103.osdi that a .spiceinit loads and requires a new key, ``test_changed_spinit_code_model_misses`` and ``test_changed_spinit_misses`` do the same for ngspice's own spinit and a code model that it loads, ``test_file_loaded_by_other_commands_misses`` for files loaded by source, pre_osdi and codemodel lines, and ``test_context_with_missing_osdi_names_it`` refuses a missing model file by name.
   * - R22
     - Three corners per kit did not fit the plan's CI budget. Its budget column summed to 60 minutes against "under 40", and each further corner of both kits needs its library, reference runs, stage check and signoff (about 11.7 minutes if run as the first corner's are).
     - medium
     - A budget row per further corner that includes its reference runs, single-core steps of different kits and corners run side by side, and a total under 45 minutes.
     - ``.ci/run`` on a fresh clone of the three-corner work (``make check``: the libraries, CCS checks, gate-sample reference runs and stage checks of all three corners of both kits, and ``signoff run`` on both configurations) ended green in 30.3 minutes on the eight-core machine while other work loaded it. Library builds and reference runs of the two kits go side by side, and the single-core steps run in the background. :doc:`results` (CI time) gives every step's time.
   * - R23
     - The RC pi of an RLC admittance does not exist on the RLC family, so the RLC gate would hold no pair and its fault could not be caught. sky130 met5, 4 um by 2 mm, 1 nH/mm, 10 fF load: y3 = -33,460 fF ps^2 (+318 without L). met4, 1.6 um by 3 mm, 0.2 nH/mm: y3 > 0 but C2 = -433 fF.
     - high
     - The first step uses the RLC pi (C2, R, L, C1 from y1 to y4, solved with sympy). Every element must be positive, the generator refuses a gated RLC line without one, and a stage row whose RLC pi has an element that is not positive stops by name. The charge balance drives the RLC pi through Rd as a system of three states.
     - ``tests/test_moments.py`` holds both trial lines (refused as an RC pi, solved as an RLC pi) and the RLC pi from its own moments. ``tests/test_inductance.py`` holds the RLC pi's ramp response to a numerical integration, with a complex pair and with real poles, refuses every element that is not positive by name, and holds Ceff to the charge balance. The RLC gate of :doc:`results` runs on every held-out line of both kits at the first corner.
   * - R24
     - A negative switch factor makes the grounded load negative in a gated aligned case. A sky130 met1 victim of 400 um with a 3 fF sink, 300 um beside one aggressor at 0.14 um, has 20.2 fF to ground and 41.4 fF of coupling, so y1 = 20.2 + 41.4 k is zero at k = -0.49, a same-way aggressor three quarters through its swing at the victim's 50% point.
     - high
     - The gated model works on the whole coupled network, and the switch-factor model is reported and refused by name where its scaled load has no pi.
     - The group is committed among the tuning groups as ``sky130_tuning_coupled_r24_3900`` (see :doc:`nets`), with 41.4 fF of coupling from the rules and 23.3 fF of wire to ground and a receiver pin of 3.98 fF (rise), and its ngspice reference is in the coupled table. ``tests/test_coupledstage.py`` holds the refusal: the pi of its scaled load fails below k = -0.37 and y1 is zero at k = -0.66, and with sky130_fd_sc_hd__clkinv_4 beside sky130_fd_sc_hd__buf_16 at 20 ps, aligned the same way, k settles at -1 and only the switch-factor model refuses the row (see :doc:`method`, Crosstalk models).
   * - R25
     - A quiet aggressor taken as ground, and a superposition on that grounded network, are not exact within the linear model. A sky130_fd_sc_hd__clkinv_4 fall at tt, 130 ps input, 18 fF to ground and 41 fF of coupling to an aggressor node of 18 fF held by 863 ohm gives 134.3 ps grounded against 127.6 ps on the full linear network (+5.3%), and +9.6% when held by the 1,913 ohm of sky130_fd_sc_hd__a21oi_2.
     - high
     - Every aggressor net is in the network, held through its driver's Rd when quiet and driven by its Thevenin ramp when switching; Ceff is matched to the charge that the victim's driver delivers into that network.
     - The ngspice reference runs every group with its aggressors quiet, each held at its rail by its own driver's transistors (see :doc:`method`, Crosstalk reference). ``tests/test_coupledstage_ngspice.py`` runs this case's network and sources in ngspice, held by 863 and 1,913 ohm and with an opposite aggressor, within 1% of the gated model in delay and slew. The model gives 134.1 ps grounded and 118.5 ps and 108.8 ps held by the two resistances, because its Ceff is the crosstalk-aware one (46.3 fF against 59.0 fF grounded), and with the reference's receiver pins and sky130_fd_sc_hd__clkinv_4 as the holder it meets ngspice's transistor-level 130.96 ps at the driver output, where the grounded switch-factor model gives 145.8 ps.
   * - R26
     - The CI budget could not hold the next release, and the machine kind has two cores. The clean-clone run of a6525c4 took 66.2 minutes pinned to two cores (libraries 41 minutes), and an ASAP7 library at 0.6 CPU seconds per transient adds 9,600 to 25,300 CPU seconds over three corners.
     - high
     - CI builds every library from a committed characterisation plan without refinement, with a fixed sample of cell centres, runs the unit tests and the stage check over the workers, and runs the later corners' reference and stage check on a named sample of drivers and held-out nets; ``make data`` and ``make signoff`` run everything. The plan's sample of cells at the later corners was not taken, because of B5. The ASAP7 library is built at three corners and stays out of CI until its second part, because its CI steps alone took 910 ngspice CPU seconds and 10.5 minutes on two cores, against a CI run already near its 55 minutes (see :doc:`results`, ASAP7).
     - The CI run pinned to two cores in :doc:`results` (CI time), with every step's time and ngspice CPU seconds. ``tests/test_plan.py`` holds a build from the plan to the bytes of a refined build from the same plan. The measured ASAP7 builds and CI steps in :doc:`results` (ASAP7).
   * - R27
     - ASAP7's extracted netlist was held to the plain 25% kit median, and several modules kept 20% and 80% as constants. The specification gives 10% for extracted netlists, so a regression to 15% would pass, and at 10% to 90% the CCS vectors would miss their 1% check by 25% to 37% while the receiver windows sat at 20% unseen.
     - medium
     - The locked asap7 limits tighten the kit median to 10%. The delay point and slew thresholds are kit data, read from the kit table by every module that measures or models an edge, and the library states them in its header.
     - ``signoff run signoff/asap7.toml``: kit medians of 2.48% (TT), 3.30% (SS) and 2.16% (FF) against 10% (:doc:`results`, ASAP7). The CCS check at every corner, which refuses a library whose stated thresholds are not the kit's, and ``tests/test_ccs.py``, where vectors measured at 10% to 90% pass at those thresholds and miss by about a quarter at 20% to 80%. ``tests/test_stage.py`` runs the stage model on one lumped load at both threshold pairs against a hand calculation. The sky130 and sg13g2 libraries of the first corner, the reference runs of CI's sample, the stage, OpenSTA, metrics and path tables and the data set, but for its first line, are the same bytes as before (:doc:`results`, ASAP7).
   * - S1
     - The ratio limit of wire resistance over Rd was set as the largest ratio at which the model holds, with no floor. Far-end tuning nets at ratios 1, 2 and 4 with errors of 4%, 7% and 12% give a limit of 1, so ordinary met1 nets at 2 to 4 are only flagged and the stage check cannot fail.
     - high
     - The gated range is fixed per driver before any model runs, from the routing layers and wire lengths, and includes a stated low Ceff over Ctotal. A held-out miss inside it fails CI. A model weakness is then a listed miss of a named net, never a lower limit.
     - The gated range is fixed in :doc:`nets` from layers and lengths before any model existed: every ladder and tree is gated for every driver, up to a ratio of 3.99 for sky130_fd_sc_hd__buf_8, and reaches Ceff over Ctotal of 0.296 (sky130) and 0.495 (sg13g2). At the first corner the stage model misses on held-out nets only for sky130_fd_sc_hd__buf_8 A output fall, which stands listed with its error; the range was not narrowed.
   * - S2
     - Reference runs and data rows did not name the input pin or side state. a21oi_2 with B1 falling is driven through two parallel PMOS with A1 = A2 = 0 and one with A1 = 1, A2 = 0, and mux2_1 S can raise X by rising or falling, under one key.
     - medium
     - Decks, cache keys, the gate sample and the CSV rows are keyed by input pin, input edge and side-pin values, the state is the one the library recorded for the arc, and the gate sample holds every arc of each driver.
     - The case holds in the library build of :doc:`results`. At 130 ps and 17.4 fF, a21oi_2 B1 falling gives Y rising in 170.9 ps with A1 = A2 = 0, 208.3 ps with A2 = 1 and 227.2 ps with A1 = 1. At 115 ps and 13.0 fF, mux2_1 X rises 154.3 ps after S rises (A0 = 0, A1 = 1) and 188.5 ps after S falls (A0 = 1, A1 = 0). Characterisation runs are named and cached by pin, side state, input edge, slew and load, every state is simulated at every grid point, and each state has its own timing group. Every reference row is keyed by input pin, input edge and side-pin values, and every state of every arc is run (``reference.csv``, see :doc:`method`).
   * - B1
     - A largest time step of a five-hundredth of the window (122 ps at 400 fF on sg13g2_buf_4, against output edges of about 440 ps) let the output slews of one table column scatter from 423 to 484 ps with no trend, and cell centres missed the interpolation budget by up to five times.
     - high
     - A calibration run per arc gives the output time constant, and the largest step is a tenth of 10 ps plus ln 4 time constants, whatever the input slew.
     - ``tests/test_time_step.py``: a ten-times smaller step agrees within 0.5% at a slow input into 0.5 fF and at a fast input into 400 fF. The cell-centre budget of every build.
   * - B2
     - Taking the slew of the side state with the largest delay made the transition tables of sg13g2_mux2_1 jump wherever another state became the slowest. With 20 by 20 points its A0 fall_transition still missed the interpolation budget by 7.6 times (8.5 ps at 74.9 ps) and S rise_transition by 12.6 times.
     - high
     - Each table keeps the largest delay or the largest slew over the states at each point, each on its own.
     - ``tests/test_characterise.py`` (the larger delay and the larger slew from different states, in both orders). The cell-centre budget of the build, which sg13g2_mux2_1 now meets with 11 by 9 points (see :doc:`results`).
   * - B3
     - Each run set only its own cell's parameters, so the idle instances of the bench kept the loads and input levels that earlier runs of the same session had left. The simulated circuit then differed from the deck that the cache key describes, and the sky130 library built with four sessions differed from the one built with two by up to 0.17% (2.6 ps on a 1.1 ns a21oi_2 rise_transition).
     - medium
     - Every run sets every parameter of the bench, so a run's circuit is the keyed deck whatever ran before it.
     - ``tests/test_sessions.py`` repeats a run after another that loads a second cell and holds its input high, and requires identical measurements and time-point counts. The libraries of the run in :doc:`results`, built with two sessions per kit, are identical byte for byte to a build with four sessions (sky130) and three (sg13g2).
   * - B4
     - Yosys could not map onto the sky130 library. With sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__a21oi_2 and sky130_fd_sc_hd__clkinv_4 alone, ABC aborts in its matcher (``giaNf.c``: a cut with no match in either polarity, status 6), and a written test library of a buffer, an inverter and a three-input and-or-invert aborts the same way.
     - high
     - sky130_fd_sc_hd__nand2_1 is characterised and written too, as sg13g2_inv_1 is for sg13g2. It drives no stage pair.
     - The mapping check ``python -m kozeff map`` on both written libraries in CI, and ``tests/test_mapping.py``.
   * - B5
     - A sample of cells at a later corner does not keep signoff's kit median, which is a median over the cells of the library. With sky130_fd_sc_hd__buf_8 alone at ss_100C_1v60 (the strongest buffer, with its A fall listed there) the median error against the kit's tables was 28.25% over 320 entries, against the 25% bound, while the library of all four cells has 18.97%. signoff does not let a missed median stand as pending, so CI would fail.
     - high
     - CI builds every cell at every corner, from the committed plan, and signoff judges them whole. Only the reference runs and the stage check of the later corners use the named sample of drivers and held-out nets.
     - ``signoff run signoff/sky130.toml -D variant=ci`` on the one-cell ss_100C_1v60 library and a two-cell ff_n40C_1v95 library gave the 28.25% above (a trial configuration, not committed). The CI run in :doc:`results` gives the kit medians of every corner from full libraries.
   * - B6
     - The ASAP7 cell netlist did not run in ngspice: its transistors are M devices with a W parameter, while BSIM-CMG is an OSDI device that takes its width from nfin, and the operating point of BUFx2_ASAP7_75t_R and BUFx4_ASAP7_75t_R went to NaN or stalled on its parasitic resistors of 1e-5 ohm.
     - high
     - The deck renderer converts each cell's subcircuits at run time: N devices, no W, resistors below 1 mohm raised to 1 mohm. The converted text is in the cache key, and pins are bound by name.
     - ``tests/test_conversion.py``: BUFx2_ASAP7_75t_R, which converges without the change, keeps its delays and slews within 0.1% with it, and a changed OSDI file, model file or converted subcircuit changes the key. ``tests/test_kits.py`` on the converted BUFx4_ASAP7_75t_R and on a made-up netlist.
   * - B7
     - AOI21x1_ASAP7_75t_R from A2 rising stopped with a time step too small in three of 500 characterisation runs, where a fast input lifts the output above the supply through the Miller capacitance before the cell switches. In a trial of ASAP7, 3 of 64 runs whose end time was not a round number failed the same way at their last step.
     - medium
     - On ASAP7 a run's largest step is also at most a tenth of its input ramp, and end times are rounded up to two significant digits.
     - The ASAP7 library builds at three corners, in which every run converged (:doc:`results`, ASAP7). ``tests/test_kits.py`` on the rounding.
   * - B8
     - The receiver check's second runs stalled on ASAP7. A 0 V sense source in series with the driving source made ngspice under KLU take steps of under a femtosecond with about 50 Newton iterations each while the input stood still, and single runs took up to 17 minutes.
     - medium
     - The driving source drives the pin alone, and its own current is read, on every kit.
     - The CCS check of the ASAP7 library at every corner, 52 runs in 79 ngspice CPU seconds at SS and at FF. ``tests/test_receivers.py`` holds the check to the tables of sg13g2_inv_1 within 2%.
   * - B9
     - With Rd in G the four-moment two-pole fit of an RLC line has a pole in the right half plane, nearly cancelled by a zero, at all 2304 node rows of the sky130 lines and 2873 of the 2880 of sg13g2 at the first corner. Those nodes fell back to one pole from m0 and m1, which carry no inductance, so the second step did not see the line's inductance.
     - high
     - The second step of an RLC line and of its twin solves the line exactly from its modes, with Rd in G and the inductances in C, every complex pair kept. A three-moment two-pole variant was run on the tuning lines and not taken (the worst sink slew of sg13g2_buf_16 on sg13g2_rlc_tuning_5001 went from -1.41% to -7.90%).
     - ``tests/test_inductance.py`` holds the exact solution to the state equations of a four-section ladder within 1e-5, ringing and not, and to the two-pole fit on an RC pi within 1e-7. ``tests/test_stage_ngspice.py`` holds it to ngspice within 1% on an underdamped pair at the fast corner (within 0.01% there). With it the RLC gate passes every sky130 driver and misses on sg13g2_buf_16 (listed), whose Thevenin driver sharpens the far-end edge that the transistor stage does not (:doc:`results`, Stage model on RLC lines).
   * - B10
     - A fault that leaves the inductances out of the second step moves a row by about the model's inductance share, which on the sky130 lines is small: no sky130 tuning row moved by more than 0.08 of the bound at the first corner, or 0.14 under sky130_fd_sc_hd__buf_16 at ff_n40C_1v95.
     - medium
     - The fault's row is sg13g2_buf_16 A falling at 100 ps into sg13g2_rlc_tuning_5001 at the first corner, where the clean model is within the bound (0.89 of it) and the patched one is not (2.01). The sky130 configuration names the same sg13g2 row, since the fault lies in code that both kits share.
     - The ``rlc_moments_without_inductance`` fault of both configurations, caught by signoff's faults check; the figures are in :doc:`results` (Planted faults).
   * - B11
     - With each aggressor's ramp fitted once at its single-net Ceff with the coupling grounded, the gated model missed 5% or 2 ps in 21.0% of the same-way and 32.0% of the opposite delays of the sg13g2 tuning groups, mostly where a weak aggressor (sg13g2_nor2_1) beside a strong victim is slowed or sped by the victim far past its grounded edge.
     - high
     - Each switching aggressor's ramp is fitted at its own crosstalk-aware Ceff, with the victim and the other aggressors on their ramps, in turn with the victim's until every Ceff settles.
     - The tuning figures in :doc:`method` (Crosstalk models): 6.6% of the same-way and 26.7% of the opposite delays miss after the change, before the held-out gate was run.
   * - B12
     - A strong aggressor can deliver more charge into a weak victim's net, or draw more from it, than any load of the victim's table draws through Rd in the charge window, so the crosstalk-aware Ceff has no root in the load range. On the sg13g2 tuning groups 160 of 1600 rows had none for the victim or for an aggressor, 105 of them with sg13g2_mux2_1 or sg13g2_nor2_1 as the victim beside sg13g2_buf_16.
     - high
     - The row stops by name, saying on which side of the range the root lies, and a stopped held-out row is a miss of its arc; no value stands in for it.
     - ``tests/test_coupledstage.py`` (a root above and below a narrowed range). The gate's counts of stopped rows in :doc:`results`.
   * - B13
     - OpenSTA 3.1 times a group read with ``-keep_capacitive_coupling`` as at coupling reduction factor 1, within 0.01 ps, so it has no crosstalk analysis to compare with beyond its one factor for the whole design.
     - medium
     - The peer table holds factors 0, 1 and 2 and the kept coupling, and compares each aligned setting with ngspice at its matching factor, as a finding.
     - ``python -m kozeff coupled-sta`` prints the largest difference between the kept coupling and factor 1 (0.0090 ps over every aligned sg13g2 row at typ_1p20V_25C) and the rows where the matching factor misses (see :doc:`results`).
