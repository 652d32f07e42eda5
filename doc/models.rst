Net models
==========

The net models follow "Modeling and Optimization of VLSI Interconnect, Lecture 4: Interconnect modeling" (Kolodny and Moiseev), cited below as the interconnect modeling lecture with its slide heading.

Node moments
------------

``src/kozeff/moments.py`` builds G and C of a net with the driver pin as a unit voltage source, and computes the moments of every node by the recursion G m0 = E0, G mi = -C m(i-1) (interconnect modeling lecture, Calculating moments). A series source resistance (the driver's Rd) makes the driver pin an unknown node behind it, and receiver pin capacitances are added as grounded loads by node. One routine runs the recursion for both number types. It solves with a sparse LU factorisation on floats and with sympy's LU solve on exact rationals, so a fault planted in it shows on both paths.

On the four-segment unit ladder of the lecture (1 ohm and 1 F per segment, Moments calculation example) the far-end moments are exactly 1, -10, 85 and -707 on the sympy path, and within a relative 1e-12 on the float path (``tests/test_moments.py``).

Two-pole fit
------------

``src/kozeff/awe.py`` fits H(s) = (b0 + b1 s) / (1 + a1 s + a2 s^2) to the first four moments of a node by the coefficient match of the interconnect modeling lecture, Example: two-pole approximation. For the unit ladder it gives exactly (1 - 7s/15) / (1 + 143s/15 + 31s^2/3). A fit with a pole in the right half plane, complex poles or a double pole is refused as unstable. The node then falls back to the one-pole fit from m0 and m1, and the model carries the reason. Step and saturated-ramp responses are in closed form from the poles and residues, and their 50% and 20% to 80% crossing times are found by bracketing on a grid and refining with Brent's method.

The step response at the far sink of ``sky130_tuning_ladder_far_1002`` is checked against an ngspice step response of the bare net (``decks/net_step.sp``) in ``tests/test_awe_ngspice.py``. The 50% points agree within 1%.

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

Moments that cannot come from an RC load (y1 or y3 not positive, or y2 not negative) are refused.
