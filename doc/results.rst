Results
=======

The figures below come from the libraries of the first corner of both kits, built by ``make libraries`` and judged by ``signoff run`` at the commit that added them, on 2026-12-20. The builds are deterministic: a library built with two ngspice sessions per kit is identical, byte for byte, to one built with three or four, and so are the per-run time-point counts. The clean-clone CI run of commit 5128992, which adds only an open item to that commit, rebuilt them with an empty cache and two sessions per kit, and its libraries, cell-centre reports and signoff figures are identical to these. The build writes them again on every run, in ``build/lib/KIT/CORNER/centres.csv`` and ``runs.csv``, and the CI log gives each step's time.

Library builds
--------------

.. list-table::
   :header-rows: 1

   * - kit
     - drivers
     - runs
     - rejected time points
   * - sky130
     - 3
     - 8026
     - 271 (at most 3 in one run)
   * - sg13g2
     - 4
     - 6300
     - 103 (at most 2 in one run)

Each build loads the models once per session. Every run converged, since a run that fails stops the build.

Sign-off
--------

Both configurations end in ``SIGNOFF PASS`` with every cell of the library listed. Delay and slew of every table are within 5% or 2 ps of signoff's own ngspice runs at a grid point and between grid points, and signoff's faults check catches the ``moment_sign_flip`` fault in both.

.. list-table::
   :header-rows: 1

   * - kit
     - corner
     - median error against the kit's tables (plain netlist)
     - entries
     - furthest cell
   * - sky130
     - tt_025C_1v80
     - 8.25% (bound 25%)
     - 4960
     - sky130_fd_sc_hd__buf_8, 16.4%
   * - sg13g2
     - typ_1p20V_25C
     - 4.18% (bound 25%)
     - 3600
     - sg13g2_buf_4, 8.3%

Interpolation budget
--------------------

Every grid-cell centre of every table is within 1.5% or 0.6 ps of ngspice. The table gives the worst centre of each table over the cell's arcs, as an error, the ngspice value there, and the share of the budget that it uses, with the arc's input pin.

.. list-table::
   :header-rows: 1

   * - cell
     - grid (slew x load)
     - points added (slew, load)
     - cell_rise
     - rise_transition
     - cell_fall
     - fall_transition
   * - sky130_fd_sc_hd__buf_8
     - 13 x 10
     - 5, 2
     - +6.07 ps of 487.6 ps (0.83, A)
     - +2.32 ps of 206.0 ps (0.75, A)
     - -2.64 ps of 306.1 ps (0.57, A)
     - +1.21 ps of 102.9 ps (0.78, A)
   * - sky130_fd_sc_hd__a21oi_2
     - 18 x 19
     - 10, 11
     - -8.35 ps of 1361.4 ps (0.41, A2)
     - -0.70 ps of 71.8 ps (0.65, B1)
     - -0.69 ps of 47.7 ps (0.97, B1)
     - +0.43 ps of 9.0 ps (0.72, B1)
   * - sky130_fd_sc_hd__clkinv_4
     - 17 x 19
     - 9, 11
     - -0.32 ps of 16.0 ps (0.54, A)
     - +0.50 ps of 11.0 ps (0.84, A)
     - -0.58 ps of 35.2 ps (0.96, A)
     - +0.44 ps of 8.6 ps (0.73, A)
   * - sg13g2_mux2_1
     - 11 x 9
     - 3, 1
     - -8.73 ps of 699.8 ps (0.83, S)
     - +1.09 ps of 74.4 ps (0.98, A0)
     - -6.68 ps of 590.7 ps (0.75, S)
     - -0.84 ps of 67.9 ps (0.83, A1)
   * - sg13g2_nor2_1
     - 17 x 16
     - 9, 8
     - -2.09 ps of 217.4 ps (0.64, B)
     - -0.51 ps of 43.0 ps (0.80, B)
     - -2.50 ps of 235.4 ps (0.71, B)
     - +0.50 ps of 44.3 ps (0.75, B)
   * - sg13g2_buf_4
     - 12 x 10
     - 4, 2
     - -1.90 ps of 187.4 ps (0.67, A)
     - -0.60 ps of 56.5 ps (0.71, A)
     - -2.56 ps of 217.4 ps (0.79, A)
     - +2.39 ps of 222.7 ps (0.71, A)
   * - sg13g2_inv_1
     - 14 x 13
     - 6, 5
     - -2.39 ps of 166.9 ps (0.95, A)
     - +0.52 ps of 10.1 ps (0.87, A)
     - -3.03 ps of 222.2 ps (0.91, A)
     - +3.16 ps of 228.4 ps (0.92, A)

The budget is checked over the whole index range, which contains every stage pair (see :doc:`method`).

Nets and net models
-------------------

The nets and their summary tables are in :doc:`nets`. OpenSTA reads all 28 nets of each kit with each of the kit's three drivers (84 pairs per kit) and kozeff's library with no warning, and reports the SPEF's wire capacitance on every net. ``doc/awe_poles.csv`` lists the AWE poles of every sink. Of 95 sinks per kit, five two-pole fits on sky130 and four on sg13g2 are unstable and fall back to one pole (see :doc:`models`).

The library builds take about half an hour with two sessions per kit, against the 16 minutes that the plan gave them, and stand in ``signoff/pending`` for that reason.
