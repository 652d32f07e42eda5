Results
=======

The figures below come from the sources of commit 540f87a, which added the CCS tables, the stage model on the tail resistance of those tables and the slow and fast corners. Each section names the command that made its figures. The first corner's reference, stage, histogram, metrics, OpenSTA, path and data steps ran one after another in a clean clone of that commit on this eight-core machine, on 2026-12-21, with a result cache that already held part of the reference runs. They read the libraries of the first corner of both kits, which are the same bytes as those that the CI run under CI time built. The library, CCS, signoff and later-corner figures come from that CI run (``.ci/run``), except where a section names another run. Every build writes its reports again in ``build/lib/KIT/CORNER/centres.csv`` and ``runs.csv``.

Library builds
--------------

The table compares the build of commit d17fab5 (one bench per kit, ``alterparam`` and ``reset`` per run, the 1.5% budget over the whole index) with the per-cell benches of commit 6046d6e, under the same conditions. CPU seconds are the user and system time of the whole build process and its ngspice sessions, as ``/usr/bin/time`` gave them, and the new build also prints its ngspice share.

.. list-table::
   :header-rows: 1

   * - kit
     - build
     - runs
     - model loads
     - CPU seconds (ngspice)
     - wall time
   * - sky130
     - d17fab5
     - 8026
     - 4
     - 2735
     - 14.3 min
   * - sky130
     - 6046d6e
     - 8704
     - 12
     - 634 (604)
     - 3.0 min
   * - sg13g2
     - d17fab5
     - 6300
     - 4
     - 2343
     - 12.2 min
   * - sg13g2
     - 6046d6e
     - 5187
     - 16
     - 460 (440)
     - 2.3 min

Both rows of 6046d6e cover the same cells as the rows before them. sky130_fd_sc_hd__nand2_1, added to the sky130 library for Yosys (see :doc:`method`), took 1685 more runs. The run counts are of the same order, and the time per run fell from 0.34 s to 0.07 s on sky130 and from 0.37 s to 0.09 s on sg13g2. On two cores the two builds take about 18 minutes of CPU between them, about 9 minutes of wall time. Each cell loads the models once per session, which adds about 12 CPU seconds per session and cell on sky130. Every run converged, since a run that fails stops the build. sky130 rejected 227 time points over its runs (at most 3 in one run), sg13g2 87 (at most 2).

The CCS data of 540f87a add the receiver runs, 144 on sky130 and 160 on sg13g2, and take the output current vectors from the NLDM runs of the starting grid. The builds of the CI run made 10533 runs (sky130) and 5347 (sg13g2), and rejected 238 and 87 time points (at most 3 and 2 in one run). The libraries grew from 130,692 bytes (sky130) and 77,491 bytes (sg13g2) at commit 3d3f15a to 1,860,836 and 2,014,388 bytes. The ngspice CPU time of ``python -m kozeff library --kit KIT --workers 4`` with and without the CCS measurements is in :doc:`method` (Output current). The CI run's builds used eight sessions per kit and printed more ngspice CPU time than that (see Slow and fast corners), because every session loads the models once per cell, at about 12 s a load on sky130.

CCS data
--------

``python -m kozeff ccs --kit KIT --corner CORNER`` checked the CCS data of every library of the CI run (see :doc:`method` for the checks and their bounds). At every corner every integrated vector reached 99.00% of the swing, and no check missed. The worst error of each check:

.. list-table::
   :header-rows: 1

   * - kit
     - corner
     - vectors
     - delay against NLDM (bound 1%)
     - slew against NLDM (bound 1%)
     - replayed vectors (bound 2%)
     - receiver tables (bound 3%)
     - tail resistance (bound 3%)
   * - sky130
     - tt_025C_1v80
     - 1152
     - +0.015%
     - -0.001%
     - 0.14%
     - 0.09%
     - +0.83%
   * - sky130
     - ss_100C_1v60
     - 1152
     - -0.001%
     - +0.001%
     - 0.11%
     - 0.13%
     - +0.72%
   * - sky130
     - ff_n40C_1v95
     - 1152
     - +0.007%
     - +0.001%
     - 0.15%
     - 0.28%
     - +0.99%
   * - sg13g2
     - typ_1p20V_25C
     - 1280
     - -0.001%
     - -0.001%
     - 0.11%
     - 0.06%
     - +0.35%
   * - sg13g2
     - slow_1p08V_125C
     - 1280
     - +0.001%
     - +0.001%
     - 0.08%
     - 0.06%
     - +0.39%
   * - sg13g2
     - fast_1p32V_m40C
     - 1280
     - -0.001%
     - -0.001%
     - 0.15%
     - 0.07%
     - +0.42%

Replayed vectors are given in percent of load times supply, and the tail resistance is the vectors' figure against the lumped-load runs. On sky130 the largest tail-resistance gap is sky130_fd_sc_hd__buf_8 with the output falling at every corner (261.6 ohm against 259.4 ohm at tt_025C_1v80, 176.7 ohm against 174.9 ohm at ff_n40C_1v95). On sg13g2 it is sg13g2_mux2_1 A0 falling at typ_1p20V_25C and slow_1p08V_125C and sg13g2_nor2_1 A falling at fast_1p32V_m40C.

Sign-off
--------

``signoff run signoff/sky130.toml`` and ``signoff run signoff/sg13g2.toml`` in the CI run both end in ``SIGNOFF PASS`` with the libraries of all three corners and every cell listed. Delay and slew of every timing group, one per side state where an arc has several, are within 5% or 2 ps of signoff's own ngspice runs at a grid point and between grid points (243 of 243 items on sky130, 261 of 261 on sg13g2). signoff notes that it simulates neither ``output_current`` nor ``receiver_capacitance``, which the CCS check above covers. Its faults check caught every entry, 4 of 4 on sky130 and 5 of 5 on sg13g2 (the moment sign flip and the stage faults under Planted faults). The kit medians, from the figures line of each run, are:

.. list-table::
   :header-rows: 1

   * - kit
     - corner
     - median error against the kit's tables (plain netlist)
   * - sky130
     - tt_025C_1v80
     - 8.76% (bound 25%)
   * - sky130
     - ss_100C_1v60
     - 18.97% (bound 25%)
   * - sky130
     - ff_n40C_1v95
     - 9.42% (bound 25%)
   * - sg13g2
     - typ_1p20V_25C
     - 3.49% (bound 25%)
   * - sg13g2
     - slow_1p08V_125C
     - 3.04% (bound 25%)
   * - sg13g2
     - fast_1p32V_m40C
     - 3.84% (bound 25%)

Interpolation budget
--------------------

Every grid-cell centre of every table of every side state is within its budget: 1.5% or 0.6 ps where the cell overlaps the stage range, 2.5% or 1 ps elsewhere (see :doc:`method`). Every build of the CI run, at all three corners of both kits, printed no centre over the budget for any cell. The tables give, for every arc and state of the first corner, the worst centre of each table as a share of its budget, the range it lies in, and its error. They are written by ``python -m kozeff library --kit KIT --corner CORNER --doc`` into ``doc/centres_KIT_CORNER.rst``, and ``make libraries`` passes ``--doc`` at the first corner only. The tables below were written again from the result cache (no run simulated) and hold the same figures as the CI run's builds.

sky130, tt_025C_1v80:

.. include:: centres_sky130_tt_025C_1v80.rst

sg13g2, typ_1p20V_25C:

.. include:: centres_sg13g2_typ_1p20V_25C.rst

asap7, TT, from the build of the ASAP7 section below:

.. include:: centres_asap7_TT.rst

Reference runs
--------------

``python -m kozeff reference --kit KIT --doc --keep-going`` simulated every driver with every committed net of its kit, both kinds of sink, the kit's three input slews and both edges of every arc and state. A batch holds the pairs of one driver, split, kind of sink and time-scale class (see :doc:`method`), which made 108 batches per kit. No batch failed, so none was retried pair by pair, and every run converged. The runs that the result cache already held were not simulated again, and the CPU seconds are those of the runs simulated.

.. list-table::
   :header-rows: 1

   * - kit
     - pairs (nets by drivers)
     - batches (gate and physical)
     - runs simulated
     - runs from the cache
     - rows
     - rejected time points
     - ngspice CPU seconds
     - step time
   * - sky130
     - 84
     - 108
     - 765
     - 747
     - 10332
     - 5 (at most 3 in one run)
     - 1541.2
     - 462 s
   * - sg13g2
     - 84
     - 108
     - 1470
     - 474
     - 13284
     - 0
     - 422.3
     - 122 s

Each batch is one ngspice session, and the sky130 models take about 12 CPU seconds to load, so most of the sky130 figure is spent loading models. The physical batches, with a transistor netlist at every sink, are the slowest to simulate.

The receiver share is the difference between the physical reference, with the receivers' transistor netlists, and the gate's reference, with their pin capacitances, as a share of the gate's value, over every row that both hold. A real receiver made the stage faster in most rows. The median delay changed by -0.44% (sky130_fd_sc_hd__buf_8 at the driver output) to -2.89% (sg13g2_nor2_1 at the driver output), and the largest change is -12.97%, on sky130_tuning_tree_near_1001, a near-end tree whose sinks are sky130_fd_sc_hd__a21oi_2 and clkinv_4 inputs.

sky130:

.. include:: receivers_sky130.rst

sg13g2:

.. include:: receivers_sg13g2.rst

RLC lines
---------

``python -m kozeff reference --kit KIT --splits rlc_tuning rlc_heldout --doc --workers 3`` simulated every driver of each kit with every RLC line and its twin at the first corner, with pin-capacitance sinks, both edges of every arc and state and the kit's three input slews, on the sources of the commit that added the RLC family, on this eight-core machine. The sky130 held-out lines had been simulated by an earlier run of the same sources and came from the result cache. The CPU seconds below add both runs. No batch failed and every run converged.

.. list-table::
   :header-rows: 1

   * - kit
     - pairs (lines and twins by drivers)
     - batches
     - runs
     - rows with their twin's
     - rejected time points
     - ngspice CPU seconds
   * - sky130
     - 128
     - 48
     - 576
     - 2304
     - 0
     - 2989.9 (1471.1 held-out, 1518.8 tuning)
   * - sg13g2
     - 128
     - 52
     - 780
     - 2880
     - 0
     - 2144.6

The RLC classes hold the step to a quarter of their shortest time of flight (see :doc:`method`), so their runs take far more time points than those of the RC nets. Most of the time goes to the weak arcs with long windows, sky130_fd_sc_hd__a21oi_2 from A2 (a slew slope of 7.5 kohm, windows of up to 36 ns) and the six states of sg13g2_mux2_1.

The inductance share of a row is its delay or slew with inductors over that of the twin without them. On sky130, whose lines have 0.05 to 0.23 nH/mm, inductance moves no delay by more than 0.16% and no slew by more than 1.82% (the driver-output slew of sky130_fd_sc_hd__buf_16 on sky130_rlc_tuning_5001, met5, 1.6 um by 3 mm, at 320 ps, falling), and the sink slews of the same pair by up to -1.54%. On sg13g2, whose TopMetal2 lines have 0.25 to 0.50 nH/mm, the strongest buffer sg13g2_buf_16 reaches -3.06% to +2.99% in delay and -5.67% to +9.68% in slew, all on the two lines of 3 mm on TopMetal2 (sg13g2_rlc_tuning_5001 and sg13g2_rlc_heldout_6006). Every other sg13g2 driver stays within 0.5%. On those sg13g2_buf_16 rows the output rises in steps of the line's round trip, and the ten-times smaller step moved one driver-output slew by 1.9% (see :doc:`method`), so shares of that size there carry the reference's own step error. The CI sample, every held-out line and its twin under the kit's strongest buffer, took 172.6 ngspice CPU seconds on sky130 and 13.6 on sg13g2 in a run with two workers and no result cache.

sky130:

.. include:: inductance_sky130.rst

sg13g2:

.. include:: inductance_sg13g2.rst

Coupled groups
--------------

The coupled reference at the first corner comes from ``python -m kozeff crosstalk --kit sg13g2 --doc`` (every group with every stage driver as the victim, both aggressor drivers quiet and switching, and the skew sweep of the held-out groups) and from ``python -m kozeff crosstalk --kit sky130 --no-sweep --doc`` (the same without the sweep), both with two ngspice sessions. The sky130 sweep was stopped after sky130_fd_sc_hd__buf_8 and part of sky130_fd_sc_hd__a21oi_2, because with the machine shared its held-out batches of sky130_fd_sc_hd__a21oi_2 took about an hour each, so the sweep of sky130 below covers sky130_fd_sc_hd__buf_8 alone (``--splits heldout --drivers sky130_fd_sc_hd__buf_8``, every run from the cache).

.. list-table::
   :header-rows: 1

   * - kit
     - groups
     - pairs (groups by victim and aggressor drivers)
     - batches
     - runs
     - rows
     - rejected time points
   * - sky130
     - 17
     - 136
     - 52
     - 1040 (no sweep)
     - 8160
     - 0
   * - sg13g2
     - 16
     - 128
     - 64
     - 5696 (4096 of the sweep)
     - 9800 aligned, 25600 swept
     - 0

Of the sky130 runs, 140 were simulated in this run (557.2 ngspice CPU seconds) and 900 came from the cache of earlier runs of the same decks. The sg13g2 run was made before this release's merge of the RLC lines, and its CPU seconds were not kept.

The delay change of a row is its delay over the quiet run's of the same pair, victim condition and node. A same-way aggressor makes the victim earlier by up to 94% on both kits, and an opposite one later by up to 230% at a sky130 driver output and 125% at an sg13g2 one, the largest on sky130_heldout_coupled_4005 and sg13g2_tuning_coupled_3004. The sg13g2 groups at two and four times the minimum spacing have no coupling capacitor (see :doc:`nets`), so their rows change by less than 0.3%. The tables give the range per aggressor driver, setting and node kind, over the aligned rows of both splits, and for sg13g2 the worst alignments of the sweep.

sky130 (aligned rows):

.. include:: crosstalk_sky130.rst

sg13g2:

.. include:: crosstalk_sg13g2.rst

CI runs the held-out groups at the first corner without the sweep, with sky130_fd_sc_hd__clkinv_4 and sg13g2_buf_4 as the victims. From an empty result cache, pinned to two cores with two ngspice sessions, ``python -m kozeff crosstalk --kit KIT --ci-sample --workers 2`` took the figures below, with each kit on two cores of its own while other work loaded the machine. With both aggressor slews sky130 took 232.6 ngspice CPU seconds, so its sample keeps the aggressors at the fastest slew (20 ps) alone, a cut that the kit table names. Every held-out group and both aggressor drivers stay in both samples.

.. list-table::
   :header-rows: 1

   * - kit
     - victim driver
     - aggressor slews
     - runs
     - ngspice CPU
     - wall time
   * - sky130, before the cut
     - sky130_fd_sc_hd__clkinv_4
     - 20 and 320 ps
     - 60
     - 232.6 s
     - 171.2 s
   * - sky130
     - sky130_fd_sc_hd__clkinv_4
     - 20 ps
     - 36
     - 153.0 s
     - 95.4 s
   * - sg13g2
     - sg13g2_buf_4
     - 25 and 400 ps
     - 80
     - 135.8 s
     - 105.1 s

Crosstalk models
~~~~~~~~~~~~~~~~

``python -m kozeff coupled --kit KIT --doc`` modelled every row of those tables with the gated and the switch-factor model. On sg13g2 that is 11392 rows (3200 quiet and aligned, 8192 of the sweep), modelled in 4263 s on three worker processes with 8877 CPU seconds, and on sky130 2720 quiet and aligned rows, in 1203 s on two with 2189 CPU seconds, while other work loaded the machine.

Every victim arc and edge of both kits misses 5% or 2 ps on some held-out row, so each stands in ``signoff/pending`` under ``kozeff:crosstalk:`` with its worst delay and slew and its stopped rows. The gated model meets the bound on most quiet rows and loses it under the aggressors, most of all beside the opposite aggressor, where its delays are early and where the charge balance of a weak victim beside sg13g2_buf_16 or sky130_fd_sc_hd__buf_16 has no root in the load range. Counted per row (every node of a victim condition and aggressor setting), on the sg13g2 held-out groups:

.. list-table::
   :header-rows: 1

   * - setting
     - rows
     - gated model within 5% or 2 ps
     - gated model stopped
     - switch-factor model within
     - switch-factor model refused or stopped
   * - quiet
     - 320
     - 280
     - 18
     - 225
     - 18
   * - same way, 25 ps
     - 320
     - 225
     - 49
     - 155
     - 102
   * - same way, 400 ps
     - 320
     - 284
     - 0
     - 154
     - 90
   * - opposite, 25 ps
     - 320
     - 161
     - 102
     - 154
     - 102
   * - opposite, 400 ps
     - 320
     - 161
     - 101
     - 154
     - 101

The 18 quiet rows that stop are sg13g2_mux2_1 and sg13g2_nor2_1 on sg13g2_heldout_coupled_4002, whose Ceff lies above the 250 fF end of their tables, as on the beyond nets. On the sky130 held-out groups, of 256 rows per setting, the gated model is within the bound on 208 quiet rows, 154 and 151 same-way rows (20 and 320 ps, 2 and 4 stopped) and only 33 and 32 opposite ones (92 and 87 stopped), and the switch-factor model on 130 quiet rows and on 1 to 18 of the others, refusing 126 to 165 same-way rows.

The tables give, per victim arc and edge and split, the worst delay and slew error of each model over the quiet and aligned rows and the rows that each stopped. The switch-factor model is reported and never gated.

sky130:

.. include:: coupled_stage_sky130.rst

sg13g2:

.. include:: coupled_stage_sg13g2.rst

Skew sweep
~~~~~~~~~~

Per held-out group, the tables give how many swept settings (victim arc and edge, aggressor driver, setting and slew, at the victim node latest in the aligned run) the gated model puts its worst alignment within a quarter slew of ngspice's, and the setting whose worst alignment is latest in ngspice, with that alignment and delay from ngspice and from the model. On the sg13g2 groups at two and four times the minimum spacing nothing couples, so the delays of a setting differ only by the reference's step error and their worst skew is noise. On the four sg13g2 groups that couple, the model finds the worst alignment within a quarter slew of ngspice's in 75 of 128 same-way settings and 61 of 128 opposite ones, where 57 opposite settings stop at every skew. At ngspice's worst skew its delay at that node is within -5.4% and +2.1% of ngspice's in eight of ten of the 130 settings that it gives (median -0.8%). On sky130, for sky130_fd_sc_hd__buf_8 alone, it finds 24 of 64 same-way and 55 of 64 opposite settings, and at ngspice's worst skew it is within -4.5% and +5.5% in eight of ten of the 90 settings that it gives (median +0.5%).

sky130, sky130_fd_sc_hd__buf_8 only:

.. include:: coupled_skew_sky130.rst

sg13g2:

.. include:: coupled_skew_sg13g2.rst

OpenSTA and the coupling factor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m kozeff coupled-sta --kit KIT --doc`` timed every victim condition of the quiet and aligned rows in OpenSTA at coupling reduction factors 0, 1 and 2 and with ``-keep_capacitive_coupling``. The kept coupling timed as factor 1 within 0.009 ps on sg13g2 (0.001 ps on sky130). It is a finding that OpenSTA applies one factor to the whole design and has no alignment: at the factor that matches each setting it misses 5% or 2 ps on most rows under a switching aggressor, and on many quiet rows too, where it grounds an aggressor that its driver only holds. The tables count, per setting and quantity, the rows where the matching factor misses, with the worst.

sky130:

.. include:: coupled_opensta_sky130.rst

sg13g2:

.. include:: coupled_opensta_sg13g2.rst

Design review R25 in ngspice
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The case of design review R25 was also run at transistor level, with sky130_fd_sc_hd__clkinv_4 receivers on both nets (8.99 fF each) and sky130_fd_sc_hd__clkinv_4 as the quiet aggressor's driver, through the coupled reference's decks (a script of this work, not committed). ngspice gave 130.96 ps at the driver output and 131.01 ps at the far pin, the gated model the same to 0.01 ps, and the switch-factor model, which grounds the quiet aggressor, 145.79 ps and 145.86 ps (+11.3%).

CI
~~

CI's sample adds three steps per kit at the first corner, beside the stage check: the coupled reference above, the models and gate on it (``python -m kozeff coupled --ci-sample``), and OpenSTA on the held-out groups. Run alone with two workers, the models took 91.2 CPU seconds (96 rows, 47.4 s) on sky130 and 145.1 CPU seconds (160 rows, 71.8 s) on sg13g2, and OpenSTA under 2 s per kit. The second simulation of R25 (``tests/test_coupledstage_ngspice.py``, three ngspice runs) and the unit tests of the models join the unit tests. ``.ci/run`` was not run for this release.

Stage model
-----------

The figures come from ``python -m kozeff stage --kit sky130 --shipped --doc`` and the same command with ``--kit sg13g2``, on the full reference table of the run above. The model reads the driver's tail resistance from the library's CCS vectors and finds Ceff over OpenSTA's DmpCeff charge window (see :doc:`method`). On the held-out nets it meets 5% or 2 ps in every group of sg13g2 (0 of 648 over the bound) and in every sky130 group but 25 of 504, all of them sky130_fd_sc_hd__buf_8 with the output falling. That arc and edge stands in ``signoff/pending`` with its worst error, and every other arc and edge of both kits is claimed. On the tuning nets, which were run first, 24 of 504 sky130 groups missed, all sky130_fd_sc_hd__buf_8 output fall, and none of the 648 of sg13g2. :doc:`method` compares these counts with the first release's model. The worst held-out error of each arc and output edge:

.. list-table::
   :header-rows: 1

   * - driver
     - pin
     - output edge
     - groups
     - worst delay (share of the bound)
     - worst slew (share of the bound)
   * - sky130_fd_sc_hd__a21oi_2
     - A1
     - fall
     - 36
     - +1.81% (0.36)
     - -2.44% (0.49)
   * - sky130_fd_sc_hd__a21oi_2
     - A1
     - rise
     - 36
     - +1.31% (0.26)
     - -0.80% (0.16)
   * - sky130_fd_sc_hd__a21oi_2
     - A2
     - fall
     - 36
     - +1.94% (0.39)
     - -2.43% (0.49)
   * - sky130_fd_sc_hd__a21oi_2
     - A2
     - rise
     - 36
     - +1.27% (0.25)
     - -0.78% (0.16)
   * - sky130_fd_sc_hd__a21oi_2
     - B1
     - fall
     - 108
     - +2.39% (0.48)
     - -4.05% (0.81)
   * - sky130_fd_sc_hd__a21oi_2
     - B1
     - rise
     - 108
     - +1.28% (0.26)
     - -1.22% (0.24)
   * - sky130_fd_sc_hd__buf_8
     - A
     - fall
     - 36
     - -1.51% (0.30)
     - -14.26% (2.85), listed
   * - sky130_fd_sc_hd__buf_8
     - A
     - rise
     - 36
     - +3.07% (0.61)
     - -4.44% (0.89)
   * - sky130_fd_sc_hd__clkinv_4
     - A
     - fall
     - 36
     - +3.41% (0.68)
     - -4.07% (0.81)
   * - sky130_fd_sc_hd__clkinv_4
     - A
     - rise
     - 36
     - -2.65% (0.53)
     - -4.90% (0.98)
   * - sg13g2_buf_4
     - A
     - fall
     - 36
     - +2.99% (0.60)
     - -3.06% (0.61)
   * - sg13g2_buf_4
     - A
     - rise
     - 36
     - +2.13% (0.43)
     - -2.39% (0.48)
   * - sg13g2_mux2_1
     - A0
     - fall
     - 72
     - +1.51% (0.30)
     - -2.05% (0.41)
   * - sg13g2_mux2_1
     - A0
     - rise
     - 72
     - +1.23% (0.25)
     - -1.67% (0.33)
   * - sg13g2_mux2_1
     - A1
     - fall
     - 72
     - +1.51% (0.30)
     - -2.05% (0.41)
   * - sg13g2_mux2_1
     - A1
     - rise
     - 72
     - +1.23% (0.25)
     - -1.67% (0.33)
   * - sg13g2_mux2_1
     - S
     - fall
     - 72
     - +1.53% (0.31)
     - -2.13% (0.43)
   * - sg13g2_mux2_1
     - S
     - rise
     - 72
     - +1.22% (0.24)
     - -1.67% (0.33)
   * - sg13g2_nor2_1
     - A
     - fall
     - 36
     - +1.44% (0.29)
     - -2.15% (0.43)
   * - sg13g2_nor2_1
     - A
     - rise
     - 36
     - +0.93% (0.19)
     - -0.66% (0.13)
   * - sg13g2_nor2_1
     - B
     - fall
     - 36
     - +1.40% (0.28)
     - -2.23% (0.45)
   * - sg13g2_nor2_1
     - B
     - rise
     - 36
     - +0.93% (0.19)
     - +0.85% (0.17)

In each of the 25 groups of sky130_fd_sc_hd__buf_8 that miss, the modelled driver-output slew is too fast, by -5.04% to -14.26% (the worst -10.31 ps of 72.3 ps on sky130_heldout_tree_far_2003 at 320 ps), in 18 groups on far-end nets and 7 on near-end nets. In 3 of the far-end groups sink slews miss as well (11 sink rows, by up to +6.35%), and the delays are within the bound (worst -1.51%). The pull-down stays close to a current source over most of the swing, which no single Rd reproduces (see :doc:`method`).

Ceff over Ctotal reaches 0.296 on sky130 (sky130_fd_sc_hd__buf_8 A falling at 20 ps into sky130_tuning_ladder_far_1010) and 0.495 on sg13g2 (sg13g2_buf_4 A falling at 25 ps into sg13g2_tuning_ladder_far_1010). Every gated Ceff lies inside the library's stage load range, and the smallest is 7.85 fF on sky130 and 9.14 fF on sg13g2.

That range check reads only the rows with pin capacitances at the sinks. The receiver model's rows are marked in the column ``outside_range`` of ``stage_receivers.csv`` where their Ceff lies outside the stage load range or a sink's input slew outside its receiver table, the data set gives the mark in ``receiver_extrapolated``, and the step prints how many groups carry it. These rows are reported and never gated. The full physical table above was not modelled again with the mark. On the CI sample at the first corner, run with the sources that added the mark (``python -m kozeff reference --kit KIT --ci-sample --physical sample --workers 2``, then ``python -m kozeff stage --kit KIT --shipped --workers 4``), 12 of the 84 physical groups of sky130 and 6 of the 108 of sg13g2 are marked, each for a sink slew beyond its receiver table, and no receiver Ceff lies outside the range (the smallest are 49.64 fF and 52.21 fF).

The two-pole part of the error is small against the rest. On ``linear_net`` of each kit (sky130_tuning_ladder_far_1010 and sg13g2_tuning_ladder_far_1010, at the middle slew), ngspice on the model's own linear circuit differs from the two-pole responses by at most 0.17 ps in delay and 0.70 ps in slew, both at the driver pin of sky130_fd_sc_hd__buf_8. On sg13g2 the largest differences are 0.12 ps and 0.66 ps, at the driver pin of sg13g2_buf_4.

On the beyond nets every sky130 driver misses on every net, by up to +90.43% in delay (sky130_fd_sc_hd__a21oi_2 from B1 falling at 20 ps on sky130_beyond_1901). On sg13g2 only sg13g2_buf_4 misses, with driver-output slews from -18.44% to -19.58%, while sg13g2_mux2_1 and sg13g2_nor2_1 stay within the bound (worst +4.77%, sg13g2_nor2_1 on sg13g2_beyond_1901). Each beyond net stands in ``signoff/pending`` with the errors of the drivers that miss on it.

Against the physical reference, with the receivers' transistors, the model's delays with pin capacitances at the sinks are up to 11.75% too long on the held-out nets of sky130 and 8.74% on those of sg13g2. The receiver model of that run, which took its delays and slews from two whole runs with ``receiver_capacitance1`` and ``receiver_capacitance2`` at every sink, brings the worst delay down to +3.93% and +3.25%, and what still misses is slew. The windows in time order replace it, and their figures at every corner are in :doc:`method` (Receiver model). The worst errors by share of the bound over the held-out physical rows of each driver, which cover all 504 and 648 held-out groups:

.. list-table::
   :header-rows: 1

   * - driver
     - worst delay (share of the bound)
     - worst slew (share of the bound)
     - where the worst slew is
     - within 5% or 2 ps
   * - sky130_fd_sc_hd__a21oi_2
     - +3.32% (0.66)
     - -5.31% (1.06)
     - U1:A1, sky130_heldout_ladder_near_2000, A1 fall A2=1 B1=0, 20 ps
     - no
   * - sky130_fd_sc_hd__buf_8
     - +3.53% (0.71)
     - -13.51% (2.70)
     - U0:X, sky130_heldout_tree_far_2003, A fall, 320 ps
     - no
   * - sky130_fd_sc_hd__clkinv_4
     - +3.93% (0.79)
     - -8.06% (1.61)
     - U0:Y, sky130_heldout_tree_far_2011, A fall, 20 ps
     - no
   * - sg13g2_buf_4
     - +3.25% (0.65)
     - -4.81% (0.96)
     - U2:A, sg13g2_heldout_tree_far_2007, A rise, 100 ps
     - yes
   * - sg13g2_mux2_1
     - +2.06% (0.41)
     - +5.14% (1.03)
     - U0:X, sg13g2_heldout_tree_near_2005, S fall A0=0 A1=1, 25 ps
     - no
   * - sg13g2_nor2_1
     - +2.14% (0.43)
     - +7.29% (1.46)
     - U4:A, sg13g2_heldout_tree_near_2009, B fall A=0, 25 ps
     - no

The five drivers that miss stood in ``kozeff:stage-model:real-receivers`` with these figures until the windows were taken in time order. The receiver loads bring the slew errors of sg13g2_mux2_1 and sg13g2_nor2_1 down from +7.10% and +10.22% with pin capacitances. The driver-output slews of sky130_fd_sc_hd__buf_8 and sky130_fd_sc_hd__clkinv_4 miss by about as much with pin capacitances (-13.10% and -7.37%) as with receiver loads. sky130_fd_sc_hd__a21oi_2 is within the bound in slew with pin capacitances (worst +4.05%) but misses by up to -5.31% with receiver loads. The rows of the tables below give the medians and worst errors per driver and node, and ``python -m kozeff histograms --kit KIT`` draws the receiver model's errors per kit and per driver (``histogram_receivers_KIT.png``).

sky130, every split:

.. include:: stage_sky130.rst

sg13g2, every split:

.. include:: stage_sg13g2.rst

The strongest buffers
---------------------

sky130_fd_sc_hd__buf_16 and sg13g2_buf_16 joined the libraries of every corner, each refined from the starting grid by ``make plan`` (12 by 10 points at tt_025C_1v80 and typ_1p20V_25C, 518 and 478 runs). ``signoff run`` on the libraries with both buffers passed every item of each at every corner: per kit 6 logic, 9 liberty and 27 arcs items of the buffer, and the kit medians became 9.31%, 19.37% and 10.22% on sky130 (tt, ss, ff) and 3.95%, 3.51% and 4.44% on sg13g2 (typ, slow, fast). Those signoff runs were made in a work tree beside the repository, where the lock check does not apply. Yosys still maps the test design onto both libraries.

Every RC net of the kit is paired with the buffer in the reference (both kinds of sink), and the stage check covers it at every corner. The figures below come from ``python -m kozeff reference --kit KIT --corner CORNER`` (every net, both kinds of sink) and ``python -m kozeff stage --kit KIT --corner CORNER --shipped`` on that table, for each kit and corner. The buffer keeps the tail resistance of the CCS tables, as every driver does. Its delays are within the bound except sky130's output rise at tt_025C_1v80 and ff_n40C_1v95, and every driver-output slew is too fast, the sign and size of sky130_fd_sc_hd__buf_8's output fall. Both output edges of both buffers stand in ``signoff/pending`` at every corner with these worst held-out errors (36 groups each):

.. list-table::
   :header-rows: 1

   * - kit and corner
     - output fall, delay / slew
     - output rise, delay / slew
   * - sky130 tt_025C_1v80
     - +2.67% / -22.88%
     - +6.08% / -6.54%
   * - sky130 ss_100C_1v60
     - +1.61% / -24.39%
     - +4.81% / -5.33%
   * - sky130 ff_n40C_1v95
     - +2.75% / -19.77%
     - +7.20% / -5.67%
   * - sg13g2 typ_1p20V_25C
     - +2.44% / -15.58%
     - +3.61% / -21.15%
   * - sg13g2 slow_1p08V_125C
     - +2.16% / -18.03%
     - +3.33% / -15.42%
   * - sg13g2 fast_1p32V_m40C
     - +3.24% / -10.41%
     - +4.06% / -12.64%

On the same held-out rows at the first corner (``python -m kozeff opensta --kit KIT --splits heldout --all-calculators``), OpenSTA's dmp_ceff_elmore gives the buffers' driver delay a worst of +6.84% (sky130) and +3.83% (sg13g2) and driver slews of -21.69% and -28.80%, and ccs_ceff a worst delay of +24.71% and +17.78% and slews of -30.32% and -21.74%. ccs_ceff fell back to dmp_ceff_elmore on 6 of the 72 sky130 rows, those whose C2 is 0.092 fF.

The current-limit study of :doc:`method` found no driver model that removes these misses on the tuning nets without moving a claimed arc past the bound, so the listed arcs of sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__clkinv_4 and sg13g2_buf_4 stand as before, and the full held-out gate at every corner gave the same rows and errors as the CI run of a6525c4.

Stage model on RLC lines
------------------------

The figures come from ``python -m kozeff stage --kit sky130 --workers 2 --doc`` and the same command with ``--kit sg13g2``, on the sources of commit 20e52c1, which made the second step on RLC lines exact, run on this eight-core machine with other work on it. They read the full reference of the first corner (see RLC lines above), which ``python -m kozeff reference --kit KIT --workers 2`` wrote again from the result cache. The step modelled 768 sky130 groups and their 768 twins in 129.4 s on two workers (251.1 CPU seconds), and 960 sg13g2 groups and their twins in 176.7 s (319.0 CPU seconds).

On the held-out lines the RLC gate misses in none of the 384 sky130 groups and in 4 of the 480 of sg13g2, and on the tuning lines in none and 3. Every miss is a slew of sg13g2_buf_16, too fast, on three of the four sg13g2 lines longer than 2.5 mm (sg13g2_rlc_tuning_5001, sg13g2_rlc_heldout_6001 and sg13g2_rlc_heldout_6006). Both arcs and edges of sg13g2_buf_16 miss on held-out lines and stand in ``signoff/pending`` as ``kozeff:stage-model:rlc:sg13g2_buf_16:A:fall`` (worst slew -5.30%, 1.06 of the bound) and ``kozeff:stage-model:rlc:sg13g2_buf_16:A:rise`` (worst slew -6.71%, 1.34 of the bound), beside the RC rows of the same arcs. Every other driver of both kits is within the bound on the RLC lines, with a worst of 0.32 of the bound (sky130_fd_sc_hd__buf_16). The worst held-out error per driver, on the RLC lines, on their twins and on the RC families (ladder and tree) of the same run, with the largest inductance share of the held-out lines:

.. list-table::
   :header-rows: 1

   * - driver
     - RLC lines, delay
     - RLC lines, slew
     - twins, delay
     - twins, slew
     - RC families, delay
     - RC families, slew
     - largest inductance share, delay and slew
   * - sky130_fd_sc_hd__a21oi_2
     - +0.96%
     - +0.94%
     - +0.96%
     - +0.96%
     - +2.39%
     - -4.05%
     - 1.0001, 0.9997
   * - sky130_fd_sc_hd__buf_16
     - -0.74%
     - -1.62%
     - -0.60%
     - -1.00%
     - +6.08% (misses)
     - -22.88% (misses)
     - 0.9990, 1.0111
   * - sky130_fd_sc_hd__buf_8
     - -0.74%
     - +0.83%
     - -0.71%
     - +0.86%
     - +3.07%
     - -14.26% (misses)
     - 0.9996, 1.0030
   * - sky130_fd_sc_hd__clkinv_4
     - -0.62%
     - +1.20%
     - -0.61%
     - +1.21%
     - +3.41%
     - -4.90%
     - 0.9998, 1.0008
   * - sg13g2_buf_16
     - +2.29%
     - -6.71% (misses)
     - -0.75%
     - -1.41%
     - +3.61%
     - -21.15% (misses)
     - 0.9809, 1.0334
   * - sg13g2_buf_4
     - -0.66%
     - +1.46%
     - -0.64%
     - +1.46%
     - +2.99%
     - -3.06%
     - 1.0017, 1.0035
   * - sg13g2_mux2_1
     - +1.20%
     - +0.68%
     - +1.19%
     - +0.69%
     - +1.53%
     - -2.13%
     - 1.0001, 0.9997
   * - sg13g2_nor2_1
     - -0.86%
     - +0.89%
     - -0.85%
     - +0.90%
     - +1.44%
     - -2.23%
     - 1.0009, 0.9974

On every driver but the two strongest buffers a line and its twin have the same worst error within 0.05%, since the inductance moves their reference by less than 0.5%. The misses of sg13g2_buf_16 come from the Thevenin driver, not from the second step, which solves the model's circuit exactly (the second simulation below). Behind its tail resistance (78 ohm to 138 ohm on these rows) the model's own inductance share is the opposite of ngspice's. On sg13g2_rlc_heldout_6006 with A rising at 25 ps the model's sink slew on the line is 0.964 of that on the twin, while ngspice's is 1.033 of the twin's, and on sg13g2_rlc_tuning_5001 the model's is 0.894 against ngspice's 1.016. The linear source sharpens the edge that the line's inductance lets through, and the transistor output stage, which behaves as a current source over most of the swing (see :doc:`method`, Current-limited output stages), does not. The twins of the same rows are within 0.1% (6006) and 0.7% (5001). The weak drivers read their tables beyond the index on the long lines, 66 of the 384 held-out groups of sky130 (sky130_fd_sc_hd__a21oi_2 and sky130_fd_sc_hd__clkinv_4) and 96 of the 480 of sg13g2 (sg13g2_mux2_1 and sg13g2_nor2_1). They stay gated, and all of them are within the bound. The largest inductance share of any RLC row at the first corner is 1.0968, the driver-output slew of sg13g2_buf_16 on the tuning line sg13g2_rlc_tuning_5001 (A falling at 100 ps). On the held-out lines it is 1.0334, at the sinks of sg13g2_rlc_heldout_6006 (A rising at 25 ps), and on sky130 1.0111 (held out) and 1.0182 (tuning), both driver-output slews of sky130_fd_sc_hd__buf_16.

The first version of the stage model on RLC lines, with the two-pole fits of :doc:`method` in its second step, missed on sky130_fd_sc_hd__buf_16 A falling (driver-output slew -5.96%) and passed sg13g2_buf_16 with a worst of 0.97 of the bound, because its nodes fell back to one pole and lost the inductance, which on sg13g2_buf_16 happened to offset the Thevenin driver's error.

No RLC pi of the first corner overshoots behind its Rd, so the step ran no second simulation there. ``tests/test_stage_ngspice.py`` runs it on sg13g2_buf_16 A falling at 400 ps into sg13g2_rlc_tuning_5001 at fast_1p32V_m40C, whose RLC pi behind Rd (53.6 ohm) overshoots by 8.2% under a step. The line has 122 modes, and ngspice and the second step agree within 0.01% at both nodes:

.. list-table::
   :header-rows: 1

   * - node
     - dominant mode
     - delay, model against ngspice
     - slew, model against ngspice
   * - driver output U0:X
     - -5747 per ns
     - 149.374 ps against 149.365 ps (+0.006%)
     - 51.668 ps against 51.666 ps (+0.003%)
   * - far sink U1:A
     - -54.79 +- 70.71j per ns
     - 151.874 ps against 151.878 ps (-0.002%)
     - 44.752 ps against 44.750 ps (+0.003%)

The two-pole fits of the first version gave -0.83% and -4.63% at the driver output (one pole) and +0.01% and -2.06% at the far sink (a complex pair) on the same pair.

sky130:

.. include:: stage_rlc_sky130.rst

sg13g2:

.. include:: stage_rlc_sg13g2.rst

Slow and fast corners
~~~~~~~~~~~~~~~~~~~~~

The RLC reference of every later corner was run with ``python -m kozeff reference --kit KIT --corner CORNER --splits rlc_tuning rlc_heldout --physical none --workers 2`` and modelled with ``python -m kozeff stage --kit KIT --corner CORNER --workers 2``, the reference on the sources of commit 0988fd6 and the stage step on those of 2011d60, beside each corner's RC reference from an earlier full run. The reference took 3117.1 ngspice CPU seconds at ss_100C_1v60 and 2161.5 at ff_n40C_1v95 on sky130, and 3259.7 at slow_1p08V_125C and 1679.5 at fast_1p32V_m40C on sg13g2, ff_n40C_1v95 and fast_1p32V_m40C partly from the result cache of the fault search (36 and 42 runs). Modelling the lines and twins took 218.5, 272.1, 317.4 and 287.6 CPU seconds.

Only sg13g2_buf_16 misses, at fast_1p32V_m40C, on both edges: ``kozeff:stage-model:fast_1p32V_m40C:rlc:sg13g2_buf_16:A:fall`` (worst slew -9.17%, 1.83 of the bound) and ``kozeff:stage-model:fast_1p32V_m40C:rlc:sg13g2_buf_16:A:rise`` (worst slew -11.90% and delay -4.05%) stand in ``signoff/pending``. 11 of the 480 held-out sg13g2 groups miss there, on four of the eight held-out lines, and 9 of the 480 tuning groups, on sg13g2_rlc_tuning_5001 and sg13g2_rlc_tuning_5003. The misses follow the tail resistance of sg13g2_buf_16 on these rows, 54 to 89 ohm at fast_1p32V_m40C, 78 to 138 ohm at the first corner and 136 to 211 ohm at slow_1p08V_125C, where it passes with a worst of 0.39 of the bound. Every sky130 driver passes at both corners. On the tuning lines sky130_fd_sc_hd__buf_16 misses at ff_n40C_1v95 in 2 of 384 groups (-5.63% sink slew on sky130_rlc_tuning_5001, A falling at 20 ps). The largest inductance share of any row is 1.1917, the driver-output slew of sg13g2_buf_16 on sg13g2_rlc_tuning_5001 at fast_1p32V_m40C (A falling at 25 ps), and the largest of sky130 is 1.0287, that of sky130_fd_sc_hd__buf_16 on sky130_rlc_tuning_5001 at ff_n40C_1v95 (A falling at 80 ps). The worst held-out errors per corner and driver, with the RC families of the same runs:

.. list-table::
   :header-rows: 1

   * - corner
     - driver
     - RLC lines, delay
     - RLC lines, slew
     - twins, delay
     - twins, slew
     - RC families, delay
     - RC families, slew
     - largest inductance share, delay and slew
   * - ss_100C_1v60
     - sky130_fd_sc_hd__a21oi_2
     - -0.64%
     - +0.75%
     - -0.65%
     - +0.76%
     - +1.67%
     - -3.12%
     - 1.0000, 1.0002
   * - ss_100C_1v60
     - sky130_fd_sc_hd__buf_16
     - -0.99%
     - +0.86%
     - -0.97%
     - +0.76%
     - +4.81% (misses)
     - -24.39% (misses)
     - 0.9995, 1.0045
   * - ss_100C_1v60
     - sky130_fd_sc_hd__buf_8
     - -0.61%
     - +0.94%
     - -0.59%
     - +0.98%
     - +1.68% (misses)
     - -6.81% (misses)
     - 0.9998, 1.0013
   * - ss_100C_1v60
     - sky130_fd_sc_hd__clkinv_4
     - -0.68%
     - +1.06%
     - -0.68%
     - +1.06%
     - +1.51%
     - -4.20%
     - 0.9999, 0.9995
   * - ff_n40C_1v95
     - sky130_fd_sc_hd__a21oi_2
     - -0.66%
     - -1.92%
     - -0.66%
     - -1.90%
     - -3.71%
     - -4.42%
     - 1.0003, 1.0008
   * - ff_n40C_1v95
     - sky130_fd_sc_hd__buf_16
     - -0.68%
     - -3.76%
     - -0.47%
     - -2.02%
     - +7.20% (misses)
     - -19.77% (misses)
     - 0.9987, 1.0179
   * - ff_n40C_1v95
     - sky130_fd_sc_hd__buf_8
     - -0.62%
     - +1.21%
     - -0.57%
     - +1.05%
     - -3.94% (misses)
     - -24.22% (misses)
     - 1.0008, 1.0060
   * - ff_n40C_1v95
     - sky130_fd_sc_hd__clkinv_4
     - -0.71%
     - -0.91%
     - -0.71%
     - -0.89%
     - -4.96% (misses)
     - -6.02% (misses)
     - 0.9998, 1.0012
   * - slow_1p08V_125C
     - sg13g2_buf_16
     - -0.89%
     - -1.95%
     - -0.78%
     - +1.42%
     - +3.33% (misses)
     - -18.03% (misses)
     - 1.0025, 0.9869
   * - slow_1p08V_125C
     - sg13g2_buf_4
     - -0.71%
     - +0.95%
     - -0.68%
     - +0.92%
     - +1.32%
     - -2.83%
     - 0.9995, 1.0015
   * - slow_1p08V_125C
     - sg13g2_mux2_1
     - -1.11%
     - +0.50%
     - -1.11%
     - +0.50%
     - +1.36%
     - -1.22%
     - 1.0001, 1.0002
   * - slow_1p08V_125C
     - sg13g2_nor2_1
     - -0.73%
     - +0.55%
     - -0.73%
     - +0.56%
     - +1.18%
     - -1.20%
     - 0.9994, 1.0021
   * - fast_1p32V_m40C
     - sg13g2_buf_16
     - -4.05% (misses)
     - -11.90% (misses)
     - -0.81%
     - -2.28%
     - +4.06% (misses)
     - -12.64% (misses)
     - 1.0543, 1.1358
   * - fast_1p32V_m40C
     - sg13g2_buf_4
     - -1.17%
     - -1.20%
     - -0.48%
     - +1.06%
     - +4.25% (misses)
     - -5.06% (misses)
     - 0.9920, 0.9926
   * - fast_1p32V_m40C
     - sg13g2_mux2_1
     - +1.04%
     - +0.69%
     - -1.03%
     - +0.72%
     - +1.30%
     - -2.81%
     - 1.0003, 0.9989
   * - fast_1p32V_m40C
     - sg13g2_nor2_1
     - -0.88%
     - +1.10%
     - -0.77%
     - +1.10%
     - +1.84%
     - -3.23%
     - 0.9970, 1.0037

At fast_1p32V_m40C the step ran the second simulation on the least damped group, sg13g2_buf_16 A falling at 400 ps into sg13g2_rlc_heldout_6000, whose RLC pi behind Rd (53.6 ohm) overshoots by 11.03%. The second step and ngspice agreed within 0.05% at the driver output and both sinks (35 modes, the sinks' dominant mode -186.9 +- 275.8j per ns).

Planted faults
--------------

Each stage fault is a patch under ``tests/faults`` and a ``[[fault]]`` entry whose command runs the stage check of one row, ``python -m kozeff stage-row``, on a tuning net. The row was chosen on the tuning reference, among the rows where the clean model is within the bound and the patched one is not. signoff's faults check runs the command on a clean copy first, and in the CI run it caught every entry of both configurations. The figures below come from each entry's command on a clean copy and on a copy with the patch applied, both reading the first corner's reference table.

.. list-table::
   :header-rows: 1

   * - fault
     - kit
     - row
     - clean model, worst share of the bound
     - patched model, worst error
   * - Ceff stops at Ctotal
     - sky130
     - sky130_fd_sc_hd__clkinv_4 A fall, 320 ps, sky130_tuning_ladder_far_1010
     - 0.38
     - delay +26.39% at the driver output (5.28 of the bound)
   * - C1 and C2 exchanged
     - sky130
     - sky130_fd_sc_hd__clkinv_4 A rise, 320 ps, sky130_tuning_ladder_far_1002
     - 0.51
     - delay +21.36% at the driver output (4.27 of the bound)
   * - Rd divided by 1000
     - sky130
     - sky130_fd_sc_hd__clkinv_4 A rise, 320 ps, sky130_tuning_tree_far_1003
     - 0.51
     - slew -13.76% at a sink (2.75 of the bound)
   * - Ceff stops at Ctotal
     - sg13g2
     - sg13g2_buf_4 A fall, 25 ps, sg13g2_tuning_ladder_far_1006
     - 0.59
     - delay +14.09% at the driver output (2.82 of the bound)
   * - C1 and C2 exchanged
     - sg13g2
     - sg13g2_buf_4 A fall, 25 ps, sg13g2_tuning_tree_far_1003
     - 0.57
     - delay +14.82% at the driver output (2.96 of the bound)
   * - Rd divided by 1000
     - sg13g2
     - sg13g2_buf_4 A fall, 25 ps, sg13g2_tuning_tree_far_1003
     - 0.57
     - slew -20.25% at a sink (4.05 of the bound)
   * - rise and fall tables of sg13g2_nor2_1 exchanged
     - sg13g2
     - sg13g2_nor2_1 B rise with A = 0, 25 ps, sg13g2_tuning_ladder_near_1004
     - 0.02
     - slew +175.42% at the driver output (34.32 of the bound)
   * - inductances left out of an RLC line's second step
     - both configurations
     - sg13g2_buf_16 A fall, 100 ps, sg13g2_rlc_tuning_5001
     - 0.89
     - slew -10.04% at the driver output (2.01 of the bound)
   * - aggressor ramps reversed in the gated crosstalk model
     - sky130
     - sky130_fd_sc_hd__clkinv_4 A rise, 80 ps, sky130_tuning_coupled_3004 beside sky130_fd_sc_hd__buf_16 switching the same way at 20 ps
     - 0.36
     - slew +315.80% at a sink (63.16 of the bound)
   * - aggressor ramps reversed in the gated crosstalk model
     - sg13g2
     - sg13g2_nor2_1 B rise with A = 0, 100 ps, sg13g2_tuning_coupled_3006 beside sg13g2_buf_16 switching the same way at 25 ps
     - 0.17
     - delay +259.10% at the driver output (51.82 of the bound)

The clean and the patched model of the RLC fault were run on every tuning row of every driver at the first corner of both kits, and of sky130_fd_sc_hd__buf_16 at ff_n40C_1v95. Leaving the inductances out solves each line as its twin, so it moves a row by about the model's own inductance share. It moved no sky130 row by more than 0.08 of the bound at the first corner (sky130_fd_sc_hd__buf_8 A falling at 320 ps on sky130_rlc_tuning_5003) and 0.14 at ff_n40C_1v95, and it put three sg13g2_buf_16 rows on sg13g2_rlc_tuning_5001 that the clean model passes past the bound: A falling at 100 ps (0.89 clean, 2.01 patched), A falling at 25 ps (0.93 and 1.66) and A rising at 400 ps (0.37 and 1.10). The entry takes the first, whose patched error is the largest. The fault lies in code that both kits share, and the sky130 configuration runs the same sg13g2 row. In CI the first corner's RLC reference holds the held-out lines only, so the command simulates the pair alone, which gives the same driver-output slew (67.906 ps) and the same worst share of 0.89, in 0.6 ngspice CPU seconds. The sg13g2 rows moved with the DmpCeff window. With sg13g2_buf_4 A rising at 400 ps, the Ctotal and C1/C2 faults left the delay only 5.3% and 5.7% late, just past the bound, so both rows use A falling at 25 ps, whose short window sees less of the far capacitance. The Rd fault moved from sg13g2_mux2_1 to sg13g2_buf_4, because the tail resistance of sg13g2_mux2_1 (about 1.5 kohm) is three times the wire resistance of sg13g2_tuning_tree_far_1003, and dividing it moved the sink slews by only 6%.

The crosstalk fault's command is ``python -m kozeff coupled-row``, the crosstalk check of one aligned same-way row of a tuning group, which it takes from the coupled table or, where CI's sample lacks it, simulates alone (sg13g2_nor2_1 agreed with the full table's row within 0.01 ps in delay and slew). Both rows were chosen among the tuning rows of the full coupled reference where the clean gated model is well within the bound, and the fault makes a same-way aggressor act as an opposite one.

Histograms
----------

``python -m kozeff histograms --kit KIT`` draws, from ``stage.csv``, one figure per kit and one per driver of the signed error of delay and slew against ngspice, with the driver output and the sinks, the tuning and the held-out nets as separate series, in 2% bins from -40% to +40% (the outer bins hold everything beyond), and dashed lines at the 5% bound (rows under 40 ps have the 2 ps floor instead). The files are ``build/stage/KIT/CORNER/histogram_*.png``. From the full reference table above they hold, per kit and quantity, 504 driver-output and 1890 sink errors on the tuning nets and 504 and 1806 on the held-out nets on sky130, and 648 and 2430, and 648 and 2322 on sg13g2. ``histogram_receivers_KIT.png`` draws as many errors of the receiver model against the physical reference, since the physical reference ran on every pair.

The shipped tables
------------------

``python -m kozeff stage --kit KIT --shipped`` runs the same model with the kit's shipped Liberty of the corner as the Thevenin source, read through liberty-parser at run time, and writes ``stage_shipped.csv`` with ``library`` set to ``shipped``. The shipped libraries carry no CCS vectors at these corners, so this run keeps the slew-slope Rd. The receivers keep kozeff's pin capacitances, as in the reference runs. The table share is the shipped table against kozeff's own at the row's Ceff, at the driver output, as a share of the ngspice value. kozeff's tables are held to ngspice by signoff, so the table share is the error that the shipped tables bring. These figures are reported and never gated.

From the run of the Stage model section, the shipped tables add mostly their own error. On sky130 the median delay error at the driver output is +21.98% for sky130_fd_sc_hd__buf_8, of which the table brings +20.50%, +5.43% for sky130_fd_sc_hd__clkinv_4 (table +8.59%) and -0.47% for sky130_fd_sc_hd__a21oi_2, whose shipped tables differ from kozeff's by up to 75% at some points. The median slew error of buf_8 is +30.33%. On sg13g2 the median delay error at the driver output is +9.55% for sg13g2_buf_4 (table +10.50%), -1.83% for sg13g2_mux2_1 and +0.53% for sg13g2_nor2_1. The gated numbers therefore stand on kozeff's own library.

sky130:

.. include:: shipped_sky130.rst

sg13g2:

.. include:: shipped_sg13g2.rst

OpenSTA beside the reference
----------------------------

The figures come from ``python -m kozeff opensta --kit sky130 --all-calculators --doc`` and the same command with ``--kit sg13g2``, run on the libraries with CCS data that ``python -m kozeff library`` wrote, on the reference and stage tables of ``make reference`` and ``make stage`` above, with every row setting the transition of every input port and disabling the arcs from the driver's side pins. OpenSTA timed the 1008 rows of the 72 tuning and held-out pairs of sky130 and the 1296 rows of those of sg13g2 under each of five calculators, in 32 s and 29 s. In every row exactly the state's timing group stayed enabled under case analysis. The summaries below are of the held-out rows. The waveform slew columns give the driver waveform slew that ``report_dcalc`` prints, beside the timed slew, where the calculator prints one.

OpenSTA's default calculator, dmp_ceff_elmore, misses ngspice's delay by at most +4.1% at the driver output and +7.7% at a sink on sky130 (kozeff +3.1% and +3.4%), and by at most 4.0% on sg13g2 (kozeff 3.0%). Its slew medians are within 5%. On every arc with one timing group the timed driver slew equals the driver waveform slew, and the worst slew errors are -10.4% at the driver output and +24.5% at a sink on sky130 (both sky130_fd_sc_hd__buf_8) and -11.5% and -17.1% on sg13g2 (both sg13g2_buf_4). On these two drivers kozeff's worst slew error is the smaller of the two, except at the driver output of sky130_fd_sc_hd__buf_8, where it is -14.3%. The arcs with a timing group per side state are the exception. The timed slews of sky130_fd_sc_hd__a21oi_2 from B1 reach +48.5% and those of sg13g2_mux2_1 +16.3%, while the driver waveform slews of the same rows are within -4.6% and -5.3% (see below). These are findings of the comparison and fail nothing.

Before the rows were repaired, this section gave slew outliers of +113% (sky130_fd_sc_hd__a21oi_2 from A1 and A2 on the held-out far-end trees) and +206% (sg13g2_nor2_1), and read them as OpenSTA's Dartu, Menezes and Pileggi fit failing and falling back to the table at Ctotal. The repaired run does not bear that out. dmp_ceff_elmore prints a driver waveform slew in every row, and the same arcs now miss by at most -4.0% (a21oi_2 from A1 and A2, both splits) and -4.2% (sg13g2_nor2_1). The outliers were transitions that earlier rows had set on the side ports. OpenSTA still takes a slew through an arc from a pin held by set_case_analysis, so a row's timed slew carried the transition that the row before it had given its side port. A zero transition on the side port is not enough, because the side arc's own table still gives an output slew, so the arcs from the side pins are disabled for the row and enabled again after it. ``tests/test_sta.py`` runs a row of sg13g2_nor2_1 from B after one from A, and one of sky130_fd_sc_hd__a21oi_2 from B1 after one from A1, in one OpenSTA session, and requires the second row's timed arrivals and slews to equal those of the same row run alone. Both fail with the earlier script.

Against each other, dmp_ceff_two_pole equals dmp_ceff_elmore at the driver output and differs only at the sinks, and arnoldi differs from both (slews up to +62.7% at the driver output of sky130_fd_sc_hd__buf_8 and +28.6% of sg13g2_buf_4). Neither arnoldi nor prima prints a driver waveform slew. OpenSTA's pi model of every row equals kozeff's within 0.33% in C2, and within 0.005% in C1 and R. The largest gap is the tiny C2 of sky130_heldout_ladder_near_2000, and ``tests/test_sta.py`` holds one net to 1%.

OpenSTA's table lookup is held against a bilinear interpolation by hand of the same library. For sg13g2_buf_4 from A rising, at an input slew of 971.96 ps and a load of 301.57 fF (30% and 60% into the last interval of each index, whose four corners all differ), ``report_dcalc`` prints a delay of 522.634 ps and a slew of 317.148 ps on a lumped load, against 522.634 ps and 317.148 ps by hand. ``tests/test_sta.py`` holds both to 0.1%.

Against the physical reference, with the receivers' transistors, OpenSTA and kozeff miss alike in delay (up to 11.3% and 11.8% on sky130 under dmp_ceff_elmore), since neither models the receivers.

ccs_ceff and prima read the library's output current vectors, and ``--all-calculators`` runs ccs_ceff as a fifth calculator under the same case analysis and port transitions. Two things in the libraries stopped both of them until the writer was changed (see the method). The sky130 library had no ``voltage_map`` named VDD, under which OpenSTA 3.1 looks up the supply of every CCS calculation (errors 1700 and 1720). Thirteen vectors of sg13g2_mux2_1 began with an interval in which the output did not move, and OpenSTA's time at 0 V became zero divided by zero there (a region Ceff of NaN under ccs_ceff and a failed assertion under prima, first on the row of sg13g2_mux2_1 from S falling at 400 ps with A0=0 A1=1 on sg13g2_heldout_ladder_far_2002). Neither calculator reads the ``receiver_capacitance`` tables. With every receiver table of the sg13g2 library tripled, both time a row to the same arrivals and slews (``test_opensta_does_not_read_the_receiver_tables`` in ``tests/test_sta.py``), so against the physical reference they load the sinks exactly as the other calculators do.

ccs_ceff takes its CCS path only where the input slew, the pi model's C2 and the total load lie inside the vectors' grid, and returns the dmp_ceff_elmore result elsewhere. By the ``ccs_path`` column of ``opensta.csv`` it fell back on 168 of the 1008 sky130 rows (42 of the 504 held-out rows) and on none of the 1296 sg13g2 rows. The sky130 rows that fell back are all those of the four near-end nets whose C2 (0.09 fF to 0.38 fF) lies below the smallest vector load of 0.5 fF. On the held-out rows ccs_ceff's delay has a median of -0.4% at the driver output and -0.3% at the sinks on sky130, and -0.6% and -0.3% on sg13g2. Its worst delay errors are +15.6% on sky130 (sky130_fd_sc_hd__buf_8 with A falling at 20 ps on sky130_heldout_tree_far_2003) and +9.4% on sg13g2 (sg13g2_buf_4 with A falling at 25 ps on sg13g2_heldout_tree_far_2003), against +7.7% and -4.0% for dmp_ceff_elmore. Its driver slews on the CCS path are lower than ngspice's on the buffers and the inverter, with medians of -15.3% on sky130_fd_sc_hd__buf_8, -7.4% on sky130_fd_sc_hd__clkinv_4 and -5.1% on sg13g2_buf_4, and worst errors of -27.6% and -22.2% on the two buffers. On the arcs with a timing group per side state its timed slews are raised as under dmp_ceff_elmore, up to +41.2% on sky130_fd_sc_hd__a21oi_2 from B1 and +20.0% on sg13g2_mux2_1. Against the physical reference its worst delay error is +16.6% on sky130 and +10.8% on sg13g2. Under ccs_ceff ``report_dcalc`` stops OpenSTA 3.1 with a segmentation fault, so its rows print no ``report_dcalc`` block and their pi model, Ceff and printed columns are empty.

The data set's ``opensta.csv`` carries the ``ccs_path`` column of the step's table, so that the ccs_ceff rows that fell back can be told from those on the CCS path. On the held-out rows of the CI sample at the first corner, run with the sources that added the column (``python -m kozeff reference --kit KIT --ci-sample --physical sample --workers 2``, then ``python -m kozeff opensta --kit KIT --splits heldout --all-calculators`` and ``python -m kozeff data --kit KIT``), ccs_ceff fell back on 42 of the 504 sky130 rows and on none of the 648 sg13g2 rows. The 42 are every row of sky130_heldout_ladder_near_2000, whose C2 is 0.092 fF. In the data set they make 84 of the 2310 ccs_ceff rows of sky130, counting the driver output and the sinks.

prima's delays with the CCS data are far from ngspice. On the held-out rows their median at the driver output is -46.1% on sky130 and -58.0% on sg13g2, and the worst are -323.7% (sky130_fd_sc_hd__a21oi_2 from B1 rising at 320 ps with A1=0 A2=0 on sky130_heldout_ladder_near_2000) and -270.1% (sg13g2_buf_4 with A falling at 400 ps on sg13g2_heldout_ladder_near_2000), which are delays below zero. It is a convention that prima reads differently. The vectors keep the output's swing the other way before the edge (see the method), so the integrated output first passes beyond the rail that it leaves, in every sky130 vector and in 1278 of the 1280 of sg13g2. Until the output has moved a quarter of the swing, OpenSTA's prima looks up the driver current through the output voltage at each time, found by a search from 0 V to the supply that assumes an output moving away from its first value without turning back. Near 0 V that search and the current lookup both land where the output comes back through the rail, so prima drives the net with the current of the edge from the vector's first time point on, which is the start of the input ramp, and the output crosses 50% too early. ccs_ceff reads the same vectors only at the voltages that bound its regions and is not affected. ``test_prima_misreads_vectors_that_swing_the_other_way_first`` in ``tests/test_sta.py`` shows it on sg13g2_buf_4 at a grid point, on a load of two halves joined by 1 ohm. prima's delay is below zero on both edges with the vectors as written, and within 3% of the table once every vector of a copy of the library starts where its integrated output comes back through the rail. The libraries keep the swing, and prima's figures stand as a finding.

sky130:

.. include:: opensta_sky130.rst

sg13g2:

.. include:: opensta_sg13g2.rst

RLC lines and their twins
~~~~~~~~~~~~~~~~~~~~~~~~~

The same runs timed every RLC line of the first corner and its twin, with every driver, beside ngspice on each (768 line rows and 768 twin rows of 64 pairs each on sky130, 960 and 960 on sg13g2). OpenSTA 3.1.0 parses the ``*INDUC`` section of a line and keeps no inductor, so the line falls apart at every inductor, and ``report_net`` gives its wire capacitance as 0 fF (see :doc:`nets`). It does not give a line the values of its twin, as the design expected, and so it misses no inductance share in the sense of equal values: no line row equals its twin's under any calculator. It times a broken net instead:

.. list-table::
   :header-rows: 1

   * - calculator
     - RLC lines timed
     - what OpenSTA gives on a line
   * - dmp_ceff_elmore, dmp_ceff_two_pole, ccs_ceff
     - every row
     - the driver nearly unloaded, and at every sink the driver pin's arrival and slew with no wire delay. Under dmp_ceff_elmore the worst delay against ngspice on the lines is -80.4% (sky130_fd_sc_hd__buf_16) to -98.1% (sky130_fd_sc_hd__a21oi_2) on sky130 and -63.3% (sg13g2_buf_16) to -97.4% (sg13g2_nor2_1) on sg13g2, and the worst slew -95.8% to -98.5% and -89.9% to -98.1%, all on the 3 mm, 8 um lines sky130_rlc_tuning_5006 and sg13g2_rlc_tuning_5006.
   * - prima
     - 6 of 64 pairs on sky130, 13 of 64 on sg13g2
     - stops with Error 1752 (G matrix is singular) or a segmentation fault on the others
   * - arnoldi
     - none
     - stops with a segmentation fault on every line pair, alone or among others

On the twins OpenSTA times normally. Under dmp_ceff_elmore its worst delay on the twins is within -0.65% to -0.76% for sky130_fd_sc_hd__buf_16, sky130_fd_sc_hd__buf_8 and sky130_fd_sc_hd__clkinv_4 (+1.06% for sky130_fd_sc_hd__a21oi_2) and within -0.75% to -0.89% for the sg13g2 buffers and sg13g2_nor2_1 (+1.36% for sg13g2_mux2_1), and its worst slew within -3.9% and +2.0% except sky130_fd_sc_hd__a21oi_2, whose B1 arc shows the slew of several timing groups below (+37.73%). The ngspice inductance share of the same rows is at most 1.8% on sky130 and 9.7% on sg13g2 (see RLC lines), so OpenSTA's error on a line is the broken net, not the missing inductance. The two calculators that cannot time the lines stand in ``signoff/pending`` (``kozeff:opensta:rlc:arnoldi`` and ``kozeff:opensta:rlc:prima``), and the step fails while a calculator fails on a line and has no such row, or has one and times every line. The per-calculator figures, with the farthest line from its twin, are in the tables below (``python -m kozeff opensta --kit KIT --all-calculators --doc``). CI runs dmp_ceff_elmore on the held-out lines under the kit's strongest buffer.

sky130:

.. include:: opensta_rlc_sky130.rst

sg13g2:

.. include:: opensta_rlc_sg13g2.rst

Slews of arcs with several timing groups
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Where an arc has a timing group per side state, OpenSTA 3.1.0 takes the arrival from the group that case analysis leaves enabled, but the timed slew at the driver pin is the largest driver waveform slew of every group's arcs to that output edge, the groups disabled by constant included. report_edges shows one group enabled, and report_dcalc prints a block for every group, in which the enabled group's driver waveform slew is the one near ngspice's. Under dmp_ceff_elmore and dmp_ceff_two_pole this holds in all 2304 rows, to the last digit that ``report_dcalc`` prints. It raises the timed slew above the enabled group's driver waveform slew in 288 of the 432 rows of sky130_fd_sc_hd__a21oi_2 from B1, by up to +53.8%, and in 431 of the 864 rows of sg13g2_mux2_1, by up to +20.7% (both splits), and the sinks inherit it. Two held-out rows show it:

.. list-table::
   :header-rows: 1

   * - row
     - ngspice slew
     - driver waveform slew
     - timed slew
     - group that gives the timed slew
   * - sky130_fd_sc_hd__a21oi_2 B1 falling at 20 ps, A1=0 A2=0, sky130_heldout_ladder_near_2000
     - 80.20 ps
     - 77.41 ps (-3.5%)
     - 119.09 ps (+48.5%)
     - A1*!A2
   * - sg13g2_mux2_1 A0 falling at 400 ps, A1=1 S=0, sg13g2_heldout_ladder_near_2000
     - 53.72 ps
     - 51.79 ps (-3.6%)
     - 62.48 ps (+16.3%)
     - !A1*!S, from its falling A0

The same happens on a small library written by ``tests/test_sta.py``, a cell ``aoi`` (Y = !((A1&A2)|B1)) whose B1 arc has three groups with slew tables in the ratio 40 : 400 : 100 and whose side arcs are slower still. With B1 falling at 50 ps into a 5 fF load set on the output port, after a row that gave the side port A2 a 400 ps transition:

.. list-table::
   :header-rows: 1

   * - side state
     - enabled group's table slew
     - driver waveform slew
     - timed slew
   * - A1=0 A2=0
     - 57.58 ps
     - 57.58 ps
     - 575.80 ps (+900%)
   * - A1=0 A2=1
     - 575.80 ps
     - 575.80 ps
     - 575.80 ps
   * - A1=1 A2=0
     - 143.95 ps
     - 143.95 ps
     - 575.80 ps (+300%)

The arrival is the enabled group's delay in every state, and the result does not depend on the order of the groups in the file. A select arc that is negative unate in one state and positive unate in the other shows that the other group's arc from the opposite input edge counts as well. Disabling the other groups' edges one by one (set_disable_timing on the edges that get_timing_edges returns) brings the timed slew to the enabled group's own value. kozeff does not do this, so that the table shows OpenSTA as case analysis leaves it.

Three-stage path
----------------

``python -m kozeff path --kit KIT`` times a path of the kit's three drivers (sky130: buf_8, a21oi_2 from A1, clkinv_4; sg13g2: mux2_1 from A0, nor2_1 from A, buf_4), joined by generated ladders of 200 to 450 um and ending at a receiver, in OpenSTA with kozeff's library and the path's SPEF, at the kit's middle reference slew. Both input edges are timed and the slower one is simulated in ngspice.

The deck is written by OpenSTA's ``write_path_spice``. To find the cells that a cell calls, OpenSTA 3.1.0 takes the last word of the line after each X statement as a subcircuit that the subcircuit file must define. In the kit netlists that word is a device parameter or ``.ends``, so the kit's own file stops the command with error 1605. kozeff therefore writes the path's cells from the kit netlist into ``build/path/KIT/CORNER/spice/cells.spice``, with a comment line after every X statement that ends in the cell's own name (or in the called subcircuit's name where the netlist defines it, which is then written as well). The transistor lines are the kit's, unchanged. The written deck has no ``.temp``, so the bench around it sets the corner's temperature after the title line. Its supply sources carry the library's voltage, and the step fails unless every supply and side pin is held at the corner's rail.

ngspice runs the written deck, and OpenSTA's arrival must agree with it within 10% of the ngspice delay. kozeff's own deck of the same path (``decks/path_deck.sp``) is the second simulation, and it must agree with the written deck within 2% of the written deck's delay. The two decks hold the same transistors, nets and input ramp and differ only in how the input net and the receiver output are written, so a wrong edge or a factor of 2 lies far outside 2%. The other input edge reaches the end in 328 ps (sky130) and 415 ps (sg13g2) in OpenSTA. Where write_path_spice writes no deck, kozeff's own deck stands in only while ``kozeff:opensta:write-path-spice`` is listed in ``signoff/pending``, and the step fails otherwise.

.. list-table::
   :header-rows: 1

   * - kit
     - edges
     - OpenSTA, kozeff's library
     - ngspice, written deck
     - error (bound 10%)
     - ngspice, kozeff's deck (bound 2%)
     - OpenSTA, shipped library
   * - sky130
     - fall in, fall at the end
     - 573.97 ps
     - 574.31 ps
     - -0.06%
     - 574.55 ps (+0.04%)
     - 674.48 ps (+17.44%)
   * - sg13g2
     - fall in, rise at the end
     - 612.36 ps
     - 616.62 ps
     - -0.69%
     - 616.57 ps (-0.01%)
     - 630.95 ps (+2.32%)

The figures are from ``python -m kozeff path --kit sky130`` and ``python -m kozeff path --kit sg13g2``. Errors are in percent of the written deck's ngspice delay. ``tests/test_path.py`` holds the 10% and 2% comparisons just inside and just past each bound in both signs, and it shows that the kit netlist stops write_path_spice with error 1605 on both kits while the written subcircuit file does not. With either file, ngspice gives the same delay for a21oi_2 from A1 (sky130, 80 ps input rising, 170 fF) and mux2_1 from A0 (sg13g2, 100 ps input rising, 225 fF) to every printed digit (503.04 ps and 731.04 ps). The test file also measures the inverted sg13g2 path with its end edge swapped, which fails.

The data set
------------

``python -m kozeff data --kit KIT``, the last step of ``make data``, ran after the steps above in the same clone and at the first corner only. ``make data`` itself, which runs every step at every corner, was not run for this release, so the later corners have no data set yet, and the repeat run below was not made again. The step wrote, per kit:

.. list-table::
   :header-rows: 1

   * - file
     - sky130 rows
     - sg13g2 rows
   * - ``nets.csv``
     - 28
     - 28
   * - ``moments.csv``
     - 95
     - 95
   * - ``stage.csv``
     - 5166
     - 6642
   * - ``metrics.csv``
     - 380
     - 380
   * - ``opensta.csv``
     - 23520
     - 30240
   * - SDF files
     - 588
     - 756

OpenSTA read every SDF file with no message, and the 84 probes of each kit (one per pair) gave annotated arrivals within 0.1 ps of the table. The step took 11.7 s on sky130 and 8.4 s on sg13g2. Of the stage rows, 4368 (sky130) and 6048 (sg13g2) carry kozeff's delay, slew and errors. The others name their row of ``signoff/pending`` in ``pending_row``: 369 rows of sky130_fd_sc_hd__buf_8 A with the output falling, and the rows of the beyond nets (429 on sky130, 594 on sg13g2). Every stage row carries the physical reference and the receiver model's values. With the receivers' pin capacitances on the nets, 9 of the 95 sinks of sky130 and 5 of sg13g2 have a one-pole fit in ``moments.csv``, each for a pole in the right half plane. The provenance line names commit 540f87a "with uncommitted changes", because the ``--doc`` steps had rewritten the manual's generated tables in the clone before the data step ran.

At the commit that added the data set, ``make data WORKERS=6`` in a fresh clone with an empty result cache took 20 minutes 7 seconds of wall time and 3610 CPU seconds for the first corner of both kits. A second ``make data`` in the same clone took every run of the library, reference and metrics steps from the cache and wrote all 1354 CSV and SDF files with the same bytes (``sha256sum`` before and after). The linear-part runs of the stage check are cached since the next commit, and a repeat there simulated none of its 16 974 runs and again wrote the same bytes.

``make data WORKERS=8`` ran end to end, every corner of both kits, in a fresh clone of commit 7ea5102 with an empty result cache. It took 1 hour 56 minutes 39 seconds of wall time and 16,577 CPU seconds (15,761 user and 816 system, from ``/usr/bin/time``), of which the steps printed 12,376 s of ngspice CPU. It ended with exit status 0 and wrote the data set of all six kit-corners. The run was not alone on the machine. For its first 75 minutes it was pinned to six of the eight cores, while the two-core CI run under CI time used the other two, and throughout it shared the cores with other reference and library runs, with a load average between 13 and 32, so the wall time is longer than on an idle machine. The stage step of sky130 at tt_025C_1v80 in that run modelled its 2352 rows with kozeff's library (1176 gate groups and 1176 physical groups with receiver loads) in 151.6 s on eight workers with 285.5 CPU seconds (8.24 rows per CPU second), and the 1176 rows with the shipped tables in 48.1 s with 78.2 CPU seconds.

Slow and fast corners
---------------------

Every corner of the shared lock has a library of every cell, characterised with the corner's model section, supply and temperature from the kit table. The nets are the same at every corner (see :doc:`nets`). The kit-table values needed no change at the slow and fast corners: every characterisation run settled in its window, and the largest gated Ctotal with the corner's own pin capacitances (151.5 fF on sky130 at ff_n40C_1v95, 205.3 fF on sg13g2 at fast_1p32V_m40C) stays inside the stage load range and every driver's load index. Each library passes ``signoff run`` with its kit median in the table under Sign-off. The clean-clone CI run under CI time built them from an empty cache, each with eight ngspice sessions, and wrote the same bytes as an earlier build of the same sources:

.. list-table::
   :header-rows: 1

   * - kit
     - corner
     - runs simulated
     - ngspice CPU
   * - sky130
     - tt_025C_1v80
     - 10533
     - 909 s
   * - sky130
     - ss_100C_1v60
     - 8372
     - 788 s
   * - sky130
     - ff_n40C_1v95
     - 10570
     - 992 s
   * - sg13g2
     - typ_1p20V_25C
     - 5347
     - 476 s
   * - sg13g2
     - slow_1p08V_125C
     - 4518
     - 450 s
   * - sg13g2
     - fast_1p32V_m40C
     - 4898
     - 500 s

The stage check at a corner reads that corner's held-out reference and only that corner's rows of ``signoff/pending``. The first corner's rows name no corner (``kozeff:stage-model:DRIVER:PIN:EDGE``), and a later corner's rows name it after the prefix (``kozeff:stage-model:CORNER:DRIVER:PIN:EDGE``, and likewise ``CORNER:real-receivers`` and ``CORNER:beyond:NET``). ``tests/test_corner_rows.py`` holds the gate and the data set to this. At the later corners every arc and edge meets 5% or 2 ps on the held-out nets except the ones below, which stand listed with their errors:

.. list-table::
   :header-rows: 1

   * - kit
     - corner
     - arc and output edge
     - worst error on held-out nets
   * - sky130
     - ss_100C_1v60
     - sky130_fd_sc_hd__buf_8 A fall
     - slew -6.81% (1.36 of the bound), sky130_heldout_ladder_far_2010
   * - sky130
     - ff_n40C_1v95
     - sky130_fd_sc_hd__buf_8 A fall
     - slew -24.22% (4.84 of the bound), sky130_heldout_tree_far_2007
   * - sky130
     - ff_n40C_1v95
     - sky130_fd_sc_hd__clkinv_4 A fall
     - slew -6.02% (1.20 of the bound), sky130_heldout_tree_far_2007
   * - sky130
     - ff_n40C_1v95
     - sky130_fd_sc_hd__clkinv_4 A rise
     - slew -5.03% (1.01 of the bound), sky130_heldout_tree_far_2011
   * - sg13g2
     - fast_1p32V_m40C
     - sg13g2_buf_4 A fall
     - slew -5.06% (1.01 of the bound), sg13g2_heldout_ladder_far_2010

sg13g2 at slow_1p08V_125C has no listed arc. The figures come from ``python -m kozeff stage --kit KIT --corner CORNER`` on the reference of ``python -m kozeff reference --kit KIT --corner CORNER --ci-sample --physical sample``, the same steps as in CI.

Counted by group, 5 of the 504 held-out groups of sky130 miss at ss_100C_1v60 and 33 at ff_n40C_1v95, and 0 and 1 of the 648 of sg13g2 at slow_1p08V_125C and fast_1p32V_m40C. The gate reference of every held-out net at every corner of both kits (``python -m kozeff reference --kit KIT --corner CORNER --splits heldout --physical none``, joined to the tuning rows of the same command with ``--splits tuning``, then ``python -m kozeff stage --kit KIT --corner CORNER``) gave the same open rows, errors and counts at all six corners, after the study of current-limited drivers in :doc:`method` had left the model unchanged. Without physical rows that check stops only because it cannot confirm the receiver rows. The receiver model misses for some driver at every later corner, on the physical reference of the two held-out trees per kit that CI runs, and the row ``kozeff:stage-model:CORNER:real-receivers`` names those drivers: sky130_fd_sc_hd__clkinv_4 at ss_100C_1v60 (slew -5.25%), all three sky130 drivers at ff_n40C_1v95 (the worst sky130_fd_sc_hd__buf_8, slew -21.84%), sg13g2_nor2_1 at slow_1p08V_125C (slew +7.82%) and sg13g2_buf_4 at fast_1p32V_m40C (slew +7.92%). On that sample the row must name at least the drivers that miss there. The full figures need ``make reference`` and ``make stage`` at those corners, which were not run for this release.

ASAP7
-----

The ASAP7 library of the six cells was built at all three corners in a work tree beside the repository, pinned to cores 2 to 7 with two ngspice sessions (``--workers 2``) while other work loaded the machine. Each corner was first refined from the starting grid (``python -m kozeff library --kit asap7 --corner CORNER --write-plan --workers 2``), which wrote its plan under ``plans/asap7``, and then built from that plan as ``make libraries`` builds it, from the result cache, which gave the same bytes. TT came wholly from the cache of an earlier build of the same decks, so its cost is that of the build from its plan further down.

.. list-table::
   :header-rows: 1

   * - corner
     - runs simulated
     - from cache
     - ngspice CPU
     - wall time
     - worst centre, share of its budget
   * - TT
     - 0
     - 5695
     - (see below)
     - 14 s
     - 0.92 (NAND2xp5_ASAP7_75t_R B fall delay)
   * - SS
     - 5074
     - 426
     - 1420 s
     - 966 s
     - 0.93 (AOI21x1_ASAP7_75t_R B rise slew)
   * - FF
     - 5705
     - 0
     - 1265 s
     - 808 s
     - 0.98 (NAND2xp5_ASAP7_75t_R B fall delay)

A run took 0.22 (FF) to 0.28 (SS) ngspice CPU seconds, against the 0.6 s median of the first trial of the kit, and every run converged. Refinement added up to four slew and four load points to a table. A build from the plan runs 5046 (TT), 4848 (SS) and 5118 (FF) of the refined build's runs. Eight workers were not measured, since the machine was shared.

``python -m kozeff ccs --kit asap7 --corner CORNER --workers 2`` checked the CCS data of every corner, every vector at the kit's thresholds of 10% and 90%, and no check missed. At SS and FF every one of its 52 runs was simulated, in 79 ngspice CPU seconds each.

.. list-table::
   :header-rows: 1

   * - corner
     - vectors
     - delay against NLDM (bound 1%)
     - slew against NLDM (bound 1%)
     - replayed vectors (bound 2%)
     - receiver tables (bound 3%)
     - tail resistance (bound 3%)
   * - TT
     - 1536
     - +0.001%
     - -0.001%
     - 0.25%
     - -0.05%
     - +0.76%
   * - SS
     - 1536
     - +0.005%
     - -0.007%
     - 0.20%
     - -0.06%
     - +0.70%
   * - FF
     - 1536
     - -0.001%
     - -0.001%
     - 0.35%
     - -0.14%
     - +0.86%

The tail resistance is read between lumped loads of 20 fF and 30 fF at 20 ps, inside every stage driver's load index. Every integrated vector reached 99.00% of the swing.

``signoff run signoff/asap7.toml`` (signoff 1.6c, pinned to two cores, 33 s) ended in ``SIGNOFF PASS`` with the libraries of all three corners and every cell listed: liberty 66 of 66 items, logic 36 of 36 and arcs 318 of 318. The worst arc item, at 0.41 of its bound, is the falling slew of CKINVDCx5p33_ASAP7_75t_R between grid points at TT (41.72 ps against 42.59 ps). The run lay outside the repository, where the lock check does not apply. The kit medians, from the run's figures line, are:

.. list-table::
   :header-rows: 1

   * - corner
     - median error against the kit's tables (extracted netlist)
     - entries
     - cell furthest from the kit
   * - TT
     - 2.48% (bound 10%)
     - 2480
     - NAND2xp5_ASAP7_75t_R, 3.13%
   * - SS
     - 3.30% (bound 10%)
     - 2328
     - BUFx4_ASAP7_75t_R, 4.29%
   * - FF
     - 2.16% (bound 10%)
     - 2532
     - NAND2xp5_ASAP7_75t_R, 2.56%

``python -m kozeff map --kit asap7`` maps the test design onto AOI21x1_ASAP7_75t_R, INVx1_ASAP7_75t_R and NOR2x1_ASAP7_75t_R with Yosys's default ABC script for a Liberty library. ``tests/test_conversion.py`` gave BUFx2_ASAP7_75t_R the same delays and slews with its resistors raised as without, within 0.0002% at both edges, 15 ps to 57 ps.

The thresholds became kit data without changing sky130 or sg13g2. Built from the committed plans with the new sources (``python -m kozeff library`` at tt_025C_1v80 and typ_1p20V_25C, ``--workers 2``), both first-corner libraries took all 9578 and 4989 runs from the cache and are the same bytes as those of the main line's build. ``python -m kozeff reference --ci-sample --physical sample``, ``stage --shipped``, ``opensta --splits heldout``, ``path``, ``metrics --splits heldout --slews middle`` and ``data`` at those corners, run once with the sources of the main line and once with the new ones from the same cache, wrote the same bytes into every file (612 and 756 reference runs, all from the cache), apart from absolute paths in the Tcl and SPICE files of OpenSTA and the first line of each data file, which now names the thresholds.

ASAP7 is not in CI yet. Its CI steps were measured in a separate tree with an empty result cache, pinned to cores 2 to 7 with two ngspice sessions: the first corner from its committed plan with the centre sample, the CCS check of every cell there, and at SS and FF BUFx4_ASAP7_75t_R alone (``ci_cells`` of the kit table) with its CCS second runs.

.. list-table::
   :header-rows: 1

   * - step
     - runs
     - ngspice CPU
     - wall time
   * - library, TT, from the plan
     - 3234
     - 738 s
     - 483 s
   * - CCS check, TT
     - 52
     - 77 s
     - 55 s
   * - library, SS, BUFx4_ASAP7_75t_R
     - 166
     - 49 s
     - 37 s
   * - CCS check, SS, BUFx4_ASAP7_75t_R
     - 8
     - 5 s
     - 9 s
   * - library, FF, BUFx4_ASAP7_75t_R
     - 184
     - 33 s
     - 27 s
   * - CCS check, FF, BUFx4_ASAP7_75t_R
     - 8
     - 7 s
     - 12 s
   * - Yosys mapping
     - 
     - 
     - 5 s

The steps take 910 ngspice CPU seconds and 10.5 minutes of wall time on two cores, against a CI run that already comes near its 55 minutes, so they were not added to ``scripts/check.sh``. The library from the plan is the same bytes as the refined one. signoff would add about half a minute, but with one cell at SS and FF it needs a configuration of its own, because it judges every listed cell at every corner. The unit tests already run ASAP7 in ngspice (``tests/test_time_step.py``, ``tests/test_conversion.py`` and ``tests/test_sessions.py``, 46 s to 58 s of test time in two runs).

CI time
-------

The machine kind has two cores, so CI must end within 60 minutes on two. ``.ci/run`` ran in a fresh clone of commit 7ea5102, with an empty result cache and an empty ``HOME``, pinned to cores 0 and 1 (``taskset -c 0,1``, which also sets the default count of ngspice sessions and of unit-test processes to two), while other work ran on the remaining six cores of this machine. It ended green in 47.4 minutes (2844 s) and took 5433 CPU seconds (5001 user, 432 system, from ``/usr/bin/time``), 1.91 cores on average. Both configurations ended SIGNOFF PASS with the kit medians of the table under Sign-off. The libraries of every cell at every corner were built from the committed plans, the reference runs and stage checks of the later corners ran on the sample of the kit table, and the unit tests (1004 tests, 1 listed miss) ran in two processes.

.. list-table::
   :header-rows: 1

   * - step, two cores
     - wall time
     - ngspice CPU
   * - installs (Debian packages and the virtual environment)
     - 1.2 min
     -
   * - driver libraries from the plans, the two kits of a corner side by side
     - 28.6 min (7.7, 11.5 and 9.5 min per corner)
     - 2312 s
   * - CCS checks, beside the later steps
     - 3.2 to 7.4 min per kit and corner
     - 594 s
   * - unit tests, beside the libraries
     - 9.6 min
     -
   * - reference runs, the two kits of a corner side by side
     - 16.4 min (7.2, 3.8 and 5.4 min per corner)
     - 817 s
   * - stage checks, beside the reference runs
     - 0.5 to 7.0 min per kit and corner
     -
   * - signoff with the faults, every corner
     - 8.0 min (sky130) and 9.6 min (sg13g2), beside the others
     -
   * - total
     - 47.4 min
     - 3729 s in all steps

The same commit's steps made 6326 library runs for sky130 and 3262 for sg13g2 at the first corner, against 10533 and 5347 for a refined build (see :doc:`method`). The 2-core total of the previous release, 66.2 minutes, came from refined builds of every library.

The stage step of the previous release modelled its rows in one process. It now models them in worker processes, and the table below gives, with the sources that added them, ``python -m kozeff stage --kit sg13g2 --shipped --workers N`` on the CI sample of sg13g2 at typ_1p20V_25C, run on this machine one count after the other while other work kept the load average between 3 and 6. Its rows are 864 gate groups, 108 physical groups modelled again with receiver loads, and the 864 gate groups once more with the shipped tables. The step wall time is that of the whole command, and the CPU seconds of each model run are those of the step's process and its workers during that run.

.. list-table::
   :header-rows: 1

   * - workers
     - step wall time
     - kozeff's library, 972 rows
     - rows per CPU second
     - shipped tables, 864 rows
     - rows per CPU second
   * - 1
     - 94.8 s
     - 51.0 s (51.0 CPU seconds)
     - 19.07
     - 37.0 s (37.0 CPU seconds)
     - 23.37
   * - 4
     - 36.6 s
     - 19.0 s (69.8 CPU seconds)
     - 13.94
     - 10.9 s (41.6 CPU seconds)
     - 20.75

``stage.csv``, ``stage_receivers.csv`` and ``stage_shipped.csv`` had the same SHA-256 digests after both runs. Four workers took 37% more CPU time than one for the rows of kozeff's library and 12% more for the shipped tables. The machine was shared with other work, and how much of the increase comes from the workers themselves was not measured.

In the two-core CI run above, the stage step of sg13g2 at typ_1p20V_25C modelled the same 972 rows in 237.3 s on two workers with 89.3 CPU seconds (10.88 rows per CPU second), and the 864 rows with the shipped tables in 138.3 s with 52.1 CPU seconds, while the other steps of the run shared the two cores.


The RLC gate adds to the first corner's steps of each kit, all on the held-out lines and their twins under the kit's strongest buffer (``ci_rlc_cells``). Each step below was run alone with ``--workers 2`` in a copy of the sources of commit 230f647, with an empty result cache, on this machine while other work loaded it. The RLC part of the stage step was timed by calling it alone, and the OpenSTA part likewise with dmp_ceff_elmore.

.. list-table::
   :header-rows: 1

   * - step, two workers
     - sky130 wall time
     - sky130 CPU
     - sg13g2 wall time
     - sg13g2 CPU
   * - RLC reference (``reference --ci-sample``, its RLC batches)
     - 114 s
     - 176.9 ngspice CPU s
     - 14 s
     - 13.9 ngspice CPU s
   * - stage model and RLC gate, 48 groups and 48 twins
     - 17.2 s
     - 24.2 CPU s, no ngspice
     - 16.1 s
     - 19.6 CPU s, no ngspice
   * - OpenSTA on 48 line rows and 48 twin rows
     - 2.5 s
     - 2.4 CPU s
     - 1.0 s
     - 1.0 CPU s
   * - the RLC fault's row, simulated alone, per configuration
     - 9.6 s
     - 0.6 ngspice CPU s
     - 9.6 s
     - 0.6 ngspice CPU s

The fault's row is the same sg13g2 pair in both configurations. The data step's RLC rows were not timed apart from the rest of that step.

Nets and net models
-------------------

The nets and their summary tables are in :doc:`nets`. OpenSTA reads all 28 nets of each kit with each of the kit's three drivers (84 pairs per kit) and kozeff's library with no warning, and reports the SPEF's wire capacitance on every net. ``doc/awe_poles.csv`` lists the AWE poles of every sink. Of 95 sinks per kit, five two-pole fits on sky130 and four on sg13g2 are unstable and fall back to one pole (see :doc:`models`).

