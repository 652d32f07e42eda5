Driver characterisation
=======================

kozeff characterises its drivers in ngspice from the kit's own cell netlist and device models, the same ones that the reference runs and signoff use. The shipped Liberty tables were characterised on layout-extracted netlists by another simulator, and on a lumped load they differ from ngspice on the plain netlist by more than the stage bound, so they cannot carry the gated stage model.

Kits and drivers
----------------

Every kit fact is kept in ``src/kozeff/kits.py``. The port order of a cell is read from the ``.subckt`` line of the kit netlist, and the area and pin directions from the kit LEF, when the library is built.

.. list-table::
   :header-rows: 1

   * - kit
     - models
     - netlist
     - corner
     - drivers in the library
   * - sky130
     - ``libs.tech/combined/sky130.lib.spice``, section ``tt``, with ``set ngbehavior=hsa``
     - ``sky130_fd_sc_hd.spice`` (plain)
     - tt_025C_1v80 (1.80 V, 25 C)
     - sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__a21oi_2, sky130_fd_sc_hd__clkinv_4, sky130_fd_sc_hd__nand2_1, sky130_fd_sc_hd__buf_16
   * - sg13g2
     - ``cornerMOSlv.lib``, section ``mos_tt``, PSP through the kit's ``.spiceinit`` with ``PDK=ihp-sg13g2``
     - ``sg13g2_stdcell.spice`` (plain)
     - typ_1p20V_25C (1.20 V, 25 C)
     - sg13g2_mux2_1, sg13g2_nor2_1, sg13g2_buf_4, sg13g2_inv_1, sg13g2_buf_16
   * - asap7
     - ``models/ngspice/7nm_TT.pm`` (7nm_SS.pm and 7nm_FF.pm at the other corners), BSIM-CMG through the kit's compiled ``models/osdi/bsimcmg.osdi``, with ``.option klu``
     - ``asap7sc7p5t_28_R.sp`` (extracted), converted per cell (see below)
     - TT (0.70 V, 25 C)
     - BUFx4_ASAP7_75t_R, AOI21x1_ASAP7_75t_R, CKINVDCx5p33_ASAP7_75t_R, NOR2x1_ASAP7_75t_R, INVx1_ASAP7_75t_R, NAND2xp5_ASAP7_75t_R

sg13g2_inv_1 is in the library because Yosys maps onto a library only when it holds an inverter as well as a buffer. sky130_fd_sc_hd__nand2_1 is in the sky130 library because ABC, which Yosys calls for the mapping, stops on an assertion in its matcher (``giaNf.c``, a cut with no match in either polarity) when the library holds only a buffer, an inverter and an and-or-invert, and maps once a two-input gate is added. Neither extra cell drives a stage pair. sky130_fd_sc_hd__buf_16 and sg13g2_buf_16, the strongest buffers of the kits, drive the lines of the inductance family as well as the RC nets, so their load index reaches 1.2 pF and their stage range runs up to 600 fF, above the largest top-metal line of that family (see :doc:`nets`). The kit's ``.spiceinit`` is copied beside each deck with ``set num_threads=1`` added.

ASAP7 is the 7.5-track RVT library of the kit. Its corners TT, SS (0.63 V, 100 C) and FF (0.77 V, 0 C) are those of the shipped NLDM libraries in the flow's platform (``$FLOW_HOME/platforms/asap7/lib/NLDM``), which ship each corner in groups (AO, INVBUF, SIMPLE). The kit has no two-input multiplexer, so NOR2x1_ASAP7_75t_R and AOI21x1_ASAP7_75t_R carry the multi-input arcs with side states, and CKINVDCx5p33_ASAP7_75t_R is the clock inverter. INVx1_ASAP7_75t_R and NAND2xp5_ASAP7_75t_R are in the library for Yosys and drive no stage pair. The kit has no ``.spiceinit``, so kozeff writes one that loads the OSDI model (an ``osdi`` line, which ngspice runs before it reads the deck) and sets ``num_threads=1``, because this ngspice build otherwise runs ASAP7 on two threads. ``.option klu`` follows the model lines in every deck.

ASAP7 netlist conversion
~~~~~~~~~~~~~~~~~~~~~~~~

ngspice does not read the kit's cell netlist as it stands, so the deck renderer converts the subcircuit of every cell that a deck uses, with every subcircuit that it calls (the extracted parasitic networks ``PM_CELL%NET``), and writes them into the deck in place of an ``.include``. No converted copy is kept in the repository. The conversion, in the kit table, changes three things.

.. list-table::
   :header-rows: 1

   * - in the kit's netlist
     - in the deck
     - reason
   * - transistors as M devices
     - N devices (``MM0`` becomes ``NMM0``)
     - BSIM-CMG is an OSDI device
   * - a ``W=`` parameter on every transistor
     - dropped
     - the model takes its width from ``nfin`` and does not know ``W``
   * - parasitic resistors of 1e-5 ohm (in 112 of the 208 cells)
     - raised to 1 mohm
     - the model has no voltage limiting, and the operating point of BUFx2_ASAP7_75t_R and BUFx4_ASAP7_75t_R went to NaN or stalled with them

Continuation lines are joined, and the extractor's coordinates after a ``$`` are left out, which ngspice ignores as well. A resistor whose value cannot be read stops the step with the cell and the resistor. A cell that converges without the raised resistors must keep its delays with them: ``tests/test_conversion.py`` characterises BUFx2_ASAP7_75t_R, which holds resistors of 1e-5 ohm and converges with KLU as the kit gives them, at two slews and loads for both edges, once with the conversion and once with resistors left as they are, and holds every delay and slew within 0.1%.

The cell's pins are bound to the bench's nets by name from its ``.subckt`` line, since the order differs between cells (AOI21x1_ASAP7_75t_R lists VSS, VDD, B, A1, A2, Y). The converted text is part of the deck, so it is in the cache key, and the kit's netlist file is not: a change to a cell that a deck does not use leaves its key alone. The OSDI file is keyed through the ``osdi`` line of ``.spiceinit``, and the model file through the deck's ``.include`` (``tests/test_conversion.py`` changes one byte of each).

Two transient settings are ASAP7's own. Its end times are rounded up to two significant digits, because ngspice's last step into an end time that is not a round number came out too small and failed the run with "timestep too small" in 3 of 64 runs of a trial. A characterisation run's largest step is also at most a tenth of its input ramp (0% to 100%): a fast input lifts the output above the supply through the Miller capacitance before the cell switches, and with a step of a tenth of the output edge AOI21x1_ASAP7_75t_R from A2 rising stopped there with a time step too small in three of 500 runs.

Thresholds
~~~~~~~~~~

The delay point and the two slew thresholds are kit data, taken from the kit's own libraries: delay at 50% of the supply on every kit, slews from 20% to 80% on sky130 and sg13g2, and from 10% to 90% on ASAP7. ``tests/test_kits.py`` reads them from the header of every shipped library of every corner and holds the kit table to them. kozeff's library states the kit's thresholds in its header (``slew_lower_threshold_pct_rise`` and the others), and every module that measures or models an edge reads them from the kit table: the characteriser, the receiver windows and the CCS check, the reference runs, the net models and the stage model, the metrics, the path and the data set, whose first line names them. The CCS check refuses a library whose stated thresholds are not the kit's.

Three quantities follow from the slew thresholds. A straight ramp's 0% to 100% time is its slew divided by the span between them (0.6 or 0.8). A single pole's slew is ln((1 - low) / (1 - high)) time constants (ln 4 or ln 9), which sets the output resistance of a calibration run, the slew-slope Rd and the step of a run. OpenSTA's charge window ends at the table's slew over the span. The tail resistance of the CCS check is read from 50% to 90% of the swing whatever the kit. ``tests/test_stage.py`` runs the stage model on one lumped load of 10 fF behind a tail resistance of 400 ohm at both threshold pairs, with tables that give a delay of 40 ps and a slew of 60 ps (20% to 80%) or 80 ps (10% to 90%), and holds the fitted ramp to the hand calculation: 100 ps long, starting 14 ps before the input's 50% point, and the model's delay and slew at the load to the tables'. The sky130 and sg13g2 libraries, reference runs, stage, OpenSTA, metrics and path tables and the data set, but for its first line, are the same bytes as before the thresholds became kit data (see :doc:`results`).

Arcs and side states
--------------------

Each driver's function is written in its kit table, in Liberty syntax. The characteriser takes from it every input that can switch the output, the side-pin values that let it do so, and the timing sense (non_unate where the output follows the input in one side state and opposes it in another, as for sg13g2_mux2_1 S to X). signoff's logic check simulates the transistors through every input vector and holds both the written function and the kit's Verilog model to them.

.. list-table::
   :header-rows: 1

   * - driver
     - function
     - arcs (sensitising side states)
   * - sky130_fd_sc_hd__a21oi_2
     - ``!((A1&A2)|B1)``
     - A1 (A2=1, B1=0), A2 (A1=1, B1=0), B1 (A1 A2 = 00, 01, 10), all negative_unate
   * - sg13g2_mux2_1
     - ``(!S&A0)|(S&A1)``
     - A0 (S=0, A1 either), A1 (S=1, A0 either), positive_unate; S (A0 A1 = 01 or 10), non_unate
   * - sg13g2_nor2_1
     - ``!(A|B)``
     - A (B=0), B (A=0), negative_unate

Every side state of an arc is simulated at every grid point and gets its own tables. An arc that more than one state sensitises (a21oi_2 B1 with three, mux2_1 A0, A1 and S with two each) is written as one timing group per state, with ``when`` and ``sdf_cond``, and with the state's own timing sense, so mux2_1 S has a positive_unate group for A0 A1 = 01 and a negative_unate group for 10. An arc with a single state is written as one group without ``when``. No state-independent group is written beside the per-state groups. OpenSTA keeps every group of an arc enabled when no case analysis is set and times the slowest of them, and with ``set_case_analysis`` on the side pins it disables every group whose ``when`` is false, so a group without a state would stay enabled and give its worst value to every state. ``tests/test_sta.py`` shows both behaviours on a written library with three B1 states.

Benches
-------

Each cell has a bench of its own: the kit's models and netlist, the supply, one instance of the cell with a PWL source on every input and a load capacitor behind a 0 V sense source on its output (``decks/cells.sp``, ``decks/cell_instance.sp``, ``decks/input_ramp.sp``, ``decks/arc.meas`` and, on the starting grid, ``decks/current.meas``). A run sets the load and the points of every source with ``alter`` and switches one input while the others stay at the state's levels, so one circuit serves every run of the cell. ``alterparam`` would need a ``reset`` per run, which re-processes the whole circuit and cost as much as the transient itself in a probe with sky130_fd_sc_hd__clkinv_4 (45 ms each on this machine), and an instance of every cell in one bench made each transient about five times slower (sky130) and eight times slower (sg13g2) than a bench of one cell, because the idle instances are still evaluated at every time point. ``tests/test_sessions.py`` checks that an altered run equals a deck written with the same values, and that a run does not depend on the runs before it in its session.

Both input edges in one transient were measured too and are not used: two runs of one edge cost 62 ms and one run of both edges 57 ms on the same clkinv_4 bench, while the second edge would start from the first edge's settled state and not from the operating point.

The input is a straight ramp. Its 0% to 100% time is the slew divided by the span of the kit's slew thresholds, so a table's ``input_net_transition`` is the time between them (``slew_derate_from_library`` 1.0). Delay is measured from the input 50% point to the output 50% point, and slew between the kit's thresholds (20% to 80% of the supply, 10% to 90% on ASAP7). A run fails by name unless the output starts within 2% of the expected rail and ends within 2% of the other one.

Each run first gets its window and largest time step from a calibration run of its arc at the smallest slew and largest load, which gives an output resistance (the output slew divided by the load and by ln 4, or ln 9 on ASAP7). The window is the input ramp plus 0.1 ns plus twelve output time constants, which the settling check at its end holds to. The largest step is a tenth of 10 ps plus ln 4 (ln 9) output time constants, and on ASAP7 at most a tenth of the input ramp as well (see ASAP7 netlist conversion). The input ramp does not set the step, because the output edge of a buffer stays fast under a slow input.

Sessions and cache
------------------

Each worker is one ngspice process in pipe mode (``ngspice -p`` under ``stdbuf -oL``) in its own run folder, with one thread. It loads the models and a cell's bench once and then takes its runs one at a time (``alter``, ``tran``, measurements, ``destroy all``). Every run sets every altered value of the bench, not only those of the switching input, so its circuit does not depend on the runs before it in the session. ngspice counts time points over a whole session unless a reset clears them, so each run reads the counters before and after its transient. The cells are characterised one after another, each in every session, so no core waits while the largest cell runs alone. The number of sessions is the number of cores that the process may use, or ``--workers`` and ``WORKERS`` where they are set. The models are therefore loaded once per cell and session, which costs about 12 CPU seconds per load on sky130 and less than half a second on sg13g2. Each session's CPU time is read when it ends, and the build prints the sum as ngspice CPU seconds. A run whose log section holds an error, a failed measurement or a missing value stops the build with the run's name and the ngspice message.

Commands are sent one at a time, each after ngspice has printed its prompt for it. A whole run written at once can fill the pipe to ngspice while ngspice waits for room in the pipe back, and neither side then moves. The first error line that ngspice prints ends the session at once with that line and the run's name, and so does a question (a deck with an undefined parameter makes ngspice ask whether to run anyway, and it asks again for every line that is not an answer), the end of its output, or the prompt of an open control block. The worker's next run starts a new session. No time-out is used, so a transient that runs but never ends is not caught.

Every result is cached under ``build/cache`` with a key made of the deck text with the run's parameter values in its ``.param`` lines, the run's control lines (which hold every altered value), the bytes of every file that the deck includes (followed through ``.lib`` and ``.include``), the ``.spiceinit`` text, ngspice's own ``spinit`` script and the bytes of every file that either loads (``osdi``, ``codemodel`` and ``source`` lines, followed into sourced scripts), ``PDK``, ``PDK_ROOT`` and the ngspice version. A file in a block that the script switches off (the installed ``spinit`` unsets ``osdi_enabled`` before its ``osdi`` lines) may be absent and is then keyed as absent. Any other missing file, a relative path or an unknown variable in such a line stops the step by name. A cache entry carries a checksum of its result, and an entry that does not match is refused with its path.

The run report (``build/lib/KIT/CORNER/runs.csv``) lists the accepted and rejected time points and the smallest time step of every run. A time-step failure aborts the run and stops the build, so every run in the report converged.

Index and interpolation budget
------------------------------

Both indices start as eight geometrically spaced points, input slew from 5 ps to 1.5 ns (sky130) or 1.2 ns (sg13g2), or from 2 ps to 400 ps (asap7), and load from 0.5 fF (0.1 fF on asap7) to a per-driver maximum. The specification's stage bound of 5% or 2 ps is shared out as table interpolation 1.5%, stage method 2.5%, simulator time step 0.5% and receiver capacitance 0.5%. Table interpolation is therefore held to 1.5% or 0.6 ps, whichever is larger, over the range of input slew and load that stage pairs reach. Elsewhere a table is held to 2.5% or 1 ps, half of the specification's bound, so that signoff's check between grid points keeps a margin there.

.. list-table::
   :header-rows: 1

   * - kit
     - reference input slews
     - stage load range
     - largest Ctotal of a gated net
   * - sky130
     - 20, 80 and 320 ps
     - 4 to 170 fF
     - 151 fF
   * - sg13g2
     - 25, 100 and 400 ps
     - 4.5 to 225 fF
     - 204 fF
   * - asap7
     - 5, 20 and 80 ps
     - 0.4 to 50 fF
     - no nets yet

The reference runs drive each pair at the kit's three reference input slews, and the stage model reads its driver's tables only there, so the stage range of input slew runs from the lowest to the highest of them. The stage range of load runs from half the smallest Ctotal of a gated net to 1.1 times the largest, rounded outward (``tests/test_cases.py``). Ceff never exceeds Ctotal, and the stage check fails when a gated Ceff lies outside the range. The smallest gated Ceff is 7.85 fF on sky130 and 9.14 fF on sg13g2 (``python -m kozeff stage --kit KIT``). A grid cell is held to the stage budget where it overlaps both ranges. sg13g2_inv_1 drives no stage pair and is held to the outer budget everywhere.

ASAP7 has no nets yet, so its ranges were chosen ahead of them, in picoseconds and a few femtofarads, for the nets that its second part will generate from the platform's ``setRC.tcl`` (M2 to M7, 0.147 to 0.189 fF/um and 12 to 46 ohm/um, 0.185 fF/um and 46 ohm/um on M2). The stage load range of 0.4 to 50 fF holds a net from one sink of about 0.5 fF (kozeff's pin capacitance of NAND2xp5_ASAP7_75t_R and BUFx4_ASAP7_75t_R A is 0.49 fF and 0.54 fF) behind a few micrometres of wire, up to about 200 um of M2 (37 fF) with six sinks of 1.1 fF, the largest pin capacitance of the stage drivers' inputs but CKINVDCx5p33_ASAP7_75t_R A (3.6 fF). Those nets must stay inside it, since the stage check fails on a gated Ceff outside. The load index reaches 150 fF on BUFx4_ASAP7_75t_R and CKINVDCx5p33_ASAP7_75t_R, 80 fF on AOI21x1_ASAP7_75t_R and NOR2x1_ASAP7_75t_R, 40 fF on INVx1_ASAP7_75t_R and 20 fF on NAND2xp5_ASAP7_75t_R. The reference slews of 5, 20 and 80 ps and the slew index of 2 to 400 ps cover the 5 to 320 ps of the kit's own tables.

The characteriser simulates the centre of every grid cell of every table, for every state, and compares it with the bilinear value of that state's table there. Where a centre is over its budget, the midpoints of the cell's edges are simulated too, and the axis with the larger one-dimensional error gets the cell's midpoint as a new index point. The worst intervals are split first. The loop ends when every centre is within its budget or an index reaches 20 points, and the build prints the worst centre and the points added for every driver and a progress line per cell and pass. ``build/lib/KIT/CORNER/centres.csv`` gives the worst centre of every table, state and range. A cell that still has a centre over the budget is left out of the written library, and the build fails unless the cell stands in ``signoff/pending`` as ``kozeff:interpolation:CELL`` with its error.

The index points that refinement chooses are the characterisation plan, written per kit and corner under ``plans/KIT/CORNER.csv`` by ``make plan`` (``python -m kozeff library --write-plan``), which refines every table from the starting grid. The files are generated and committed, and their first line names the command. ``make libraries`` starts every cell from its committed plan and refines as above. Where a centre of the plan's index is over its budget the build still adds points and writes the library, but it fails and names the cells and tables, since the committed plan no longer meets the budget and ``make plan`` must be run. CI builds from the plan alone (``--from-plan``). It simulates every index point and the centres of the grid cells whose row and column indices sum to a multiple of six, which leaves some in every row and every column, checks those centres against the budget and adds no point. The sample was one in three until the two-core CI run of commit 97b5984 took 59.0 minutes, and one in six halves those centre runs. The Liberty file does not depend on the centres, and the pin capacitance is read at the middle of the starting grid in both builds, so a build from the plan and a refined build from the same plan write the same bytes (``tests/test_plan.py``, on sg13g2_inv_1 refined from its starting grid and built from its committed plan). A build from the plan makes about 60% of the runs of a refined one: 6326 against 10533 for sky130 at tt_025C_1v80 and 3262 against 5347 for sg13g2 at typ_1p20V_25C (the run counts that the two builds print).

Reference runs
--------------

``python -m kozeff reference --kit KIT`` simulates every stage driver of the kit with every committed net and writes ``build/reference/KIT/CORNER/reference.csv``. A deck (``decks/reference.sp``, ``decks/reference_pair.sp``, ``decks/node.meas``) holds the kit's model lines and cell netlist, one PWL source per input pin of the driver, and one block per pair: the driver's subcircuit, the RC tree exactly as its SPEF gives it (nodes renamed per pair), and the sinks. The inputs are the library's straight ramp, 20% to 80% slew, starting after 50 ps. Delay is measured from the input 50% point to a node's 50% point and slew from 20% to 80% of the supply, at the driver output and at every sink. A run fails by pair and node unless every node starts within 2% of one rail and ends within 2% of the other.

Every pair is run with two kinds of sink, and every row says which.

.. list-table::
   :header-rows: 1

   * - reference
     - sink
   * - gate
     - a capacitor of the receiver pin's ``rise_capacitance`` or ``fall_capacitance`` in kozeff's library, by the edge that reaches it, set by ``alter`` in each run
   * - physical
     - the receiver cell's transistor netlist, its other inputs tied to the first side state that lets the receiver switch from that pin, and its output loaded by 5 fF whatever the cell

Every driver runs every arc and side state, both input edges, and three input slews, fixed in the kit table: 20, 80 and 320 ps on sky130 and 25, 100 and 400 ps on sg13g2. They lie in the low, middle and high part of the slews that the nets produce, and inside the library's index. A row is keyed by kit, corner, reference, driver, input pin, input edge, side-pin values (with the ``when`` of the library's timing group where the arc has several states), input slew, net and node.

Batches
~~~~~~~

A deck holds a batch: pairs of one driver, one kind of sink and one time-scale class, which every run drives together, since the input sources are shared and ideal. The tuning and held-out nets share batches, the beyond family and the RLC lines have batches of their own. The models are loaded once per batch, in one session, and the batches are shared over the workers. A pair's class depends on its own net and sink pins alone. The smaller total capacitance of its two output edges places it in a load bin from 2^k to 2^(k+1) fF, and the larger Elmore delay from the driver pin to a sink through the wires places it in a wire bin, below 1 ps or from 2^(j-1) to 2^j ps. The beyond family is a split of its own and never shares a batch with gated nets.

The RLC lines and their twins are two nets of the reference each, in the splits ``rlc_tuning`` and ``rlc_heldout``, with pin-capacitance sinks only. Their class adds a flight bin, placed by the line's time of flight sqrt(L C) (its total inductance and wire capacitance) in bins from 2^k to 2^(k+1) ps, and a twin takes the bin of its line, so the two share every batch and every setting. The largest time step of an RLC class is at most a quarter of the bottom of its flight bin, so four steps or more fall in every line's time of flight. A row of a line and the same row of its twin give the inductance share, the delay or slew with inductors over that without. They are written to ``build/reference/KIT/CORNER/reference_rlc.csv``, whose columns are those of ``reference.csv`` followed by ``twin_delay_ps``, ``twin_slew_ps``, ``twin_batch``, ``inductance_delay_share`` and ``inductance_slew_share``, so that no RLC row reaches the steps that read ``reference.csv``. All measurements take the first crossing of every threshold (``cross=1``), which matters where a line rings.

A run's window and largest time step follow from the class and the run's condition alone, so a pair runs with the same settings in every batch, whichever pairs share it. The window is the input ramp, the table delay at the top of the load bin, eight Elmore delays and 0.1 ns, where the Elmore delay is the driver's Rd from the slew table times the top of the load bin plus the top of the wire bin. The largest time step is a tenth of 10 ps plus the table slew at half the bottom of the load bin. For every committed pair of both kits, the class window is no shorter and the class step no coarser than the pair alone would take by the same rules at its own load and wire delay. ``tests/test_reference_ngspice.py`` checks that, and holds three facts: one row run in the batch of its class and alone agrees within 0.1% in delay and slew at every node (sg13g2_mux2_1 and sg13g2_nor2_1 on sg13g2_tuning_tree_far_1003, both edges, the two lower slews); a pair with a ten-times smaller largest step agrees within 0.5% at every node, on a far-end tuning net of each kit; and a net that is a single capacitor at the driver output gives the library's own delay and slew at that load and slew within 1.5%, for sky130_fd_sc_hd__a21oi_2 B1 with A1 = 1, A2 = 0 and sg13g2_nor2_1 B, both edges, at a point between grid points. On an RLC line the ten-times smaller step agrees within 0.06% at every node, for sky130_fd_sc_hd__buf_16 into sky130_rlc_tuning_5001 (met5, 1.6 um by 3 mm) at 20 ps, both edges. On the sg13g2 line of the same place (sg13g2_rlc_tuning_5001, TopMetal2, 2 um by 3 mm, 0.50 nH/mm) with sg13g2_buf_16 at 25 ps it does not. The buffer's output rises in steps of the line's round trip of about 40 ps, one step lies near 20%, and the driver-output slew moves from 79.18 ps at the class step of 4 ps to 77.72 ps at 0.4 ps (+1.89%), the falling one by +1.32% and the sink delay by +0.69%. The slew settles only at steps near and below 0.34 ps, the time of flight of one 50 um section (78.16 ps at 0.8 ps, 76.88 ps at 0.16 ps, 76.79 ps at 0.08 ps), and a step that small over the whole window of every RLC run would cost far more than the CI budget holds. That test stands in ``signoff/pending`` as a listed miss, and RLC rows of that kind carry an error of that size in the reference.

A failed run names its batch and the pairs whose measurements failed. A batch whose run fails, in ngspice or at the rail check, is split, and each of its pairs runs alone in a session of its own with the same settings. Only a pair that fails alone is failed, and then the step stops, naming it, and nothing of the step is written. No value of the failed batch run is kept. The retries are printed and listed in ``retries.csv`` beside the table, with the batch, its reason and how each pair ended alone. The run report ``runs.csv`` beside the table gives the accepted and rejected time points and the smallest step of every run. Results are cached as the library's are, under the rendered deck with every altered value, so a second run simulates nothing, and a batch is keyed by its members.

CI runs the gate's reference of every held-out net and of the tuning nets that the kit table names for the stage check and the faults (``--ci-sample``), and the physical reference of two held-out trees per kit (``physical_sample`` in the kit table). ``make reference`` runs every net of every split with both kinds of sink and writes the receiver share into :doc:`results`.

Crosstalk reference
-------------------

``python -m kozeff crosstalk --kit KIT`` simulates every stage driver of the kit as the victim of every committed coupled group (see :doc:`nets`) and writes ``coupled.csv``, ``coupled_skew.csv``, ``coupled_alignments.csv`` and the run report ``coupled_runs.csv`` to ``build/reference/KIT/CORNER``. A deck (``decks/coupled.sp``, ``decks/coupled_pair.sp``, ``decks/node.meas``) holds the model lines and cell netlist, one PWL source per input pin of the victim driver and of each aggressor driver, and one block per pair: the victim driver, the aggressor drivers, every net of the group exactly as its SPEF gives it, the coupling capacitors between them, and a capacitor for every receiver pin of every net, set by ``alter`` to the pin's capacitance for the edge that reaches it. A quiet aggressor's receivers take the edge whose rail its driver holds.

Aggressors
~~~~~~~~~~

Every run puts all aggressors of a group in one of three settings. A quiet aggressor's input is static, so its output sits at a rail through its driver's transistors. It holds the rail that the victim's output leaves, where a same-way aggressor would have stayed had it not switched, so its node moves with the victim through the coupling and is pulled back by its own driver. It is not ground. A same-way aggressor's output switches in the direction of the victim's output, and an opposite-way aggressor's in the other. A switching aggressor's input is the library's straight ramp, and its 50% point lies at the victim input's 50% point, or a skew after it in the sweep below. The earlier of the two ramps starts at 50 ps.

The aggressor drivers are a strong and a weak driver of the kit, each switching through its first arc and side state, and every group is run with each of them, the strong and the weak one being pairs of their own.

.. list-table::
   :header-rows: 1

   * - kit
     - strong
     - weak
   * - sky130
     - sky130_fd_sc_hd__buf_16
     - sky130_fd_sc_hd__clkinv_4 (A)
   * - sg13g2
     - sg13g2_buf_16
     - sg13g2_nor2_1 (A, with B at 0)

The strong drivers are the kits' strongest buffers, whose fast edges move a victim most, and whose holds (180 to 470 ohm on sky130 and 130 to 180 ohm on sg13g2, from the load slope of the slew tables at an input slew of 80 ps and loads of 100 to 250 fF) come closest to ground. The weak drivers hold their rail through 1.2 kohm (sky130_fd_sc_hd__clkinv_4, both edges) and 2.1 to 5.8 kohm (sg13g2_nor2_1, falling and rising). On sky130, sky130_fd_sc_hd__a21oi_2 would hold a rising output through 7.5 kohm (two p-channel devices in series from A1). Every run's window covers the slowest driver of its batch, and with it the window of every run grew three to four times: five runs of sky130_heldout_coupled_4006 with the clkinv_4 victim took 41.4 s of ngspice CPU against 12.3 s with sky130_fd_sc_hd__clkinv_4 as the weak aggressor. sky130_fd_sc_hd__clkinv_4 is still three to seven times weaker than sky130_fd_sc_hd__buf_16, and sg13g2_nor2_1 keeps a weak driver with unequal edges in the set.

Every group runs every arc, side state and edge of the victim driver at the kit's middle input slew (80 ps on sky130, 100 ps on sg13g2), with the aggressors quiet, and switching the same way and the opposite way at the kit's fastest and slowest input slews (20 and 320 ps on sky130, 25 and 400 ps on sg13g2). Delay and slew are measured at the victim's driver output and at every victim sink, with the thresholds of every other run, as the first crossing of each level. A run fails by pair and node unless every victim node starts within 2% of one rail and ends within 2% of the other, and unless every aggressor's driver output starts and ends at the rails that its setting gives it. Every row of ``coupled.csv`` carries the coupling share of the victim's capacitance (its coupling over its ground, coupling and receiver pin capacitance for the row's edge) and the delay change against the quiet run of the same pair, victim condition and node.

Skew sweep
~~~~~~~~~~

On the held-out groups, the first arc and side state of every victim driver is also run, both edges, with the aggressors' skew swept from -2 to +2 victim input slews in steps of a quarter slew, the aligned point coming from the run above. ``coupled_skew.csv`` holds those rows, and ``coupled_alignments.csv`` gives, per pair, victim edge, setting and node, the skew of the latest victim crossing (the worst alignment) and of the earliest (the best), with equal delays going to the skew nearer zero. ``make reference`` runs the sweep, and CI does not.

Batches and time steps
~~~~~~~~~~~~~~~~~~~~~~

A batch holds the pairs of one victim driver, one split and one time-scale class of its groups, each group with the strong and with the weak aggressor driver. A group's class has three bins of the single nets' sizes: the load bin of its lightest net (its ground and pin capacitance, which the coupling of a same-way aggressor can only make lighter), the load bin of its heaviest net (ground, coupling and pins, which its driver settles once every edge is over), and the bin of the longest Elmore delay through the wires of any of its nets with the coupling grounded. The window is the end of the last input ramp, the longest table delay of the victim driver and of both aggressor drivers at the top of the heavy bin, and eight times the largest Rd of the three drivers at the top of the heavy bin plus the top of the wire bin, and 0.1 ns. The largest step is a tenth of 10 ps plus the fastest table slew of the three drivers into half the bottom of the light bin. Both aggressor drivers of the kit enter every run, so the settings follow from the class and the run alone, and a pair runs alike in every batch. ``tests/test_crosstalk.py`` works both settings by hand on a small library, and ``tests/test_crosstalk_ngspice.py`` runs sg13g2_tuning_coupled_3006 with its strong aggressors switching at the fastest slew the opposite way (victim rising) and the same way (victim falling): with a ten-times smaller largest step the delays and slews agree within 0.5% at every node (sg13g2_buf_4 victim), and the strong pair alone agrees with the same pair in its batch within 0.1% (sg13g2_nor2_1 victim).

A run's cache key holds the rendered deck, which names the aggressor drivers, and every source's points, which give the aggressors' edge, slew and skew, so every aggressor setting has its own key. Failed batches are split and retried pair by pair as on the single nets.

CI runs the held-out groups at the first corner without the sweep (``--ci-sample``), with the victim drivers and the aggressor input slews that the kit table names for it, each with its reason: sky130_fd_sc_hd__clkinv_4 with the aggressors at 20 ps alone on sky130, and sg13g2_buf_4 with the aggressors at 25 and 400 ps on sg13g2. :doc:`results` gives the sample's time.

Stage model
-----------

``python -m kozeff stage --kit KIT`` models every row of the gate's reference table and writes ``build/stage/KIT/CORNER/stage.csv``. A row is one driver, input pin, side state, input edge and input slew on one net, and the model gives delay and slew at the driver output and at every sink (``src/kozeff/ceff.py`` and ``src/kozeff/stage.py``).

1. The net with the receivers' pin capacitances for the timed edge is reduced to a pi model from its admittance moments y1, y2 and y3 (C2 at the driver, R, C1 behind it), as :doc:`models` describes.
2. The driver is a saturated ramp from 0 to 1, starting at t0 and lasting dt, behind a resistance Rd, with time zero at the input's 50% point. Rd is the driver's tail resistance, read from the library's CCS output current vectors of the arc, side state and output edge at the row's input slew: each vector is integrated into its own load, and the load slope of its 50% to 90% time between 100 fF and 150 fF, divided by ln 5, is Rd (``ccs.tail_resistance``). At a capacitance C, dt is found by a root search so that the ramp behind Rd into C has the table's 20% to 80% slew S(C), and t0 so that its 50% point falls at the table's delay D(C). A table slew below Rd C ln 4 has no ramp and stops the row by name.
3. Ceff is the capacitance C at which the pi load and C, each behind Rd and driven by the unsaturated ramp t/dt of the driver fitted at C, have drawn the same charge at the end of the window T = min(S(C)/0.6, 1.4 dt). This is the charge window of OpenSTA's DmpCeff delay calculator (its ``ipiIceff`` equation, after "Performance computation for precharacterized CMOS gates with RC loads" by Dartu, Menezes and Pileggi, equations 13 and 14). The pi load's charge comes from its exact two-node solution and the single capacitance's from the closed form C (T - Rd C (1 - exp(-T / (Rd C)))). Ceff is the root of the difference, found by Brent's method between C2 and Ctotal to a relative tolerance of 1e-4 in at most 50 passes. A bracket whose ends have the same sign, a search that does not settle and a capacitance where no ramp fits each stop the row by name. Nothing stands in for a failed search, neither Ctotal nor the table.
4. The driver output's delay is D(Ceff). The ramp fitted at Ceff drives the whole net through Rd, which enters G as a resistor from the source to the driver pin. The first four moments of every node, the driver pin included, give a two-pole model (one pole where the fit is unstable, recorded in ``fit_order`` and ``fallback``). The driver output's slew and the delay and slew of every sink are read from these responses to the saturated ramp.

The slew slope that the first release used for Rd sees only the span from 20% to 80% of the swing. ngspice waveforms of the worst tuning rows of that model (a probe on the tuning nets alone) showed that the output stage delivers a nearly constant current from about 15% to 65% of the swing and then behaves as a resistance of 0.5 to 0.7 times the slew-slope Rd. The slope overstated the resistance that charges the far capacitance, so the model's driver output was early at 50% and slow in its tail. The tail resistance is read where that resistance acts, after the 50% point. The 50% to 90% span matches the ln 5 of a single pole between those points, and the two loads are those of the probe's lumped-load runs. Either change alone leaves tuning rows over the bound. With the tail resistance and the first release's Ceff (the average current up to the 50% point) 122 sky130 and 26 sg13g2 tuning rows missed, and with the slew-slope Rd and the DmpCeff window 238 and 257 (runs of the stage model, ``stage.evaluate``, on the tuning rows with the variant in place). The probe also found that two values of Ceff (one to the 50% point, one to the 80% point) and any constant scale of Rd did not help.

The shipped-library run (``--shipped``) keeps the slew-slope Rd (the load slope of the slew table from Ceff less 10% to Ceff plus 10%, divided by ln 4), since the kits' shipped libraries carry no CCS vectors at these corners. Every other step is the same, and the run is reported, not gated.

.. list-table::
   :header-rows: 1

   * - constant
     - value
     - how it was chosen
   * - tail loads
     - 100 fF and 150 fF
     - the loads of the probe's lumped-load runs, inside the load index of every stage driver; fixed before the first run of this model
   * - charge window
     - min(S(Ceff)/0.6, 1.4 dt)
     - OpenSTA's DmpCeff, taken as it is
   * - Ceff tolerance and largest count
     - 1e-4 of Ceff, 50 passes
     - fixed before the first run; every tuning row settles in at most 8 passes
   * - driver-output delay
     - D(Ceff), the table at Ceff
     - as DmpCeff reports it. With the second step's delay there instead, four more sky130 tuning rows (sky130_fd_sc_hd__buf_8 output rise) and one sg13g2 row went over the bound.

The model was run on the tuning rows (1,152 of them, every driver, arc, state, edge and reference slew on the twelve tuning nets of each kit) before any held-out row was read. ``python -m kozeff stage --kit KIT`` prints the count per split:

.. list-table::
   :header-rows: 1

   * - rows over 5% or 2 ps
     - sky130
     - sg13g2
   * - first release (slew-slope Rd, average current to 50%), tuning nets
     - 149 of 504
     - 148 of 648
   * - tail resistance and DmpCeff window, tuning nets
     - 24 of 504, all sky130_fd_sc_hd__buf_8 output fall
     - 0 of 648
   * - tail resistance and DmpCeff window, held-out nets
     - 25 of 504, all sky130_fd_sc_hd__buf_8 output fall
     - 0 of 648

The pull-down of sky130_fd_sc_hd__buf_8 stays close to an ideal current source up to about 75% of the swing, and no single linear Rd serves both its driver-output slew (which needs about 287 ohm) and its far sinks (about 226 ohm). The model's edge at its driver output is too fast there, by up to 20.3% in slew on the tuning nets and 14.3% on the held-out nets, so that arc and edge stands in ``signoff/pending`` with its error (see Current-limited output stages). Every other arc and edge of both kits is claimed.

The check reads the gate's reference rows of the held-out gated nets. Every ladder and tree net is gated for every driver, whatever the ratio of its wire resistance to Rd. For every driver, pin, state, edge and input slew the worst error of delay and of slew over the driver output and every sink must be within 5% of the ngspice value or 2 ps, whichever is larger. Claims are made per driver, input pin and output edge (design review R20). The check prints the worst of each quantity per arc and output edge for the tuning and held-out nets, and the open row of every arc and edge that misses. It fails when a claimed arc and edge misses, that is when it is not listed in ``signoff/pending`` as ``kozeff:stage-model:DRIVER:PIN:EDGE`` (EDGE being the output edge), when a listed arc and edge no longer misses, when a listed stage row names no input pin and output edge of a stage driver, when a gated Ceff falls outside the stage load range of the library (see Index and interpolation budget), or when the rows it needs are missing. The column ``outside_range`` of ``stage.csv`` marks every row whose Ceff lies outside that range, gated or not. The beyond nets are run through the same model and reported. A beyond net on which any driver misses must stand in the list as ``kozeff:stage-model:beyond:NET``, and a row that no longer misses must go. The physical reference is compared with the receiver model (see Receiver model).

The rows are modelled in worker processes forked from the step (``--workers``, else ``WORKERS``, else the cores that the process may use). Each worker takes a chunk of rows in their sorted order, and the chunks' results are joined in that order, so the written tables have the same bytes for any count of workers and a failure names the first failing row. The step prints the wall time, the CPU seconds of the step and its workers, and the rows per CPU second of each model run.

``python -m kozeff stage-row`` checks one driver, arc, state, edge and slew on one net the same way. It takes the rows from the reference table where the table holds them and otherwise simulates that one pair, and it fails with the words ``out of tolerance on NET`` when a node misses. The planted faults of the stage model run through it (see :doc:`results`).

On one far-end tuning net per kit (``linear_net`` in the kit table) the check also runs the model's linear circuit (the fitted ramp, Rd and the RC tree with its pin loads) in ngspice and prints how far the two-pole responses are from it, which is the two-pole share of the error. At the driver output that comparison uses the two-pole delay, not the table's.

Ceff is compared with a second calculation in ngspice (``tests/test_stage_ngspice.py``). The unsaturated ramp behind Rd drives the pi load and single capacitances of Ceff, Ceff/2, 2 Ceff and Ctotal, and the charges that ngspice integrates up to the window must agree within 1% for Ceff and differ by more than 10% for each of the others. ``tests/test_ceff.py`` works t0 and dt at one table point by hand, behind the slew slope and behind a tail resistance, and holds the pi load's charge to an explicit step-by-step integration of its two node equations.

Current-limited output stages
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the slow and fast corners the model misses on more arcs: sky130_fd_sc_hd__buf_8 A with the output falling at every sky130 corner, sky130_fd_sc_hd__clkinv_4 A at ff_n40C_1v95 and sg13g2_buf_4 A falling at fast_1p32V_m40C, each with a driver-output or sink slew that is too fast. Three driver models were studied for these arcs on the tuning rows of every corner alone (``python -m kozeff reference --kit KIT --corner CORNER --splits tuning --physical none``), each in place of ``stage.model`` for every driver, with ``stage.evaluate`` on the 504 sky130 and 648 sg13g2 tuning groups. This section was written before the held-out check of the study ran.

1. Current limit. The source is the saturated ramp behind Rd, but the current that it delivers never exceeds Imax, the largest current of the edge's sign in the arc's CCS vectors, read bilinearly in input slew and load at the row's input slew and at the capacitance being fitted. (t0, dt) is fitted to D(C) and S(C) with the limit in place, the charge balance drives both loads with the limited unsaturated ramp, and the second step drives the net with the limited ramp fitted at Ceff. Variant 1b is the same with the charge balance left without the limit.
2. CCS vector. The vector at the row's input slew and at Ceff drives the pi load as a current source up to its end, and the source is the rail behind Rd after it. The vector is interpolated from its four neighbours on the grid through the times at which each reaches fixed shares of the swing (0% to 98% in steps of 1%) on its own load. Ceff is found as before.
3. Two resistances. The driver-output slew comes from the whole model run again with Rd the load slope of the vectors' 20% to 80% time between the two tail loads, divided by ln 4. Delays and sink slews are those of the tail-resistance model.

Every phase of the limited driver is linear with an input that is affine in time, so the pi load is solved in closed form phase by phase, through the eigenvectors of its two node equations. The current-source phase has a zero eigenvalue, which is taken by its series. A switch is found on 256 points of its phase and refined by Brent's method. The node models keep Rd in G, and the driver is replaced by the source behind Rd that draws the same current into the pi load, which is v_near + Rd i and equals the ramp wherever the limit does not hold. It is sampled at 64 equal steps of each limited phase and at fractions of the pi load's own time constant, and each node's two-pole model is driven by the sum of the responses to its pieces. This route leaves the node models untouched, so a row whose limit never holds gets exactly the values of the tail-resistance model. On the worst buf_8 tuning row, 16 and 512 steps moved no delay or slew by more than 0.002 ps. Candidate 2 drives the node models the same way, with the pi load under the vector's current.

The table gives, per corner and arc, the tuning groups over 5% or 2 ps, the worst delay and the worst slew (by share of the bound), and the rows that stop because no ramp fits. In all, the tail-resistance model has 24, 5 and 31 sky130 groups over the bound at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, and 0, 0 and 4 sg13g2 groups at typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C. Candidate 1 has 166, 152, 166, 100, 26 and 188 (13 rows stopped), variant 1b 13, 15, 26, 3, 0 and 3 (12 rows stopped), candidate 2 278, 255, 290, 255, 105 and 376, and candidate 3 168, 131, 182, 110, 29 and 129.

On sky130:

.. list-table::
   :header-rows: 1

   * - corner
     - arc and output edge
     - tail resistance
     - 1, current limit
     - 1b, limit outside the balance
     - 2, CCS vector
     - 3, two resistances
   * - tt_025C_1v80
     - sky130_fd_sc_hd__a21oi_2 A1 fall
     - 0 of 36, +1.63%, -2.95%
     - 18 of 36, -23.72%, -3.57%
     - 0 of 36, +2.64%, -2.01%
     - 25 of 36, +2.56%, +59.13%
     - 18 of 36, +1.63%, +10.36%
   * - tt_025C_1v80
     - sky130_fd_sc_hd__a21oi_2 A1 rise
     - 0 of 36, +1.31%, -1.06%
     - 0 of 36, -2.75%, -2.17%
     - 0 of 36, +1.31%, -1.06%
     - 7 of 36, +1.69%, +8.83%
     - 0 of 36, +1.31%, +3.27%
   * - tt_025C_1v80
     - sky130_fd_sc_hd__a21oi_2 A2 fall
     - 0 of 36, +1.76%, -2.96%
     - 18 of 36, -22.05%, -3.56%
     - 0 of 36, +2.92%, -2.02%
     - 25 of 36, +2.32%, +58.62%
     - 18 of 36, +1.76%, +9.70%
   * - tt_025C_1v80
     - sky130_fd_sc_hd__a21oi_2 A2 rise
     - 0 of 36, +1.29%, -0.99%
     - 0 of 36, -3.03%, -2.04%
     - 0 of 36, +1.29%, -0.99%
     - 7 of 36, +2.92%, +8.37%
     - 0 of 36, +1.29%, +3.09%
   * - tt_025C_1v80
     - sky130_fd_sc_hd__a21oi_2 B1 fall
     - 0 of 108, +2.51%, -4.05%
     - 53 of 108, -34.93%, +10.36%
     - 0 of 108, +3.26%, +4.29%
     - 72 of 108, -3.76%, +52.56%
     - 59 of 108, +2.51%, +20.44%
   * - tt_025C_1v80
     - sky130_fd_sc_hd__a21oi_2 B1 rise
     - 0 of 108, +1.27%, -1.57%
     - 0 of 108, -3.71%, -2.97%
     - 0 of 108, +1.27%, -1.57%
     - 24 of 108, +3.07%, +8.56%
     - 0 of 108, +1.27%, +3.96%
   * - tt_025C_1v80
     - sky130_fd_sc_hd__buf_8 A fall
     - 24 of 36, +1.63%, -20.32%
     - 25 of 34, +18.97%, +93.87%, 2 stop
     - 13 of 29, +4.24%, +14.70%, 7 stop
     - 30 of 36, +23.65%, +48.32%
     - 18 of 36, +1.63%, +38.78%
   * - tt_025C_1v80
     - sky130_fd_sc_hd__buf_8 A rise
     - 0 of 36, +4.45%, -3.99%
     - 18 of 36, -15.44%, +4.84%
     - 0 of 36, +4.45%, -3.66%
     - 36 of 36, +28.52%, +52.97%
     - 18 of 36, +4.45%, +20.76%
   * - tt_025C_1v80
     - sky130_fd_sc_hd__clkinv_4 A fall
     - 0 of 36, +2.98%, -4.02%
     - 18 of 36, -37.97%, +8.16%
     - 0 of 36, +4.40%, +4.38%
     - 24 of 36, +8.74%, +52.61%
     - 21 of 36, +2.98%, +24.94%
   * - tt_025C_1v80
     - sky130_fd_sc_hd__clkinv_4 A rise
     - 0 of 36, -2.63%, -4.65%
     - 16 of 36, -21.37%, +7.50%
     - 0 of 36, +3.22%, -4.65%
     - 28 of 36, +10.14%, +60.00%
     - 16 of 36, -2.63%, +16.52%
   * - ss_100C_1v60
     - sky130_fd_sc_hd__a21oi_2 A1 fall
     - 0 of 36, +1.54%, -1.69%
     - 18 of 36, -10.62%, -2.86%
     - 0 of 36, +1.85%, -1.07%
     - 20 of 36, +2.67%, +10.43%
     - 3 of 36, +1.54%, +5.42%
   * - ss_100C_1v60
     - sky130_fd_sc_hd__a21oi_2 A1 rise
     - 0 of 36, +0.93%, -0.67%
     - 0 of 36, -2.08%, -1.49%
     - 0 of 36, +0.93%, -0.64%
     - 5 of 36, +1.64%, +7.73%
     - 0 of 36, +0.93%, +2.60%
   * - ss_100C_1v60
     - sky130_fd_sc_hd__a21oi_2 A2 fall
     - 0 of 36, +1.47%, -1.68%
     - 17 of 36, -10.67%, -2.82%
     - 0 of 36, +1.92%, -1.05%
     - 21 of 36, +2.48%, +10.91%
     - 3 of 36, +1.47%, +5.42%
   * - ss_100C_1v60
     - sky130_fd_sc_hd__a21oi_2 A2 rise
     - 0 of 36, +0.88%, -0.66%
     - 0 of 36, -2.25%, -1.41%
     - 0 of 36, +0.88%, -0.55%
     - 6 of 36, +2.69%, +7.97%
     - 0 of 36, +0.88%, +2.46%
   * - ss_100C_1v60
     - sky130_fd_sc_hd__a21oi_2 B1 fall
     - 0 of 108, +1.47%, -3.75%
     - 47 of 108, -19.20%, -5.43%
     - 0 of 108, +1.95%, -3.65%
     - 72 of 108, +1.83%, +52.86%
     - 54 of 108, +1.47%, +12.88%
   * - ss_100C_1v60
     - sky130_fd_sc_hd__a21oi_2 B1 rise
     - 0 of 108, +1.17%, -0.97%
     - 0 of 108, -2.67%, -2.02%
     - 0 of 108, +1.17%, -0.96%
     - 15 of 108, +2.85%, +8.73%
     - 0 of 108, +1.17%, +3.27%
   * - ss_100C_1v60
     - sky130_fd_sc_hd__buf_8 A fall
     - 5 of 36, +1.30%, -6.85%
     - 25 of 36, -15.55%, +31.98%
     - 15 of 36, +4.35%, +6.54%
     - 30 of 36, +26.78%, +57.54%
     - 18 of 36, +1.30%, +29.69%
   * - ss_100C_1v60
     - sky130_fd_sc_hd__buf_8 A rise
     - 0 of 36, +2.41%, -3.81%
     - 18 of 36, -17.92%, -5.04%
     - 0 of 36, +2.41%, -3.43%
     - 36 of 36, +5.40%, +60.41%
     - 18 of 36, +2.41%, +14.29%
   * - ss_100C_1v60
     - sky130_fd_sc_hd__clkinv_4 A fall
     - 0 of 36, +1.62%, -3.53%
     - 14 of 36, -18.69%, -5.46%
     - 0 of 36, +2.07%, -3.31%
     - 22 of 36, +1.73%, +52.77%
     - 18 of 36, +1.62%, +12.90%
   * - ss_100C_1v60
     - sky130_fd_sc_hd__clkinv_4 A rise
     - 0 of 36, +1.38%, -4.03%
     - 13 of 36, -15.08%, -5.69%
     - 0 of 36, +1.61%, -4.03%
     - 28 of 36, -2.02%, +59.17%
     - 17 of 36, +1.38%, +10.90%
   * - ff_n40C_1v95
     - sky130_fd_sc_hd__a21oi_2 A1 fall
     - 0 of 36, +2.52%, -2.87%
     - 18 of 36, -38.06%, +5.86%
     - 0 of 36, +3.38%, +2.47%
     - 27 of 36, +2.46%, +60.63%
     - 18 of 36, +2.52%, +14.55%
   * - ff_n40C_1v95
     - sky130_fd_sc_hd__a21oi_2 A1 rise
     - 0 of 36, +0.96%, -1.38%
     - 0 of 36, -3.45%, -2.71%
     - 0 of 36, +0.96%, -1.38%
     - 8 of 36, +1.71%, +8.43%
     - 0 of 36, +0.96%, +3.59%
   * - ff_n40C_1v95
     - sky130_fd_sc_hd__a21oi_2 A2 fall
     - 0 of 36, +2.44%, -2.89%
     - 20 of 36, -38.46%, +7.13%
     - 0 of 36, +4.07%, +3.00%
     - 27 of 36, +2.29%, +57.33%
     - 18 of 36, +2.44%, +14.39%
   * - ff_n40C_1v95
     - sky130_fd_sc_hd__a21oi_2 A2 rise
     - 0 of 36, +0.83%, -1.31%
     - 0 of 36, -3.45%, -2.57%
     - 0 of 36, +0.83%, -1.28%
     - 8 of 36, +3.09%, +8.14%
     - 0 of 36, +0.83%, +3.35%
   * - ff_n40C_1v95
     - sky130_fd_sc_hd__a21oi_2 B1 fall
     - 0 of 108, -3.77%, -3.92%
     - 49 of 108, -34.60%, +8.69%
     - 2 of 108, +4.21%, +5.88%
     - 68 of 108, +20.07%, +44.53%
     - 68 of 108, -3.77%, +33.93%
   * - ff_n40C_1v95
     - sky130_fd_sc_hd__a21oi_2 B1 rise
     - 0 of 108, +1.10%, -2.03%
     - 1 of 108, -5.08%, -3.54%
     - 0 of 108, +1.10%, -2.03%
     - 37 of 108, +3.03%, +10.13%
     - 0 of 108, +1.10%, +4.40%
   * - ff_n40C_1v95
     - sky130_fd_sc_hd__buf_8 A fall
     - 24 of 36, +2.24%, -22.12%
     - 26 of 35, +19.10%, +123.20%, 1 stop
     - 20 of 36, +5.86%, +18.08%
     - 29 of 36, +15.25%, +41.30%
     - 19 of 36, +2.24%, +26.50%
   * - ff_n40C_1v95
     - sky130_fd_sc_hd__buf_8 A rise
     - 0 of 36, +4.98%, -3.80%
     - 19 of 36, -20.74%, +6.50%
     - 0 of 36, +4.98%, -3.75%
     - 34 of 36, +31.90%, +68.36%
     - 19 of 36, +4.98%, +26.10%
   * - ff_n40C_1v95
     - sky130_fd_sc_hd__clkinv_4 A fall
     - 7 of 36, -4.31%, -7.83%
     - 16 of 36, -31.15%, +12.31%
     - 4 of 36, +4.76%, +7.82%
     - 26 of 36, +25.32%, +43.71%
     - 23 of 36, -4.31%, +40.07%
   * - ff_n40C_1v95
     - sky130_fd_sc_hd__clkinv_4 A rise
     - 0 of 36, -3.87%, -4.43%
     - 17 of 36, -21.87%, +7.99%
     - 0 of 36, -3.87%, -4.43%
     - 26 of 36, +22.88%, +55.75%
     - 17 of 36, -3.87%, +20.07%

On sg13g2:

.. list-table::
   :header-rows: 1

   * - corner
     - arc and output edge
     - tail resistance
     - 1, current limit
     - 1b, limit outside the balance
     - 2, CCS vector
     - 3, two resistances
   * - typ_1p20V_25C
     - sg13g2_buf_4 A fall
     - 0 of 36, +3.65%, +3.82%
     - 17 of 34, -15.32%, +11.25%, 2 stop
     - 3 of 35, +3.65%, +5.62%, 1 stop
     - 27 of 36, +16.27%, +49.73%
     - 18 of 36, +3.65%, +27.84%
   * - typ_1p20V_25C
     - sg13g2_buf_4 A rise
     - 0 of 36, +2.91%, -2.44%
     - 15 of 36, -13.87%, -3.11%
     - 0 of 36, +2.91%, -1.91%
     - 30 of 36, +9.59%, +64.97%
     - 18 of 36, +2.91%, +13.97%
   * - typ_1p20V_25C
     - sg13g2_mux2_1 A0 fall
     - 0 of 72, +1.25%, -2.37%
     - 18 of 72, -9.50%, -3.77%
     - 0 of 72, +1.42%, -1.91%
     - 29 of 72, +1.79%, +15.28%
     - 18 of 72, +1.25%, +7.10%
   * - typ_1p20V_25C
     - sg13g2_mux2_1 A0 rise
     - 0 of 72, +1.03%, -1.98%
     - 0 of 72, -3.77%, -3.36%
     - 0 of 72, +1.03%, -1.98%
     - 23 of 72, -3.90%, +10.79%
     - 0 of 72, +1.03%, +3.83%
   * - typ_1p20V_25C
     - sg13g2_mux2_1 A1 fall
     - 0 of 72, +1.25%, -2.37%
     - 18 of 72, -9.49%, -3.77%
     - 0 of 72, +1.42%, -1.90%
     - 29 of 72, +1.79%, +15.31%
     - 18 of 72, +1.25%, +7.10%
   * - typ_1p20V_25C
     - sg13g2_mux2_1 A1 rise
     - 0 of 72, +1.03%, -1.98%
     - 0 of 72, -3.76%, -3.36%
     - 0 of 72, +1.03%, -1.98%
     - 23 of 72, -3.98%, +10.79%
     - 0 of 72, +1.03%, +3.82%
   * - typ_1p20V_25C
     - sg13g2_mux2_1 S fall
     - 0 of 72, +1.29%, -2.46%
     - 17 of 72, -8.33%, -3.81%
     - 0 of 72, +1.38%, -1.92%
     - 30 of 72, +1.53%, +14.44%
     - 18 of 72, +1.29%, +7.03%
   * - typ_1p20V_25C
     - sg13g2_mux2_1 S rise
     - 0 of 72, +1.03%, -1.98%
     - 0 of 72, -3.67%, -3.22%
     - 0 of 72, +1.03%, -1.98%
     - 27 of 72, -7.50%, +10.62%
     - 0 of 72, +1.03%, +3.85%
   * - typ_1p20V_25C
     - sg13g2_nor2_1 A fall
     - 0 of 36, +1.18%, -2.55%
     - 8 of 36, -9.01%, -4.15%
     - 0 of 36, +1.25%, -2.37%
     - 17 of 36, -5.08%, +15.61%
     - 9 of 36, +1.18%, +7.15%
   * - typ_1p20V_25C
     - sg13g2_nor2_1 A rise
     - 0 of 36, +0.88%, -0.77%
     - 0 of 36, -2.68%, -1.69%
     - 0 of 36, +0.88%, -0.77%
     - 2 of 36, -2.64%, +7.43%
     - 0 of 36, +0.88%, +2.50%
   * - typ_1p20V_25C
     - sg13g2_nor2_1 B fall
     - 0 of 36, +1.16%, -2.62%
     - 7 of 36, -8.86%, -4.27%
     - 0 of 36, +1.17%, -2.56%
     - 16 of 36, -5.73%, +15.34%
     - 11 of 36, +1.16%, +7.37%
   * - typ_1p20V_25C
     - sg13g2_nor2_1 B rise
     - 0 of 36, +0.88%, +0.67%
     - 0 of 36, -2.82%, -1.67%
     - 0 of 36, +0.88%, +0.67%
     - 2 of 36, -3.84%, +7.77%
     - 0 of 36, +0.88%, +2.57%
   * - slow_1p08V_125C
     - sg13g2_buf_4 A fall
     - 0 of 36, +1.49%, -2.82%
     - 15 of 29, -19.57%, +8.29%, 7 stop
     - 0 of 33, +1.81%, +3.12%, 3 stop
     - 27 of 36, -2.29%, +48.09%
     - 18 of 36, +1.49%, +16.07%
   * - slow_1p08V_125C
     - sg13g2_buf_4 A rise
     - 0 of 36, -0.93%, -2.86%
     - 11 of 36, -11.21%, -4.24%
     - 0 of 36, -0.80%, -2.74%
     - 30 of 36, -2.12%, +57.37%
     - 9 of 36, -0.93%, +8.61%
   * - slow_1p08V_125C
     - sg13g2_mux2_1 A0 fall
     - 0 of 72, +1.05%, -1.41%
     - 0 of 72, -4.31%, -2.50%
     - 0 of 72, +1.05%, -1.20%
     - 6 of 72, +1.83%, +6.16%
     - 0 of 72, +1.05%, +4.88%
   * - slow_1p08V_125C
     - sg13g2_mux2_1 A0 rise
     - 0 of 72, +0.74%, -1.18%
     - 0 of 72, -2.25%, -2.01%
     - 0 of 72, +0.74%, -1.18%
     - 6 of 72, +1.66%, +7.89%
     - 0 of 72, +0.74%, +3.00%
   * - slow_1p08V_125C
     - sg13g2_mux2_1 A1 fall
     - 0 of 72, +1.05%, -1.41%
     - 0 of 72, -4.31%, -2.50%
     - 0 of 72, +1.05%, -1.20%
     - 6 of 72, +1.83%, +6.15%
     - 0 of 72, +1.05%, +4.88%
   * - slow_1p08V_125C
     - sg13g2_mux2_1 A1 rise
     - 0 of 72, +0.75%, -1.19%
     - 0 of 72, -2.24%, -2.01%
     - 0 of 72, +0.75%, -1.19%
     - 6 of 72, +1.66%, +7.87%
     - 0 of 72, +0.75%, +3.00%
   * - slow_1p08V_125C
     - sg13g2_mux2_1 S fall
     - 0 of 72, +1.14%, -1.41%
     - 0 of 72, -3.82%, -2.52%
     - 0 of 72, +1.14%, -1.17%
     - 6 of 72, +1.61%, +6.51%
     - 0 of 72, +1.14%, +4.87%
   * - slow_1p08V_125C
     - sg13g2_mux2_1 S rise
     - 0 of 72, +1.38%, -1.19%
     - 0 of 72, -1.85%, -1.92%
     - 0 of 72, +1.38%, -1.19%
     - 6 of 72, +1.89%, +7.46%
     - 0 of 72, +1.38%, +2.97%
   * - slow_1p08V_125C
     - sg13g2_nor2_1 A fall
     - 0 of 36, +1.06%, -1.40%
     - 0 of 35, -4.35%, -2.49%, 1 stop
     - 0 of 35, +1.06%, -1.33%, 1 stop
     - 3 of 36, -4.82%, +7.13%
     - 0 of 36, +1.06%, +4.93%
   * - slow_1p08V_125C
     - sg13g2_nor2_1 A rise
     - 0 of 36, +0.72%, -0.44%
     - 0 of 36, -1.23%, -1.09%
     - 0 of 36, +0.72%, -0.42%
     - 3 of 36, +2.10%, +5.71%
     - 0 of 36, +0.72%, +1.90%
   * - slow_1p08V_125C
     - sg13g2_nor2_1 B fall
     - 0 of 36, +1.07%, -1.45%
     - 0 of 36, -4.22%, -2.55%
     - 0 of 36, +1.07%, -1.43%
     - 4 of 36, -5.49%, +7.23%
     - 2 of 36, +1.07%, +5.19%
   * - slow_1p08V_125C
     - sg13g2_nor2_1 B rise
     - 0 of 36, +0.68%, +0.51%
     - 0 of 36, -1.63%, -1.04%
     - 0 of 36, +0.68%, +0.51%
     - 2 of 36, -2.94%, +5.66%
     - 0 of 36, +0.68%, +1.92%
   * - fast_1p32V_m40C
     - sg13g2_buf_4 A fall
     - 4 of 36, +4.70%, -5.67%
     - 19 of 36, -15.08%, +18.58%
     - 3 of 36, +4.70%, +5.38%
     - 25 of 36, +34.28%, +48.51%
     - 17 of 36, +4.70%, +38.05%
   * - fast_1p32V_m40C
     - sg13g2_buf_4 A rise
     - 0 of 36, +4.66%, -2.75%
     - 13 of 36, -10.92%, +4.66%
     - 0 of 36, +4.66%, +2.40%
     - 29 of 36, +52.56%, +57.36%
     - 16 of 36, +4.66%, +21.19%
   * - fast_1p32V_m40C
     - sg13g2_mux2_1 A0 fall
     - 0 of 72, +1.00%, -2.79%
     - 30 of 72, -14.89%, -4.53%
     - 0 of 72, +1.14%, -2.43%
     - 45 of 72, +1.71%, +51.03%
     - 24 of 72, +1.00%, +8.96%
   * - fast_1p32V_m40C
     - sg13g2_mux2_1 A0 rise
     - 0 of 72, -0.91%, -3.00%
     - 18 of 72, -8.84%, -5.12%
     - 0 of 72, -0.91%, -3.00%
     - 43 of 72, +1.77%, +38.37%
     - 1 of 72, -0.91%, +5.02%
   * - fast_1p32V_m40C
     - sg13g2_mux2_1 A1 fall
     - 0 of 72, +1.00%, -2.79%
     - 30 of 72, -14.87%, -4.52%
     - 0 of 72, +1.14%, -2.43%
     - 45 of 72, +1.71%, +51.03%
     - 24 of 72, +1.00%, +8.95%
   * - fast_1p32V_m40C
     - sg13g2_mux2_1 A1 rise
     - 0 of 72, -0.91%, -3.01%
     - 18 of 72, -8.83%, -5.12%
     - 0 of 72, -0.91%, -3.01%
     - 43 of 72, +1.78%, +38.39%
     - 1 of 72, -0.91%, +5.02%
   * - fast_1p32V_m40C
     - sg13g2_mux2_1 S fall
     - 0 of 72, +1.15%, -2.90%
     - 24 of 72, -12.89%, -4.69%
     - 0 of 72, +1.16%, -2.56%
     - 42 of 72, +1.41%, +50.78%
     - 24 of 72, +1.15%, +8.75%
   * - fast_1p32V_m40C
     - sg13g2_mux2_1 S rise
     - 0 of 72, -0.86%, -3.06%
     - 15 of 72, -8.28%, -5.13%
     - 0 of 72, -0.86%, -3.06%
     - 41 of 72, +1.62%, +37.35%
     - 0 of 72, -0.86%, +4.92%
   * - fast_1p32V_m40C
     - sg13g2_nor2_1 A fall
     - 0 of 36, +1.65%, -3.31%
     - 9 of 36, -11.92%, -5.27%
     - 0 of 36, +2.11%, -3.23%
     - 21 of 36, -5.39%, +56.32%
     - 11 of 36, +1.65%, +8.99%
   * - fast_1p32V_m40C
     - sg13g2_nor2_1 A rise
     - 0 of 36, +1.02%, -1.28%
     - 2 of 36, -6.43%, -2.73%
     - 0 of 36, +1.02%, -1.28%
     - 11 of 36, -3.77%, +8.46%
     - 0 of 36, +1.02%, +3.37%
   * - fast_1p32V_m40C
     - sg13g2_nor2_1 B fall
     - 0 of 36, +1.65%, -3.45%
     - 9 of 36, -11.67%, -5.49%
     - 0 of 36, +2.09%, -3.41%
     - 21 of 36, -6.05%, +55.92%
     - 11 of 36, +1.65%, +9.25%
   * - fast_1p32V_m40C
     - sg13g2_nor2_1 B rise
     - 0 of 36, +1.01%, -1.29%
     - 1 of 36, -5.97%, -2.75%
     - 0 of 36, +1.01%, -1.29%
     - 10 of 36, -3.73%, +8.17%
     - 0 of 36, +1.01%, +3.39%

No candidate is taken, and the stage check keeps the tail-resistance model. A candidate had to remove the listed arcs' tuning misses at every corner without moving a claimed arc past the bound, and none does.

- Candidate 1 moves claimed arcs of every driver past the bound, mostly at the driver output (sky130_fd_sc_hd__a21oi_2 B1 with the output falling, 53 of 108 groups at tt_025C_1v80, delay -34.9%). While both loads of the charge balance are held at the same current they draw the same charge, so the balance no longer tells them apart, and Ceff falls toward C2.
- Variant 1b keeps every claimed arc within the bound at tt_025C_1v80 and ss_100C_1v60, but it turns the buf_8 misses from too fast to too slow (slew +14.7% at tt_025C_1v80, +18.1% at ff_n40C_1v95), moves sky130_fd_sc_hd__a21oi_2 B1 fall past the bound at ff_n40C_1v95 and sg13g2_buf_4 A fall at typ_1p20V_25C, leaves sky130_fd_sc_hd__clkinv_4 A fall at ff_n40C_1v95 and sg13g2_buf_4 A fall at fast_1p32V_m40C over it, and stops 12 rows where the table's slew at a load is below what the limited current allows, so no ramp fits. Five of them are rows of claimed arcs (sg13g2_buf_4 A fall at typ_1p20V_25C and slow_1p08V_125C, sg13g2_nor2_1 A rise at slow_1p08V_125C).
- Candidate 2 makes the slews of every arc too large, by 6% to 68% at the worst row of each arc and corner. The vector at Ceff carries the charge of Ceff, so the pi load has reached only about Ceff/Ctotal of the swing when the vector ends, and the rest charges through Rd.
- Candidate 3 makes every driver-output slew too large. The slew-slope resistance of the vectors is 23% to 42% above the tail resistance for every driver (362 ohm against 262 ohm for buf_8 falling at tt_025C_1v80), while the tail-resistance model already keeps the driver-output slews of every claimed arc within the bound.

A current limit read from the vectors cannot serve because the peak of a buffer's vector is set by its load, not by its output stage. The pull-down of sky130_fd_sc_hd__buf_8 peaks at 0.65 mA into 10.4 fF, 1.16 mA into 28.7 fF and 2.04 mA into 218 fF at every input slew of its grid from 5 ps to 130 ps, since its gate follows the first stage's edge. An ngspice run of the worst tuning row, buf_8 A fall at 80 ps on sky130_tuning_ladder_far_1010 at tt_025C_1v80 (its gate-reference deck with a 0 V source in series with the driver output, run once for this study and not committed) shows the current rising over the whole edge, from 0.81 mA at 20% of the swing to a peak of 1.50 mA at 70%. The vectors give 1.29 mA at the row's Ceff (41.4 fF) and 1.84 mA at its Ctotal (139.7 fF). The tail-resistance driver peaks at 1.75 mA on the pi load and reaches 80% of the swing 8 ps early, and the limit at 1.29 mA (variant 1b) reaches it 11 ps late, both on the pi load. The listed arcs therefore stay in ``signoff/pending`` with the errors of the tail-resistance model.

RLC lines
~~~~~~~~~

An RLC line goes through the same two steps, with its own pi and node models. The reference of the lines and their twins is in ``reference_rlc.csv`` (see Batches), and ``python -m kozeff stage`` models it after the RC rows, into ``build/stage/KIT/CORNER/stage_rlc.csv``, with the functions of ``src/kozeff/inductance.py``.

1. The line with its pin loads is reduced to the RLC pi of :doc:`models` (C2, then R and L in series, then C1), from y1 to y4. A pair whose moments give no RLC pi with four positive elements stops by name.
2. The charge balance drives the RLC pi through Rd. Its states are the voltage v2 on C2, the current i through R and L, and the voltage v1 on C1:

   .. list-table::
      :header-rows: 1

      * - state
        - equation
      * - v2
        - C2 dv2/dt = (u - v2) / Rd - i
      * - i
        - L di/dt = v2 - v1 - R i
      * - v1
        - C1 dv1/dt = i

   For the unit-slope ramp u = t the states are x(t) = V diag((exp(lambda t) - 1 - lambda t) / lambda^2) V^-1 b, from the eigenvalues lambda and eigenvectors V of the state matrix and its input vector b = (1 / (Rd C2), 0, 0). The eigenvalues may hold a complex pair. Any eigenvalue with a non-negative real part, a repeated eigenvalue or an element that is not positive stops the row by name. The charge of the pi is C2 v2 + C1 v1 at the end of the window. Ceff, its bracket from C2 to Ctotal, the window, the Thevenin ramp and the driver-output delay D(Ceff) are those of the RC nets.
3. The second step solves the line exactly, with Rd in G and the inductances in C, in the modified nodal form of :doc:`models`. The unknowns that store nothing (the nodes between the resistor and the inductor of a section) are eliminated, which leaves one state per capacitance and per inductor, and the ramp response of every node follows from the eigenvalues and eigenvectors of the state matrix as in step 2. Every mode is kept, complex pairs among them. A mode whose real part is not negative, a repeated mode, or a node without capacitance that no resistance fixes stops the row by name. Each level is taken at its first crossing: the response is sampled at 4001 points from the ramp's start over dt and 40 Elmore delays, and the first interval that reaches the level is refined with Brent's method. The reference takes the same first crossing (``cross=1``), so a line that rings is measured alike on both sides. ``stage_rlc.csv`` gives the number of modes as ``fit_order``, and as the node's poles the mode that weighs most in its step response, with its conjugate.

The RLC moments and the two-pole fits with complex poles of :doc:`models` remain the net model of the bare lines in ``moments.csv``. They were the second step of the first version of this model and were replaced, because with Rd in G the four-moment fit has a pole in the right half plane at every node of the sky130 lines (2304 of 2304 node rows at the first corner) and at 2873 of the 2880 of sg13g2. The pole comes with a zero at nearly the same place (at the driver pin of sg13g2_rlc_tuning_5001 behind 30 ohm, a pole at +14.99 per ns and a zero at +15.03 per ns), so the node fell back to one pole from m0 and m1, which carry no inductance, and the second step did not see the line's inductance at all. A variant that fell back to two poles from m0, m1 and m2 alone kept two poles at every sink but moved the worst sink slew of sg13g2_buf_16 on sg13g2_rlc_tuning_5001 from -1.41% to -7.90% (A rising at 25 ps). A line of 3 mm has up to 122 modes. The stage step on the RLC lines and twins of the first corner took 251 CPU seconds on sky130 and 319 on sg13g2 with the exact solution, against 147 and 158 with the two-pole fits.

The line's twin takes the same exact solution, with the RC pi in its first step, so that the difference between the errors of a line and of its twin is the inductance alone. On the twins the exact solution and the RC nets' two-pole fits give the same worst held-out error of every driver and quantity at the first corner, to 0.01%.

The RLC gate takes the held-out lines, ``rlc_heldout``, with the bound of the RC gate: per corner, driver, input pin and output edge, the worst delay and slew over the driver output and every sink within 5% or 2 ps. Its claims stand apart from the RC families'. An arc and edge that misses is listed in ``signoff/pending`` as ``kozeff:stage-model:rlc:DRIVER:PIN:EDGE`` with its measured errors (``kozeff:stage-model:CORNER:rlc:DRIVER:PIN:EDGE`` at a later corner), and a miss there leaves the RC rows of the same arc as they are. A listed RLC arc that passes must go. A Ceff or input slew outside the driver table's index extrapolates the table and sets ``extrapolated``, as on the RC nets, and such rows stay gated. The weak drivers reach it on the long lines (sky130_fd_sc_hd__a21oi_2 and sky130_fd_sc_hd__clkinv_4, sg13g2_mux2_1 and sg13g2_nor2_1), and the step prints how many held-out groups carry the flag. The tuning lines, ``rlc_tuning``, are reported and chose the fault's row below. No constant of the RLC model was chosen on the held-out lines.

Every line's twin is modelled too, against the twin's own ngspice values, and reported beside the line as the worst error of each driver and quantity on the twins. The twins are not gated.

Every corner needs ``reference_rlc.csv``, and the step fails without it, except a later corner on CI's sample (``--ci-sample``), since CI runs the RLC reference at the first corner only. The step then says that the RLC gate was not run there. With ``--ci-sample`` at the first corner the RLC gate needs only the held-out groups of the kit's RLC sample of drivers (``ci_rlc_cells``, the strongest buffer), which CI runs on every held-out line, and judges those drivers' RLC rows in full. ``make stage`` gates every driver.

The step also runs a second simulation of the least damped group of the run, the one whose RLC pi behind Rd overshoots the most under a step: ngspice drives the same line from the same Thevenin ramp and Rd, and the step prints the second step's values against it at every node. At the first corner no group overshoots, and the step says so. ``tests/test_stage_ngspice.py`` runs the comparison on sg13g2_buf_16 A falling at 400 ps into sg13g2_rlc_tuning_5001 at fast_1p32V_m40C, whose RLC pi behind Rd (53.6 ohm) overshoots by 8.2%, and holds the driver output and the far sink to 1% in delay and slew. Its far sink's dominant mode is a complex pair.

``tests/test_inductance.py`` holds the RLC pi's ramp response to a numerical integration of the three state equations (with a complex pair and with three real poles) and to the RC pi as L vanishes, refuses each element that is not positive, and holds Ceff to the charge balance between C2 and Ctotal. It holds the second step on a single section behind Rd, whose transfer function has exactly two poles with a damping ratio of 0.2, to its closed-form ramp response at the first crossings, and on a ladder of four sections behind 15 ohm (ringing) and 400 ohm to the state equations of its capacitor voltages and inductor currents, stepped with matrix exponentials, within 1e-5. On an RC pi the exact solution equals the two-pole fit within 1e-7, a mode that does not decay and a node that no resistance fixes stop by name, and the twins take the exact solution. It also holds the gate's claims under their own key, a listed arc that passes, the groups that the gate lacks, and the table and data-set columns of the lines and twins.

Receiver model
~~~~~~~~~~~~~~

In the physical reference the sinks are the receivers' transistors, which draw less charge before their input reaches 50% than their pin capacitance. The stage check therefore models every group of physical rows again with each sink loaded by its receiver capacitances from kozeff's library (see Receiver capacitance), for the edge that reaches the sink, which is the driver's output edge. The two windows are taken in time order, as they were measured. Ceff and the Thevenin ramp come from the whole model (pi model, Ceff and Thevenin driver) with ``receiver_capacitance1`` at every sink, as before the windows were ordered. That ramp then drives the net through Rd with each sink at ``receiver_capacitance1`` until its own 50% crossing and at ``receiver_capacitance2`` from there on. A sink's delay and 20% point therefore fall in its first window and its 80% point in its second, and a sink that crosses 50% late sees the second capacitance of every sink that crossed before it. The driver output's delay is the table's at Ceff, as in the gate's model, and its slew is read from the same switched net.

A table is read at the sink's input slew, linearly between its points and from its first or last interval beyond them. That slew is not known before the run, so the model runs twice. The first pass reads the tables at the sink slews of the pin-capacitance model of the same group, and the second reads them at the sink slews of the first pass. The second pass gives the reported figures, and the passes are not iterated further. A row is marked in the column ``outside_range`` where a sink's table was read beyond its points in the second pass or its Ceff lies outside the kit's stage load range, and in ``extrapolated`` where the driver's tables were read beyond their index, as in the gate's rows. The gate's range check reads only the pin-capacitance rows, so the step prints how many groups of the receiver model are marked, and they are reported and never gated. The delays and slews are compared with the physical reference at the driver output and at every sink, and written to ``build/stage/KIT/CORNER/stage_receivers.csv`` in the columns of ``stage.csv``. Every row of a group carries the second pass's Ceff, Rd and ramp, ``ctotal_ff`` holds the wire and the ``receiver_capacitance1`` loads, and ``fit_order`` holds the number of nodes, which is the order of the exact solution.

A sink that changes its capacitance at its own crossing makes the net time-varying, so the two-pole node models of the second step no longer describe it after the first switch. The switched net is therefore solved exactly (``src/kozeff/switched.py``). Between two events (the start and the end of the ramp and each switch) the net is linear and time-invariant and the source is a straight piece u(t) of slope s, so the node voltages are v(t) = u(t) 1 - s m + C^-1/2 U exp(-L (t - tk)) w, where m = G^-1 C 1 holds the nodes' Elmore delays, L and U are the eigenvalues and eigenvectors of the symmetric matrix C^-1/2 G C^-1/2 with Rd in G, and w comes from the node voltages at the interval's start tk. This is the matrix exponential of the state-space system in closed form. A symmetric eigendecomposition serves because G is symmetric and C is diagonal and positive in an RC tree. The node voltages at the end of one interval start the next. A pin's capacitance is that of a nonlinear capacitor, whose voltage is continuous, so at a switch the capacitance changes and no node voltage does. Under a rising source no node voltage of an RC tree falls, whatever its capacitances, so the ends of an interval bracket the first crossing of every level in it, and a bracketed root search finds each crossing to 1e-18 s. The earliest 50% crossing among the sinks that have not switched ends the interval, and the next interval starts there with that sink's second capacitance. Sinks that cross 50% within one interval therefore switch one after the other in time order, whichever comes first, and sinks that cross together switch at the same time. The last interval runs 60 of its slowest time constants. A node without capacitance carries no state and stops the row by name. No committed ladder or tree net has one.

``tests/test_switched.py`` holds the solution to a step-by-step integration of the same net with each sink's capacitance taken from its own voltage, within 1e-6 at the 20%, 50% and 80% points of every node, for two sinks that cross in either order during the ramp and after it. With equal windows one sink behind one resistor gives the two-pole responses within 1e-8 (two poles are exact there), and through ``stage.receiver_model`` the single-capacitance stage model. A larger second window delays the sink's 80% point and leaves its 20% and 50% points unchanged, and a smaller one advances it. A missing ``receiver_capacitance1`` or ``receiver_capacitance2`` table stops the row by name.

The switched net is compared with a second calculation in ngspice. The deck holds the ramp, Rd and the RC tree, and at each sink a capacitor of ``receiver_capacitance1`` beside a B source that draws the charge (rc2 - rc1) max(v - 0.5, 0). A sink's voltage only rises, so the source adds rc2 - rc1 from the sink's own 50% crossing on, which ngspice finds by itself. ``tests/test_stage_ngspice.py`` runs it on sg13g2_nor2_1 from A (B low, input rising, 100 ps) into the tuning net sg13g2_tuning_tree_far_1003 with its five sinks, under the receiver model's second pass, and holds delay and slew at every node within 1%. The model and ngspice agreed within 0.008% in delay and 0.011% in slew there. The stage check runs the same comparison on the held-out physical group with the most sinks, the first of them in key order, and prints the worst sink delay and slew against ngspice. In the stage runs of the table below that group had six sinks at every corner, and the model was within 0.016% of ngspice in delay and 0.021% in slew at every one of them.

The windows in time order were measured against the physical reference of every tuning and held-out net at every corner of both kits (``python -m kozeff reference --kit KIT --corner CORNER --splits tuning heldout --physical all --workers 3``, then ``python -m kozeff stage --kit KIT --corner CORNER --workers 3``), beside the same stage command with the two-run model that they replace (delays from ``receiver_capacitance1`` at every sink, slews from ``receiver_capacitance2`` at every sink, each run the whole model). The table gives each driver's worst delay and slew by share of the bound over its held-out physical rows, which cover all 504 held-out groups of sky130 and 648 of sg13g2. A figure beyond 5% misses, and every miss is beyond 2 ps as well.

.. list-table::
   :header-rows: 1

   * - kit
     - corner
     - driver
     - delay, two runs
     - slew, two runs
     - delay, time order
     - slew, time order
   * - sky130
     - tt_025C_1v80
     - sky130_fd_sc_hd__a21oi_2
     - +3.32%
     - -5.31%
     - +3.32%
     - -6.20%
   * - sky130
     - tt_025C_1v80
     - sky130_fd_sc_hd__buf_8
     - +3.53%
     - -13.51%
     - +3.53%
     - -11.21%
   * - sky130
     - tt_025C_1v80
     - sky130_fd_sc_hd__clkinv_4
     - +3.93%
     - -8.06%
     - +3.93%
     - -7.53%
   * - sky130
     - ss_100C_1v60
     - sky130_fd_sc_hd__a21oi_2
     - +2.43%
     - -4.50%
     - +2.43%
     - -6.35%
   * - sky130
     - ss_100C_1v60
     - sky130_fd_sc_hd__buf_8
     - +1.75%
     - -7.11%
     - +1.75%
     - -6.81%
   * - sky130
     - ss_100C_1v60
     - sky130_fd_sc_hd__clkinv_4
     - +2.18%
     - -6.49%
     - +2.18%
     - -5.97%
   * - sky130
     - ff_n40C_1v95
     - sky130_fd_sc_hd__a21oi_2
     - +4.11%
     - -7.32%
     - +4.11%
     - -6.88%
   * - sky130
     - ff_n40C_1v95
     - sky130_fd_sc_hd__buf_8
     - +4.18%
     - -22.13%
     - +4.18%
     - -17.50%
   * - sky130
     - ff_n40C_1v95
     - sky130_fd_sc_hd__clkinv_4
     - +5.01%
     - -8.66%
     - +5.01%
     - -7.76%
   * - sg13g2
     - typ_1p20V_25C
     - sg13g2_buf_4
     - +3.25%
     - -4.81%
     - +3.25%
     - -6.29%
   * - sg13g2
     - typ_1p20V_25C
     - sg13g2_mux2_1
     - +2.06%
     - +5.14%
     - +2.07%
     - -7.18%
   * - sg13g2
     - typ_1p20V_25C
     - sg13g2_nor2_1
     - +2.14%
     - +7.29%
     - +2.15%
     - -4.41%
   * - sg13g2
     - slow_1p08V_125C
     - sg13g2_buf_4
     - +1.51%
     - -3.95%
     - +1.51%
     - -4.74%
   * - sg13g2
     - slow_1p08V_125C
     - sg13g2_mux2_1
     - +1.68%
     - +4.42%
     - +1.69%
     - -6.87%
   * - sg13g2
     - slow_1p08V_125C
     - sg13g2_nor2_1
     - +1.68%
     - +7.82%
     - +1.69%
     - -4.47%
   * - sg13g2
     - fast_1p32V_m40C
     - sg13g2_buf_4
     - +4.64%
     - +7.92%
     - +4.64%
     - -7.04%
   * - sg13g2
     - fast_1p32V_m40C
     - sg13g2_mux2_1
     - +2.06%
     - +4.29%
     - +2.08%
     - -6.96%
   * - sg13g2
     - fast_1p32V_m40C
     - sg13g2_nor2_1
     - +2.55%
     - +7.07%
     - +2.56%
     - -5.55%


The delays hardly move, because every sink's delay still falls in its first window and the ramp is the same. Every worst slew is now short. The ramp is fitted at the Ceff of the ``receiver_capacitance1`` loads, and the larger second windows slow the net only through Rd once each sink has crossed 50%, so the driver output and the sinks reach 80% sooner than with ``receiver_capacitance2`` in the whole model. sg13g2_nor2_1 comes within the bound at typ_1p20V_25C and slow_1p08V_125C. sg13g2_buf_4 at typ_1p20V_25C, sg13g2_mux2_1 at slow_1p08V_125C and fast_1p32V_m40C and sky130_fd_sc_hd__a21oi_2 at ss_100C_1v60 miss where they did not before. The driver-output slew of sky130_fd_sc_hd__buf_8 with the output falling, a current-limited stage (kozeff architecture, Current-limited output stages), stays the worst figure at every sky130 corner. The ``real-receivers`` row of each corner names the drivers that miss with the figures of the last two columns.

The step prints the worst delay and slew on the held-out physical rows per driver, input pin, output edge and node role, with receiver loads beside pin capacitances, and each driver's worst with receiver loads and whether it is within 5% or 2 ps. ``python -m kozeff histograms`` draws the receiver model's errors against the physical reference per kit and per driver (``histogram_receivers_KIT.png`` and ``histogram_receivers_DRIVER.png``).

The drivers that miss on some held-out physical row stand in the one row ``kozeff:stage-model:real-receivers`` of ``signoff/pending``, which both kits share. Its reason is ``the receiver model misses 5% or 2 ps against the physical reference on held-out nets:`` followed by one item per driver, ``DRIVER delay +X.XX% slew +Y.YY%``, with items separated by semicolons. The two figures are the driver's worst delay and slew error, by share of the bound, over its held-out physical rows. Each kit's check reads the items of its own drivers. CI runs the physical reference on two held-out trees per kit only, and on such a sample the row must name at least every driver that misses there. With the physical rows of every held-out group, as ``make reference`` and ``make stage`` give them, the row must name exactly the drivers that miss, with that run's figures. A row that names no driver or a driver that the check does not run, a garbled item and a run without held-out physical rows each fail the check.

Crosstalk models
----------------

``python -m kozeff coupled --kit KIT`` models every row of ``coupled.csv`` and ``coupled_skew.csv`` (see Crosstalk reference) with two models, the gated model and the switch-factor model beside it, and writes ``build/stage/KIT/CORNER/coupled_stage.csv`` (``src/kozeff/coupledstage.py``). A row is one victim driver, input pin, side state, input edge and input slew on one group, with one aggressor driver in one setting, and each model gives delay and slew at the victim's driver output and at every victim sink.

Coupled network
~~~~~~~~~~~~~~~

The gated model takes the whole group as one linear RC network (``src/kozeff/network.py``). It holds every net with its resistors and ground capacitors, the pin capacitance of every receiver for the edge that reaches its net, as in the reference runs, and the coupling capacitors between nets. Each net's driver is a Thevenin source at its driver pin: the victim's ramp behind its Rd, a switching aggressor's own ramp behind its own Rd, and a quiet aggressor's rail behind its Rd. Every Rd is the tail resistance of the driver's CCS vectors, as in the single-net stage model. A quiet aggressor takes the tail resistance of the edge that ends at the rail it holds, at the kit's middle input slew.

The network is solved exactly by its modes. With the conductance matrix G (Rd of every driver included) and the capacitance matrix C (coupling capacitors included), the generalised eigenproblem G v = p C v has real positive poles and modes orthonormal in C, and each mode's response to a ramp is closed-form. Voltages are changes from the rails the nets start at, in supplies, with the victim's swing +1, a same-way aggressor's +1, an opposite one's -1 and a quiet one's 0. The response at a node is the sum of the responses to every source, so a skew is one more evaluation. Delay and slew are taken at the first crossing of each level, found on a grid of 4001 points from the earliest ramp start to 15 slowest time constants past the last ramp's end and refined by root finding, as ngspice's measurement takes them. A node without capacitance, a net without a driver or driven away from its driver pin, and a coupling capacitor that names a node of no net of the group stop the row by name.

Crosstalk-aware Ceff
~~~~~~~~~~~~~~~~~~~~

The victim's Ceff is the capacitance that draws, through Rd over the charge window, the same charge as the victim's driver delivers into the coupled network while the aggressors switch as set. The charge that a driver delivers is the charge in its own net's capacitors, coupling capacitors included, because the net's resistors only move charge within it. As in the single-net balance, both sides are driven by the ramp fitted at the capacitance (table delay and slew there, with the tail Rd) running on past its duration, and the window ends at the table slew over the 20% to 80% span, at most 1.4 ramps after the ramp's start. The aggressors' ramps stop at their swing. The root is found by the same bracketed search, over the victim table's load range, and a root outside that range stops the row by name. It lies below the range where a same-way aggressor has delivered more charge into the victim's net than any load draws in the window, and above it where an opposite aggressor's charge exceeds what the largest load can draw through Rd.

A switching aggressor's ramp is fitted at its own crosstalk-aware Ceff, found by the same balance from its side, with the victim and the other aggressors on their ramps. Every aggressor starts at its single-net Ceff with its coupling grounded. The victim's balance and each aggressor's are then solved in turn until every Ceff moves by less than 1e-4 of itself, in at most 20 passes, and a row that does not settle stops by name. The victim's ramp at its Ceff drives the network beside the aggressors' ramps, and delay and slew at the victim's driver output and sinks are the network's. Unlike the single-net model, the driver output's delay is the network's and not the table's at Ceff.

Both choices were made on the 1600 rows of the sg13g2 tuning groups at typ_1p20V_25C, before the held-out gate was run. With the aggressors' ramps fitted once at their grounded Ceff, the gated model missed 5% or 2 ps in 21.0% of the same-way and 32.0% of the opposite delays (node by node), and refitting them at their own crosstalk-aware Ceff brought these to 6.6% and 26.7%. At the driver output, the table's delay at Ceff missed in 15.5% of the same-way and 18.0% of the opposite rows, and the network's in 5.3% and 21.8%. Superposing the aggressors' responses on the victim's ramp fitted at its quiet Ceff missed far more (up to 289% in delay on the same-way rows of sg13g2_nor2_1), and was not taken. On quiet rows no tuning delay missed.

Switch-factor model
~~~~~~~~~~~~~~~~~~~

The switch-factor model is the field's simpler one and is reported, never gated. Each coupling capacitor is grounded at its victim node and scaled by the switch factor k = 1 - a/v of the aggressor net on its other side. v is the victim's swing at its 50% time, a half swing, and a the aggressor's signed share of its swing at the same time on its table ramp, the ramp through its table delay at its single-net Ceff (coupling grounded) with its table slew over the 20% to 80% span, started at its own input's 50% point. The victim's 50% time is its table delay at its Ceff. k is 1 for a quiet aggressor, 0 and 2 for aligned equal ramps switching the same and the opposite way, and between -1 and 3 otherwise. The scaled loads join the pin loads, the pi model and Ceff follow as for a single net, and k is computed again from the new Ceff's table delay until every k moves by less than 1e-4, in at most 50 passes. Delay and slew then come from the single-net model's second step on the victim net with its scaled loads, with the table's delay at Ceff at the driver output.

A negative k can leave the scaled load without a pi, and such a row is refused by name for this model alone. On ``sky130_tuning_coupled_r24_3900`` (design review R24, 27.3 fF of wire and pin capacitance and 41.4 fF of coupling) y1 reaches zero at k = -0.66, and the pi already fails below k = -0.37, where its C2 turns negative. With sky130_fd_sc_hd__clkinv_4 as the victim beside sky130_fd_sc_hd__buf_16 at 20 ps, aligned and switching the same way, k settles at -1 and the row is refused, while the gated model gives it. ``tests/test_coupledstage.py`` holds k by hand at an aligned point (0, 1 and 2), at a skewed one (-0.4 and 2.4 for an aggressor 30 ps late with a table delay of 50 ps and slew of 60 ps, at the victim's 100 ps) and at its limits, and the refusal.

Second simulation
~~~~~~~~~~~~~~~~~

``tests/test_coupledstage_ngspice.py`` builds the network of design review R25 (sky130_fd_sc_hd__clkinv_4 falling from a 130 ps input at tt, the victim with 18 fF to ground and 41 fF of coupling to an aggressor node of 18 fF) and compares the gated model with ngspice on the same network and sources, the victim's fitted ramp behind its Rd and the aggressor's rail behind 863 or 1913 ohm, or its own fitted ramp rising. Delay and slew agree within 1% at the victim's driver output and far pin. On that network the gated model gives 134.1 ps with the aggressor node grounded, 118.5 ps held by 863 ohm and 108.8 ps by 1913 ohm, 11.6% and 18.9% earlier. The design review's 127.6 ps kept the grounded network's Ceff, where this model's crosstalk-aware Ceff is 46.3 fF against 59.0 fF grounded. With the receivers of the reference (sky130_fd_sc_hd__clkinv_4 A, 8.99 fF each) and sky130_fd_sc_hd__clkinv_4 itself as the quiet aggressor, the gated model gives 130.96 ps at the driver output and 131.01 ps at the far pin against ngspice's 130.96 ps and 131.01 ps, and the switch-factor model (k = 1) 145.8 ps.

The gate
~~~~~~~~

The held-out groups are gated on their quiet and aligned rows, with both aggressor drivers at both aggressor slews: per corner, victim driver, input pin and output edge, the worst delay and slew of the gated model over the victim's driver output and sinks must lie within 5% or 2 ps of ngspice, and a row that the model stops counts as a miss. These claims are apart from those on single nets. An arc and edge that misses stands in ``signoff/pending`` as ``kozeff:crosstalk:DRIVER:PIN:EDGE`` at the first corner and ``kozeff:crosstalk:CORNER:DRIVER:PIN:EDGE`` at the others, with its worst delay and slew errors and the count of stopped rows, and the check fails where a miss is not listed, or on the full table where a listed arc passes. The switch-factor model's worst errors and refusals are printed beside each arc. CI runs the gate on its sample (see Crosstalk reference), where it needs every held-out row of the sample and does not call a listed arc that passes out of date.

The skew sweep is reported and not gated. For every swept setting, at the victim node that is latest in the aligned run, ``coupled_skew_report.csv`` gives the worst (latest) alignment and its delay from ngspice and from the gated model, equal delays going to the skew nearer zero, and the model's delay at ngspice's worst skew.

``python -m kozeff coupled-row`` checks one row on one group from the coupled table, or simulates the pair alone where the table lacks it, and is the command of the planted fault ``aggressor_direction`` (``tests/faults/aggressor_direction.patch``), which runs every switching aggressor's ramp the other way in the gated model. It is caught on sg13g2_tuning_coupled_3006 (sg13g2_nor2_1 B rising, A at 0, beside sg13g2_buf_16 at 25 ps switching the same way: 0.87% in the clean model, +259% with the fault) and sky130_tuning_coupled_3004 (sky130_fd_sc_hd__clkinv_4 A rising beside sky130_fd_sc_hd__buf_16 at 20 ps: 1.80% clean, +316% in sink slew with the fault).

OpenSTA and coupling
~~~~~~~~~~~~~~~~~~~~

``python -m kozeff coupled-sta --kit KIT`` has OpenSTA time every victim condition of the aligned rows under dmp_ceff_elmore, with the group read by ``read_spef -coupling_reduction_factor`` 0, 1 and 2 and with ``-keep_capacitive_coupling`` (``tcl/dcalc.tcl``), and writes ``build/sta/KIT/CORNER/coupled_opensta.csv``. OpenSTA grounds the coupling at read time, scaled by one factor for the whole design, and has no aggressor alignment. Each row is compared with ngspice at the factor that matches its setting for aligned equal ramps (1 quiet, 0 same-way, 2 opposite), whatever the aggressors' driver and slew.

OpenSTA beside the reference
----------------------------

``python -m kozeff opensta --kit KIT`` times every gate reference row of the tuning and held-out nets in OpenSTA (``tcl/dcalc.tcl``). For each pair it reads kozeff's library, the pair's Verilog wrapper and SPEF, and for each row it sets the input slew on the driver's switching input, holds the other inputs at the row's side state with ``set_case_analysis`` and checks in ``report_edges`` that exactly one timing group of the arc stays enabled, the state's own. It then reads what OpenSTA times with: the arrival and slew of the driver pin and of every sink pin (``get_property`` on the pins, so the wire delay to a sink is its arrival less the driver pin's), and, beside them, the pi model, Ceff, delay, slew and driver waveform slew that ``report_dcalc`` prints for the enabled group. ``report_dcalc`` prints one block per timing group of the arc, in the order of ``report_edges``, and the enabled group's block is taken. Any line of OpenSTA's output that is not of an expected kind, a warning among them, fails the run.

OpenSTA 3.1 on this machine offers the calculators arnoldi, ccs_ceff, dmp_ceff_elmore, dmp_ceff_two_pole, lumped_cap, prima and unit (``sta::delay_calc_names``). ``--all-calculators`` runs dmp_ceff_elmore (the default), dmp_ceff_two_pole, arnoldi, prima and ccs_ceff. lumped_cap and unit take no account of the wire. The calculator is set before the parasitics are read, because it decides how they are reduced: set after ``read_spef``, dmp_ceff_two_pole gave sinks the driver pin's arrival and slew. Every pin query follows a ``report_checks``, because ``get_property`` on a pin whose timing is stale stops OpenSTA 3.1 with a segmentation fault.

ccs_ceff and prima read the library's CCS output current vectors. Both take the supply voltage from a ``voltage_map`` named VDD, whatever the output pin's ``related_power_pin``, and stop with errors 1700 and 1720 where the library has none. The sky130 supplies are VPWR, VPB, VGND and VNB, so the writer adds ``voltage_map (VDD, ...)`` at the corner's supply voltage to every library whose kit has no supply of that name. No pg_pin refers to it, and OpenSTA, Yosys and signoff's liberty checks read the library without a message. prima reads the vectors in a way of its own (see the results). Neither reads the ``receiver_capacitance`` tables: with every receiver table of the sg13g2 library tripled, both time a row of sg13g2_nor2_1 on a far-end tree to the same digits, so OpenSTA loads every sink with its Liberty pin capacitance under every calculator (``tests/test_sta.py``). ccs_ceff takes its CCS path only where the net has parasitics and the input slew, C2 and the total load lie inside the vectors' grid. Elsewhere it returns the dmp_ceff_elmore result, so a lumped load set with ``set_load`` never exercises the vectors, and neither does a near-end net whose C2 lies below the smallest vector load. Under ccs_ceff ``report_dcalc`` stops OpenSTA 3.1 with a segmentation fault, and its text is in any case that of the dmp_ceff_elmore fallback. The row therefore prints no ``report_dcalc`` block. The delays are found again with OpenSTA's ``ccs_dcalc`` debug lines turned on, and these name the cell and output edge of every arc that took the CCS path. The receivers of a pair drive ports without parasitics, so every such line belongs to the driver. A row counts as timed on the CCS path when a line names the driver cell and the row's output edge, and the count of rows on the path and of those that fell back is printed per driver. ``delay_calc: CCS failed`` lines (a load whose threshold crossing was not found, so OpenSTA gives it the Elmore delay) are counted too. The pi model, Ceff and printed columns of ccs_ceff rows are empty.

The lookup of ccs_ceff is held to the library at one point. For sg13g2_buf_4 from A, at a point of the vectors' grid that is also an index point of the NLDM tables (114.6 ps and 22.8 fF), on a net of two halves of the load joined by 1 ohm, ccs_ceff must time both output edges within 2% of the NLDM delay and slew, whose rise and fall delays differ by 9.9%, and a library with every current doubled must halve the slew within 0.1 of the ratio (``tests/test_sta.py``). The test's rows give delays of 122.858 ps and 111.767 ps against the tables' 122.859 ps and 111.766 ps, and slew ratios of 0.51 and 0.55 with the doubled currents.

The values go to ``build/sta/KIT/CORNER/opensta.csv``, one row per reference row, calculator and node, beside kozeff's model values (from ``stage.csv``) and ngspice's gate and physical references, with ``ccs_path`` set to 1 or 0 on ccs_ceff rows. A run that OpenSTA stops names the row it was timing. CI runs the held-out nets with the default calculator.

Where the corner has an RLC reference, the step times every RLC line of the splits and its twin as well, the lines and the twins in sessions of their own, and writes their rows into the same table beside kozeff's values from ``stage_rlc.csv``. The twins must be timed under every calculator. A calculator under which OpenSTA stops on the lines is run again pair by pair, the pairs that it times are kept, and the step fails unless ``signoff/pending`` lists ``kozeff:opensta:rlc:CALCULATOR``, which in turn must go once OpenSTA times every line under it. The step prints, per driver, calculator, node and quantity, OpenSTA's worst error on the lines and on the twins against ngspice on each, how far a line's value lies from its twin's, and the inductance share of the rows where the two are equal. CI runs the held-out lines under the kit's strongest buffer with the default calculator.

The data set
------------

``python -m kozeff data --kit KIT``, the last step of ``make data``, writes the data set under ``build/data/KIT/CORNER/`` from the tables that the earlier steps left in ``build``: the nets and their moments, AWE fits and pi models (computed afresh, as they need no simulation), the stage rows of ``build/stage``, the metrics of ``build/metrics`` and OpenSTA's rows of ``build/sta``. The README lists every column. Each file is written beside its target and renamed into place, and each is read back with ``pandas.read_csv``, which must give its columns. The first line of each file names the kozeff commit, a digest of the kit files that the runs read (the cell netlist and every model file that the model lines include, in order) and the ngspice version, so files from two builds can be told apart. Rows are sorted, and nothing in a file depends on the time or the order in which runs finished.

Where ``signoff/pending`` holds a miss row for an arc and output edge (``kozeff:stage-model:DRIVER:PIN:EDGE``) or for a beyond net, the stage rows of that arc and edge or net carry no kozeff delay, slew or error, and the column ``pending_row`` names the row instead. The model's Ceff, Rd and ramp stay, since the stage bound is on delay and slew. The receiver model's delay and slew and their errors against the physical reference come from ``stage_receivers.csv``. They are given wherever the physical reference was run, because that comparison is reported with its own open row rather than withheld.

The RLC lines and their twins are in ``nets.csv``, ``moments.csv`` and ``stage.csv`` too, a twin under the line's name with ``_twin`` after it. ``nets.csv`` gives a line's total inductance and its RLC pi (``l_pi_nh`` beside C2, R and C1), and ``moments.csv`` the real and imaginary parts of every pole and residue, so that the complex pairs that a bare line's fit keeps show. The RLC stage rows come from ``stage_rlc.csv``, with the RLC pi's inductance, the real and imaginary parts of each node's dominant mode with Rd in G, and on a line the ngspice inductance share of its delay and slew. A listed RLC arc (``kozeff:stage-model:rlc:DRIVER:PIN:EDGE``) withholds kozeff's values on the lines and not on the twins, which are not gated. The RLC lines have pin-capacitance sinks only, so their physical and receiver columns are empty, and they have no reference SDF. A corner without an RLC reference has no RLC stage rows, and the step says so.

``make data`` runs the reference with ``--keep-going``: a pair that fails alone does not stop the other pairs, none of its rows is written, and it is listed in ``failed.csv`` of the reference and of the data set. The data files of an earlier run are removed at that point, so that no pair keeps an old value, and ``make data`` fails, at the stage check (which misses the rows it needs) or at the data step (which fails while ``failed.csv`` lists a pair).

The reference SDF has one file per net, driver, input pin, side state and input slew (IEEE 1497, SDF version 3.0, time scale 1 ps), with the gate reference's delays from ngspice: the driver's IOPATH delay for the output rising and falling, under the ``sdf_cond`` of the state where the arc has several states, and an INTERCONNECT delay from the driver pin to every sink, its delay less the driver pin's. One INTERCONNECT holds one rise and fall pair, so a file per state keeps the states apart (design review R15). The designs are the nets' Verilog wrappers. OpenSTA reads every file of a kit in one session with ``read_sdf``, and any line that it prints, a warning among them, fails the step. For each pair one probe sets the case analysis of one state (a state with a COND where the driver has one), reads that state's file again, and reports the arrival at the last sink for the output rising. The arrival must equal the table's delay at that sink within 0.1 ps.

Pin capacitance
---------------

Pin capacitance is the charge drawn from the input source over the whole run divided by the supply, at the middle point of the starting grid, for the input rising (``rise_capacitance``) and falling (``fall_capacitance``), and the largest over the pin's side states. ``capacitance`` is the larger of the two edges.

The figure is checked at one pin of each kit (sky130_fd_sc_hd__buf_8 A and sg13g2_buf_4 A) against a second bench, ``decks/pin_rc.sp``, in which a step drives the pin through 100 kohm. The area between the pin voltage and its final rail, divided by the swing and the resistance, must lie within 25% of the characterised value (``tests/test_pin_capacitance.py``). A threshold reading of the same waveform is not used. The input stage switches near half swing and draws most of its Miller charge there, so t50 / (R ln 2) read 3.4 to 3.7 fF on sg13g2_buf_4 against 4.5 fF, and t63 moved with the resistor.

CCS data
--------

Output current
~~~~~~~~~~~~~~

Every timing group carries ``output_current_rise`` and ``output_current_fall``, one ``vector`` per point of the cell's starting grid: the eight input slews and eight loads that the index begins with, before refinement adds points to it. Refinement never removes a point, so every vector lies on a point of the NLDM index, and OpenSTA, which builds its table of vectors from the slews and loads that they name, finds the full 8 x 8 grid. The vectors come from the NLDM runs of those points, so no run is added for them. The load capacitor of the bench sits behind a 0 V sense source (``decks/cell_instance.sp``), and a run on the starting grid sends the measurements of ``decks/current.meas`` after its own.

A vector is built from boundaries in time at which the output voltage is known. From the output's first level on, the boundaries are the last crossings of the 22 levels below, in shares of the swing from the rail that the edge leaves:

0.01, 0.02, 0.04, 0.07, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.75, 0.8, 0.85, 0.9, 0.93, 0.95, 0.97, 0.98, 0.99

Before the first level the output does not move in one direction. The input couples into the output through the cell's Miller capacitance and first pushes it the other way, most at light loads and fast inputs, and in the buffers a small swing the right way can come before that from the input edge itself. These boundaries are therefore times: the start of the input ramp, the end of the ramp, the extreme of the output's swing the other way (``min_at`` for a rising output, ``max_at`` for a falling one, between the input's start and the first level), the points a half and three quarters of the way from the start to that extreme, and the points a half, three quarters and nine tenths of the way from the extreme to the first level. Where the output never moves the other way, the extreme falls on the start and the points before it are dropped, as is any point within 0.1% of that span of one already kept. Where the output still holds its first value at the next boundaries, to every digit that ngspice prints, the vector starts at the last of them. OpenSTA 3.1 turns a vector into the time at each output voltage, and a first interval without charge makes the time at 0 V a division of zero by zero, which stopped prima and ccs_ceff. Thirteen vectors of sg13g2_mux2_1 began that way, all with a falling output at the two slowest input slews, and the writer refuses a vector whose first interval moves no charge.

Between two consecutive boundaries the vector holds the mean current into the load, its capacitance times the voltage step over the time between them. The current of the sense source itself is not sampled, because ngspice's trapezoidal rule makes a capacitor's current alternate from one time step to the next while its voltage stays smooth, and samples of it at the level crossings did not integrate back to the run's own delay and slew at the lightest loads. At each boundary the current steps linearly from the level held before it to the next over 4% of the shorter of the two intervals, and the level held after the step is the interval's mean corrected for the charge of the step, so the vector integrated into its load passes through the voltage of every boundary and reaches 99% of the swing. A step centred on the boundary misses the boundary's voltage by a quarter of the step's charge. In the CCS check of a sky130 library built that way it moved the 50% crossing of sky130_fd_sc_hd__a21oi_2 B1 at 0.5 fF and 664 ps by 2% of its 2.4 ps delay. The current is positive into the load for ``output_current_rise`` and negative for ``output_current_fall``, and the swing the other way before the first level is kept with its own sign. ``reference_time`` is the time at which the input crosses 50% of the supply, on the vector's own time axis, which is the run's (the input starts to move at 50 ps).

Each run also integrates the sense source's current from the input's start to the last level. That charge must equal the load capacitance times the voltage step within 5%, or the run fails by name, so a vector built against the wrong load or the wrong rail cannot be written. The two differ slightly where ngspice takes its first steps after a breakpoint by another integration rule, and the bound leaves room for that while a wrong load or rail is far outside it. The times of the vectors and ``reference_time`` are written to ten significant digits, so the short steps stay in order and a delay of a few picoseconds at a slow input keeps its precision.

The measurements add 37 commands to each run on the starting grid, and every command costs ngspice CPU time of its own. With the vectors and the receiver runs, ``python -m kozeff library --kit KIT --workers 4`` took 688.6 s of ngspice CPU on sky130 (10,533 runs) and 437.3 s on sg13g2 (5,347 runs), against 759.8 s and 433.9 s for the same command without them, so the added cost is within the spread of CPU time on a shared machine. The libraries grew from 131 kB to 1.9 MB (sky130) and from 77 kB to 2.0 MB (sg13g2).

Receiver capacitance
~~~~~~~~~~~~~~~~~~~~

Every input pin carries Liberty's ``receiver_capacitance`` group, four tables over input slew measured in runs of their own on the cell's bench (``src/kozeff/receivers.py``, ``decks/receiver.meas``). A run drives the pin with the library's straight ramp, holds the other inputs at one sensitising side state and loads the output with the middle point of the cell's starting load grid, which is also the load of the pin capacitance. The charge that the pin's source delivers is integrated over two windows, taken in the order in which the input crosses the thresholds, and each charge is divided by its window's voltage step of 0.3 of the supply.

.. list-table::
   :header-rows: 1

   * - table
     - input edge
     - window (share of the supply, in time order)
   * - ``receiver_capacitance1_rise``
     - rise
     - 20% to 50%
   * - ``receiver_capacitance2_rise``
     - rise
     - 50% to 80%
   * - ``receiver_capacitance1_fall``
     - fall
     - 80% to 50%
   * - ``receiver_capacitance2_fall``
     - fall
     - 50% to 20%

The input source is ideal, so the pin crosses each threshold exactly when the ramp's PWL points say it does, and the window limits are computed from those points rather than measured. ngspice counts a source's current from its positive node through the source, so the charge delivered into the pin is the negated integral. A value that is not positive stops the build with the run's name, and so do a failed run and a missing measurement. A run ends 10 ps after the ramp, and its largest time step is a hundredth of the ramp's 0% to 100% time or 5 ps, whichever is smaller.

The index is the starting slew grid of the NLDM tables (eight points from 5 ps to 1.5 ns on sky130 and to 1.2 ns on sg13g2, and from 2 ps to 400 ps on asap7). Refinement only adds points to that grid, so every receiver value lies on a slew of the NLDM index. Each pin is run in every side state that sensitises it, for both edges and at every slew, and the largest value over its states is written at each slew. A delay calculator does not know the side state of a receiver, so the written value bounds the load that the pin can put on its net in any state.

The tables are checked against a second calculation on a deck of its own (``decks/receiver_sense.sp``). There the pin is driven by its ideal source alone, the pin voltage and the source's current are written at every time point with ``wrdata``, and the charge is summed by the trapezoidal rule between the three threshold crossings found on the simulated pin voltage and sorted by time. Its largest step is ten times finer than the tables' at the middle slew. Each edge is a transient of its own that starts from the operating point, as in the NLDM runs, because a fall that followed a rise in one transient came out lower on sg13g2_nor2_1 A, because the internal node of its series pull-up still held the charge of the earlier edge. The output must sit at its first rail before the input moves and within 2% of the other rail 2 ns after the ramp, or the run fails by name. ``tests/test_receivers.py`` holds the four values of sg13g2_inv_1 A at the middle slew to the second calculation within 2%, and shows that the two fall windows taken by voltage level instead of time miss it. The deck had a 0 V sense source between the driving source and the pin until the ASAP7 library. Under KLU, which every ASAP7 deck uses, those two sources in series made ngspice take steps of a fraction of a femtosecond with about 50 Newton iterations each while the input stood still (10387 time points and 696948 iterations in the first 2 ps of NAND2xp5_ASAP7_75t_R A at TT), and single runs took up to 17 minutes. The same deck without KLU, or without the sense source, took 50 time points there.

The windows do not bracket the pin capacitance. On sg13g2_inv_1 A at the middle slew the rising input gives 2.81 fF and 3.44 fF against a ``rise_capacitance`` of 3.75 fF (``pytest -s tests/test_receivers.py``), because the pin capacitance also counts the charge from 80% to 100% of the swing, where the output is switching and the Miller charge is largest, and the charge that the output's coupling draws after the ramp has ended. The whole run's charge of the second calculation over the supply equals the library's pin capacitance within 1%.

Checking the CCS data
~~~~~~~~~~~~~~~~~~~~~

signoff reads the CCS groups but does not simulate them, so ``python -m kozeff ccs --kit KIT`` checks them (``src/kozeff/ccs.py``). CI runs it on both kits right after the libraries are built. It reads the built library, checks every vector and receiver table against the NLDM tables and the rules below, makes its own ngspice runs for the comparisons, and fails with every miss listed. Each miss names the cell, the arc (related pin and ``when``), the output edge and the grid point. The command prints the counts it checked and its CPU seconds, those of kozeff and of ngspice.

A vector is read as the current into its load capacitance, the ``total_output_net_capacitance`` of its own grid point. The output starts on the rail that the edge leaves (ground for ``output_current_rise``, the supply for ``output_current_fall``) at the vector's first time point. The current is taken as linear between points, so the charge up to each point is the trapezoid sum and the voltage between points is a parabola, whose crossing of a threshold is solved exactly. The delay runs from ``reference_time`` to the first crossing of 50% of the supply, and the slew from the first crossing of 20% to that of 80% (for a falling output, 80% to 20%).

.. list-table::
   :header-rows: 1

   * - check
     - where
     - bound
   * - delay and slew of every integrated vector against the NLDM value of its grid point
     - every vector
     - 1%
   * - the integrated output at the vector's last time point
     - every vector
     - past 95% of the swing
   * - tail resistance from the vectors against lumped-load runs
     - one arc and state of each stage driver, both output edges
     - 3%
   * - charge of a vector at its time points against a second run
     - the middle vector of one arc and state per cell, both output edges
     - 2% of load times supply
   * - the four receiver tables against a second run
     - every input pin, at the middle point of the receiver index
     - 3%

A vector fails when its time points do not rise strictly, when its slew or load is not a point of the NLDM index (matched to the six significant digits that the writer keeps), or when its current has the wrong sign. The sign rule asks that the net charge have the edge's sign (positive for a rise), and so must every current point from the integrated output's 50% crossing on. Before that point the input's Miller coupling drives a current of the other sign into the output, and at the fastest input slew it can exceed the edge's own current (sky130_fd_sc_hd__clkinv_4, output fall at 5 ps into 300 fF, in the library that ``python -m kozeff library --kit sky130`` wrote: +0.83 mA against -0.74 mA), so the rule does not look at the peak. A timing group without an ``output_current_rise`` or ``output_current_fall`` group, or with an empty one, fails, and so does an input pin without its four receiver tables or with a receiver capacitance that is not a positive number.

The tail resistance of an arc, state, output edge and input slew is read from the vectors. The 50% to 90% time of every vector forms a table over the vectors' own slews and loads, which must be a full grid, and the table is interpolated bilinearly. The load slope of that time between two loads, divided by ln 5, is the resistance (ln 5 is the 50% to 90% time of a single pole in time constants). Points outside the vectors' grid are refused, not extrapolated. The comparison runs at the kit's middle reference slew (80 ps on sky130, 100 ps on sg13g2) between 100 fF and 150 fF, for the first arc and side state of each stage driver. The lumped-load runs use the characterisation bench with a single load capacitor and a quarter of its usual largest time step, and measure the 50% and 90% times.

For the second run of a vector, the cell's bench runs the same arc, state, input slew and load again with its own window, and ngspice reads the output voltage at each of the vector's time points, moved so that the input's 50% point falls on ``reference_time``. The load is a plain capacitor, so the charge delivered up to each point is the load times the voltage change since the first point. A doubled current misses by 100% of load times supply at the last point, and a vector of the other edge by 200%. The receiver tables are compared with ``receivers.second_run``, which integrates the pin current over windows found on the simulated pin voltage (see the receiver subsection). Exchanging ``receiver_capacitance1_fall`` and ``receiver_capacitance2_fall`` of a pin fails the comparison wherever the two differ by more than the bound. ``tests/test_ccs.py`` shows it on a hand-written library and on sg13g2_inv_1 A of the built sg13g2 library against a fresh second run, where the two tables hold 2.75 fF and 3.32 fF at 114.6 ps.

On the libraries of both kits, ``python -m kozeff ccs --kit KIT --workers 2`` with an empty result cache found the integrated vectors within 0.015% of the NLDM delay and 0.001% of the slew, every vector ending at 99% of the swing, the replayed vectors within 0.14% of load times supply and the receiver tables within 0.09% of the second run. It took 132 CPU seconds on sky130 (125 of them in ngspice, most of that loading the models for eleven sessions) and 66 on sg13g2. The tail resistances, beside the probe's lumped-load figures:

.. list-table::
   :header-rows: 1

   * - driver and arc
     - output edge
     - from the vectors
     - lumped loads
     - probe
   * - sky130_fd_sc_hd__buf_8 A
     - rise
     - 725.8 ohm
     - 724.7 ohm
     - 725 ohm
   * - sky130_fd_sc_hd__buf_8 A
     - fall
     - 261.6 ohm
     - 259.4 ohm
     - 259 ohm
   * - sky130_fd_sc_hd__a21oi_2 A1
     - rise
     - 5660 ohm
     - 5642 ohm
     -
   * - sky130_fd_sc_hd__a21oi_2 A1
     - fall
     - 1913 ohm
     - 1905 ohm
     -
   * - sky130_fd_sc_hd__clkinv_4 A
     - rise
     - 968.1 ohm
     - 966.0 ohm
     - 966 ohm
   * - sky130_fd_sc_hd__clkinv_4 A
     - fall
     - 863.1 ohm
     - 860.1 ohm
     - 860 ohm
   * - sg13g2_mux2_1 A0 (A1 = 0, S = 0)
     - rise
     - 2266 ohm
     - 2266 ohm
     -
   * - sg13g2_mux2_1 A0 (A1 = 0, S = 0)
     - fall
     - 1534 ohm
     - 1529 ohm
     -
   * - sg13g2_nor2_1 A
     - rise
     - 4474 ohm
     - 4464 ohm
     -
   * - sg13g2_nor2_1 A
     - fall
     - 1535 ohm
     - 1531 ohm
     -
   * - sg13g2_buf_4 A
     - rise
     - 565.5 ohm
     - 565.2 ohm
     - 565 ohm
   * - sg13g2_buf_4 A
     - fall
     - 381.2 ohm
     - 380.7 ohm
     - 381 ohm

Reading Liberty
---------------

``src/kozeff/liberty.py`` reads the kit's shipped Liberty files and kozeff's own through liberty-parser when a model needs them, and never copies a table into the repository. Values are converted to seconds and farads from the file's ``time_unit`` and ``capacitive_load_unit``. A table is returned with input slew as its first axis and load as its second, transposed where its template has them the other way round. Pin capacitance is read by edge (``rise_capacitance`` or ``fall_capacitance``, else ``capacitance``).

A missing file, cell, pin, arc or table, a table whose values do not fit its indices, an index that does not rise, an unknown unit or template, and an arc with several ``when`` conditions and none named, are each refused with the file and the name. ``Library.current_vectors`` returns the vectors of an arc's ``output_current_rise`` or ``output_current_fall`` in seconds, farads and amperes, and ``Library.receiver_table`` one ``receiver_capacitance`` table of a pin in seconds and farads. A missing group or table, a vector without ``reference_time``, with more than one slew or load or with a count of currents unlike its count of times, a non-numeric value and an unknown template or current unit are refused with the file, the arc or pin and the name. The order of a vector's time points is left to the CCS check, which reports it by grid point. Lookup is bilinear inside the grid. Beyond the last index it extrapolates linearly from the last interval and returns a flag with the value, so the caller can record the point as extrapolated.

Writing Liberty
---------------

The library is built as liberty-parser groups (``library``, ``cell``, ``pin``, ``timing`` and the tables) and formatted by the package, so the text that the reader and the writer see follows one grammar. Index rows are written as one quoted string each, because the package breaks an escaped string over several lines. Values are written to six significant digits in nanoseconds, picofarads and milliamperes, except the time points of the current vectors and their ``reference_time``, which have ten. A timing group with CCS data and a cell with receiver tables must carry both output edges and all four tables of every input pin, or the writer refuses the library by name. ``tests/test_liberty_write.py`` writes a library with per-state groups and reads every table back through ``liberty.py``.

Mapping with Yosys
------------------

``python -m kozeff map --kit KIT`` has Yosys map a small design (an and-or-invert, a multiplexer, a nor and an inverter) onto the written library with ``abc -liberty``. The check fails unless Yosys reads the library, maps the design with no warning, passes ``check -assert``, and writes a netlist that uses only the library's cells. ABC's line about a combinational network, which its script prints for every design without flip-flops, is the one message allowed. ``tests/test_mapping.py`` shows that a library without its inverter and a missing library file each fail the check.

ABC runs Yosys's own script for a Liberty library (``strash``, ``&fraig -x``, ``scorr``, ``dc2``, ``dretime``, ``&dch -f``, ``&nf``), with no ``-script``, on every kit, and the check prints so. The ASAP7 library maps with it onto AOI21x1_ASAP7_75t_R, INVx1_ASAP7_75t_R and NOR2x1_ASAP7_75t_R. The kit's shipped SIMPLE library at TT stops the same script with ``ABC failed with status B`` and maps under ``-script +strash;map``. kozeff's library needs no script of its own, so the check keeps the default for every kit.
