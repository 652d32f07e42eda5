Net models
==========

The net models follow "Modeling and Optimization of VLSI Interconnect, Lecture 4: Interconnect modeling" (Kolodny and Moiseev), cited below as the interconnect modeling lecture with its slide heading.

Node moments
------------

``src/kozeff/moments.py`` builds G and C of a net with the driver pin as a unit voltage source, and computes the moments of every node by the recursion G m0 = E0, G mi = -C m(i-1) (interconnect modeling lecture, Calculating moments). A series source resistance (the driver's Rd) makes the driver pin an unknown node behind it, and receiver pin capacitances are added as grounded loads by node. One routine runs the recursion for both number types. It solves with a sparse LU factorisation on floats and with sympy's LU solve on exact rationals, so a fault planted in it shows on both paths.

On the four-segment unit ladder of the lecture (1 ohm and 1 F per segment, Moments calculation example) the far-end moments are exactly 1, -10, 85 and -707 on the sympy path, and within a relative 1e-12 on the float path (``tests/test_moments.py``).

An RLC line is solved in modified nodal form. Each inductor from node a to node b adds its current as an unknown after the node voltages: the current leaves a and enters b in their rows of G, its own row reads v_b - v_a + sL i = 0, and L stands in C on that row. The recursion and the routine are the same for RC and RLC nets. An inductor is a short at DC, so m0 and m1 (the Elmore delay) of an RLC line equal those of its twin, and inductance first shows in m2. ``tests/test_moments.py`` holds three exact cases: a single section of R and L in series with C at its end gives 1, -RC and R^2 C^2 - LC; the four-segment unit RLC ladder (1 ohm and 1 H in series and 1 F to ground per section) gives at its far end the moments of its transfer function, the inverse of the first entry of the product of its section chain matrices, expanded with sympy; and every committed RLC line has the m0 and m1 of its twin at every node of the twin, exactly on the shortest line of each kit and within a relative 1e-9 on the float path of all 32.

Two-pole fit
------------

``src/kozeff/awe.py`` fits H(s) = (b0 + b1 s) / (1 + a1 s + a2 s^2) to the first four moments of a node by the coefficient match of the interconnect modeling lecture, Example: two-pole approximation. For the unit ladder it gives exactly (1 - 7s/15) / (1 + 143s/15 + 31s^2/3). A fit with a pole in the right half plane, complex poles or a double pole is refused as unstable. The node then falls back to the one-pole fit from m0 and m1, and the model carries the reason. Step and saturated-ramp responses are in closed form from the poles and residues, and their 50% and 20% to 80% crossing times are found by bracketing on a grid and refining with Brent's method.

On an RLC line the fit may keep a complex pair whose real part is negative, and its step and ramp responses then ring and overshoot. A pole with a non-negative real part is refused as on RC nets, and on an RC net a complex pair is still refused, because an RC tree cannot give one. Where a response crosses a threshold more than once, its delay and slew are taken at the first crossing, as the reference measurements take them (``cross=1``). ``tests/test_moments.py`` holds the fit of a single section with a damping ratio of 0.1 to its closed-form step response, 1 - e^(-zeta t)(cos(wd t) + zeta/wd sin(wd t)), within 1e-9, with the overshoot of 73%, its ramp response to the integral of that step, and its 20%, 50% and 80% points to the first crossings of the closed form, although the response falls back below 50% after its peak.

The step response at the far sink of ``sky130_tuning_ladder_far_1002`` is checked against an ngspice step response of the bare net (``decks/net_step.sp``) in ``tests/test_awe_ngspice.py``. The 50% points agree within 1%. The same file drives that underdamped section (6.32 ohm, 1 nH, 1 pF) with a 5 ps ramp in ngspice and measures it with the reference's own measurement lines: the 50% point and the 20% to 80% slew equal the two-pole ramp response's first crossings within 0.5%, and the second crossing of 80% comes more than 20 ps after the first.

``python -m kozeff poles`` writes the poles of every sink of every committed net, as bare nets driven by an ideal source, to ``doc/awe_poles.csv``. Of 95 sinks per kit, five fits on sky130 and four on sg13g2 are unstable. Each has a pole in the right half plane, and each is a sink of a near-end tree with an Elmore delay of at most 7.2 ps.

Pi model
--------

``src/kozeff/pimodel.py`` reduces a net to C2 at the driver pin, R, and C1 behind R (the far capacitance), following the model admittance Y(s) = [s(C1 + C2) + s^2 R C1 C2] / (1 + s R C1) of the interconnect modeling lecture, Representing RC load by model. This is also OpenSTA's naming. The admittance moments y1, y2 and y3 at the driver pin are the sums of C m over every node, and C1, C2 and R are solved with sympy from the series of Y(s) the first time they are needed:

.. list-table::
   :header-rows: 1

   * - name
     - position
     - solution
     - unit ladder (y1 = 4, y2 = -30, y3 = 246)
   * - C2
     - at the driver pin
     - y1 - y2^2/y3
     - 14/41
   * - R
     - between the two capacitances
     - -y3^2/y2^3
     - 1681/750
   * - C1
     - behind R
     - y2^2/y3
     - 150/41

Moments that cannot come from an RC load (y1 or y3 not positive, or y2 not negative) are refused, and so is a solution with an element that is not positive. Both refusals name the net.

RLC pi
------

On an RLC line the RC pi does not exist. Inductance lowers y3 by about L times the square of the capacitance beyond it, which drives y3 negative or leaves C2 negative. Every RLC line therefore gets the RLC pi: C2 at the driver pin, then R and L in series, then C1. Its admittance Y(s) = sC2 + sC1 / (1 + sRC1 + s^2 LC1) gives

.. list-table::
   :header-rows: 1

   * - moment
     - RLC pi
   * - y1
     - C1 + C2
   * - y2
     - -R C1^2
   * - y3
     - R^2 C1^3 - L C1^2
   * - y4
     - -R^3 C1^4 + 2 R L C1^3

and the four elements are solved with sympy from the series of Y(s) the first time they are needed. C1 solves a quadratic, so there are two solutions. Their values of y2^2 / C1 average to y3, and L C1^2 = y2^2 / C1 - y3, so at most one of them has a positive L. The solution whose four elements are all positive is taken, and moments that give none are refused with the net's name. ``tests/test_moments.py`` solves an RLC pi back from its own moments exactly and checks the two lines of the inductance trial of design review R23, built as that trial built them (sections of 50 um with R and L in series and the section's capacitance at its far end, 10 fF at the far end):

.. list-table::
   :header-rows: 1

   * - line
     - y3 (fF ps^2)
     - RC pi
     - RLC pi: C2, R, L, C1
   * - sky130 met5, 4 um by 2 mm, 1 nH/mm
     - -33,456 (+318 on the twin)
     - refused, y3 is negative
     - 33.87 fF, 7.257 ohm, 1.019 nH, 182.1 fF
   * - sky130 met4, 1.6 um by 3 mm, 0.2 nH/mm
     - +7,425
     - refused, C2 = -432.6 fF
     - 41.26 fF, 43.50 ohm, 0.292 nH, 229.2 fF

The committed lines, whose sections carry half their capacitance at either end, are in :doc:`nets`. The unit RC ladder has no RLC pi, because its moments give the quadratic for C1 no real root.

Moment metrics
--------------

``src/kozeff/metrics.py`` computes the closed-form metrics of every sink from its first three moments (divided by m0), with the receivers' pin capacitances (``rise_capacitance``) on the bare net and the driver pin driven by an ideal source. The formulas are read from the interconnect modeling lecture, whose slides lost their radicals and exponents in the text copy, and each reading is the one with consistent dimensions that the hand calculations below confirm.

.. list-table::
   :header-rows: 1

   * - metric
     - quantity
     - formula
     - lecture slide
   * - Elmore
     - 50% delay
     - -m1
     - Elmore delay for general inputs
   * - D2M
     - 50% delay
     - ln 2 m1^2 / sqrt(m2)
     - Some delay expressions based on first two moments
   * - one pole from second moments
     - 50% delay
     - ln 2 sqrt(2 m2 - m1^2)
     - Some delay expressions based on first two moments
   * - S2M
     - 10% to 90% slew
     - ln 9 sqrt(2 m2 - m1^2)
     - Slew rate for step input
   * - scaled S2M
     - 10% to 90% slew
     - S2M sqrt(-m1) / m2^(1/4)
     - Slew rate for step input

2 m2 - m1^2 is the second central moment of the impulse response, the variance. Moments that are missing, of the wrong sign (m0 or m2 not positive, m1 not negative) or with a negative variance are refused by name. On a lumped RC (m2 = m1^2) Elmore is RC, D2M and the one-pole delay ln 2 RC, and S2M and scaled S2M ln 9 RC. At the far node of the unit ladder (m1 = -10, m2 = 85) Elmore is 10, D2M 7.518, the one-pole delay 5.799, S2M 18.38 and scaled S2M 19.15 (``tests/test_metrics.py``).

A slew between 10% and 90% is also given between 20% and 80% by multiplying it with ln 4 / ln 9, the ratio that holds exactly for one pole. For a saturated ramp of duration T (0% to 100%) the PERI rule of the lecture (Extension for ramp inputs) gives the output slew as the root of the sum of squares of the step slew and the input's slew between the same thresholds (0.6 T for 20% to 80%, 0.8 T for 10% to 90%). The 50% delay, from the input's 50% point, is eta times the step delay plus (1 - eta) times Elmore (Using PERI for delay estimation), with eta = sqrt(v / (v + T^2 / 12)) for the variance v, so a slow ramp tends to Elmore. On a lumped RC driven by a ramp of 0.3 RC, PERI gives the lecture's 1.397 RC for the 20% to 80% slew. The exact slew there is ln 4 RC = 1.386 RC, because both crossings fall after the ramp has ended, and the lecture rounds it to 1.38 RC.

``python -m kozeff metrics --kit KIT`` simulates the bare nets in ngspice with an ideal step and with ramps of the kit's reference slews (``decks/bare_nets.sp``). The nets of one split and one time-scale class share a deck, each copied from one source by a controlled source at its root. A net's class is the bin from 2^k to 2^(k+1) ps that holds the largest Elmore delay of its sinks, with the receivers' pin capacitances. A run's window is 10 ps, the input edge and twelve times the top of the class, and its largest time step is a hundredth of the bottom of the class, so a net runs with the same settings whichever nets share its batch. It writes the signed error of every metric at every sink, and of the two-pole AWE delay and slews beside them, to ``build/metrics/KIT/CORNER/metrics.csv`` and draws a histogram per metric beside it. The metrics are reported and never gated.

``tests/test_metrics_ngspice.py`` runs two classes of sg13g2 (near-end tuning nets of 0.5 ps to 1 ps and far-end held-out nets of 16 ps to 32 ps) with a step and the middle reference slew, and holds the delay and both slews of every sink within 0.1% alone and in its batch. A single RC in the same run must give ln 2 RC, ln 9 RC and ln 4 RC under the step and the closed-form ramp response within 0.5%. With a fiftieth of the bottom of the class as the step, the first check failed by 0.28% at U4:S of sg13g2_tuning_tree_near_1001.

The tables come from ``python -m kozeff metrics --kit KIT --doc`` on every committed gated net, a step and the three reference slews, at the commit that added the metrics. Near-end and far-end are the net families of :doc:`nets`.

sky130:

.. include:: metrics_sky130.rst

sg13g2:

.. include:: metrics_sg13g2.rst

Elmore overestimates the step delay of every sink, by a median of 33% to 42%, and comes within about 1% of the near-end nets' delay under a ramp, where the sinks follow the input. D2M and S2M have medians within 0.5% under a step, but all their worst cases lie at trunk nodes of far-end trees close to the driver (sky130_heldout_tree_far_2003 U5:A, sg13g2_heldout_tree_far_2003 U5:A), where the response is far from one pole: D2M is off by +108% (sky130) and +152% (sg13g2) there, and S2M by +38% and +63% between 10% and 90%, as the lecture warns for near-end nodes. Scaled S2M cuts those to +11% and +24%. The one-pole delay from the second moments runs 14% to 24% short at the median under a step. The conversion of S2M to 20% to 80% by the one-pole ratio doubles the worst errors at those trunk nodes, because their waveform is not exponential. The two-pole AWE values have medians within 0.5% and worst errors of up to 10% in delay on sky130 and 26% on sg13g2 at the same trunk nodes. ``tests/test_awe_ngspice.py`` holds the two-pole 50% point at the far sink of sky130_tuning_ladder_far_1002 to ngspice within 1%.
