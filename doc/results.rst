Results
=======

The figures below come from one run of ``.ci/run`` on a clean clone of commit a8a39af with an empty home folder and an empty result cache, on 2026-12-20, on an 8-core machine with two ngspice sessions per kit. It builds both libraries with ``make libraries WORKERS=2`` and then runs ``signoff run`` on both configurations. The build writes them again on every run, in ``build/lib/KIT/CORNER/centres.csv`` and ``runs.csv``.

Library builds
--------------

.. list-table::
   :header-rows: 1

   * - kit
     - drivers
     - ngspice sessions (model loads)
     - runs
     - rejected time points
     - build wall time
   * - sky130
     - 2
     - 2
     - 2116
     - 68 (at most 3 in one run)
     - 224 s
   * - sg13g2
     - 2
     - 2
     - 1364
     - 10 (at most 2 in one run)
     - 69 s

Every run converged, since a run that fails stops the build.

Sign-off
--------

Both configurations end in ``SIGNOFF PASS``. Delay and slew of every table are within 5% or 2 ps of signoff's own ngspice runs at a grid point and between grid points.

.. list-table::
   :header-rows: 1

   * - kit
     - corner
     - median error against the kit's tables (plain netlist)
     - entries
     - furthest cell
   * - sky130
     - tt_025C_1v80
     - 11.6% (bound 25%)
     - 1772
     - sky130_fd_sc_hd__buf_8, 16.4%
   * - sg13g2
     - typ_1p20V_25C
     - 7.7% (bound 25%)
     - 936
     - sg13g2_buf_4, 8.3%

Interpolation budget
--------------------

Every grid-cell centre of every table is within 1.5% or 0.6 ps of ngspice. The table gives the worst centre of each table as a share of what the budget allows there.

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
     - +6.07 ps of 487.6 ps (0.83)
     - +2.32 ps of 206.0 ps (0.75)
     - -2.64 ps of 306.1 ps (0.57)
     - +1.21 ps of 102.9 ps (0.78)
   * - sky130_fd_sc_hd__clkinv_4
     - 18 x 19
     - 10, 11
     - -0.33 ps of 16.0 ps (0.54)
     - +0.48 ps of 11.1 ps (0.80)
     - -0.38 ps of 34.1 ps (0.63)
     - +0.42 ps of 8.6 ps (0.71)
   * - sg13g2_buf_4
     - 12 x 10
     - 4, 2
     - -1.90 ps of 187.4 ps (0.67)
     - -0.60 ps of 56.5 ps (0.71)
     - -2.56 ps of 217.4 ps (0.79)
     - +2.39 ps of 222.7 ps (0.72)
   * - sg13g2_inv_1
     - 14 x 13
     - 6, 5
     - -2.38 ps of 166.9 ps (0.95)
     - +0.54 ps of 10.1 ps (0.89)
     - -2.17 ps of 159.9 ps (0.90)
     - +1.47 ps of 106.0 ps (0.92)

The budget is checked over the whole index range, which is wider than the stage pairs will need. The range that the nets reach is not known yet, so the check is not narrowed to it.
