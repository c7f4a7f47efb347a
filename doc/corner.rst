Corner model and realisation
============================

A ROM, evaluated at one (rho, kappa), becomes a ``CornerModel`` (``arwire/reduction/corner.py``): the figures
that timing tools are built on, computed from the small dense corner system. A net that was kept
whole (see *Reduction*) gets the same model from its full matrices with exact 1/rho, and is reported
as not reduced with its size. ``arwire/reduction/realize.py`` writes the model as an ngspice subcircuit, so a
transistor-level driver can drive it.

Figures
-------

Units are ps, fF and kOhm, as in the rest of the package.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Figure
     - How it is computed
     - Checked by
   * - Moments ``m0`` to ``m3`` of each sink
     - Recursive solves with the corner system, ``G m0 = b`` and ``G mk = -C m(k-1)``, read at the
       sink
     - A hand calculation on a three-segment ladder; a dense solve of the full ``tree_05``
   * - Elmore delay
     - ``-m1``
     - Same
   * - Admittance moments ``y1``, ``y2``, ``y3``
     - Minus the moments of the source current, since that unknown is the current flowing back into
       the source
     - Two hand calculations
   * - Pi model
     - O'Brien and Savarino: ``c_far = y2^2 / y3``, ``r = -y3^2 / y2^3``, ``c_near = y1 - c_far``.
       ``c_near`` is never below zero for an RC net; within 1e-9 of ``y1`` it is rounding noise and
       taken as zero (-8.9e-16 fF at 9c8743e for one 0.3 kOhm resistor and 7 fF at (1, 1), the net of
       ``tests/test_delaycalc.py::test_single_resistor_net_with_rounding_about_zero``), and below that
       the model is refused
     - A single R and C, the same with a driver capacitance, and a two-segment ladder by hand
   * - Poles and residues
     - The symmetric definite eigen-solve of the corner system with the current eliminated (see
       *Reduction*, The ROM and its corners). The poles are shared, and each sink and the driver
       pin have their own residues and direct term
     - ngspice's AC response of the realisation
   * - Step and ramp responses
     - Closed form from the poles and residues, below
     - ngspice's transient of the realisation; a single R and C by hand

A corner model is refused, with the net and corner named, when a pole is not negative or a sink does
not settle to 1 within 1e-9, and when the admittance moments are not those of an RC net (``y1 > 0``,
``y2 < 0``, ``y3 > 0``). There is no floor under a slow pole: a single R and C with ``RC = 1e30`` ps
gives its pole at -1e-30/ps and a step delay of ``RC ln 2``. The eigen-solve does take a mode under
1e-12 of the slowest for a pole at infinity, though, so on a net whose time constants span more than
that a real pole would be lost. The model is therefore also refused when a sink's Elmore delay from
the poles and residues differs from its moment by more than 1e-6 of itself plus 1e-9 ps. A star of
one 1 ps branch and one 1e30 ps branch is refused this way. On the case nets the two agree within
2e-13 of the delay, or within 1e-13 ps at the first sink of ``tree_05``, whose delay is zero
(``tests/test_corner.py::test_every_corner_of_every_case_net``, which passed at 9c8743e).

Responses
---------

A sink's transfer is ``H(s) = d0 + sum of r_k / (s - p_k)``, so its step response is
``v(t) = H(0) + sum of (r_k / p_k) exp(p_k t)`` and jumps to ``d0`` at t = 0+. For a saturated ramp
that rises from 0 to 1 over ``T``, the response while it rises is
``(H(0) t + sum of (r_k / p_k^2) (exp(p_k t) - 1)) / T``, and after it ends
``H(0) + sum of (r_k / p_k^2) exp(p_k (t - T)) (exp(p_k T) - 1) / T``. The second form avoids the
difference of two large terms at late times.

Delays run from the input's 50% point to the sink's first 50% crossing, and slews from the sink's
first 20% crossing to its first 80% crossing, the thresholds of the sky130_fd_sc_hd Liberty header.
A ramp given by its 20% to 80% slew ``S`` rises over ``T = S / 0.6``. Each crossing is found on a
grid of 4000 times spaced evenly in log from 1e-3 of the fastest time constant to 50 slowest time
constants past the end of the ramp, then refined by Brent's method between the two samples around it.
A sink that never reaches a level on that grid is an error. A sink that jumps past 50% at t = 0+ has
a step delay of 0, as the first sink of ``tree_05`` does.

Realisation
-----------

The subcircuit has the ports ``drv``, ``ld1``, ``ld2`` and so on, in the net's sink order, with the
pin names in its header. Each sink's load must already be in the model, because the sink ports are
driven by voltage sources and see nothing outside.

The driver pin sees the driving-point admittance in Foster form, one series R and C to ground per
pole and a direct capacitance. For a pole ``p`` whose admittance residue is ``a``, the branch has
``R = p / a`` and ``C = -a / p^2``, and the direct capacitance is the admittance's ``s`` term. Every
branch R and C must come out positive and finite, or the model is refused. On a net with no
capacitance at the driver node the direct capacitance is zero in exact arithmetic and comes out as
rounding noise of either sign (2.2e-16 fF on ``short_2`` at (1, 1), from ``arwire corner`` on its
Method 2 file at 9c8743e), so a value within 1e-9 of ``y1`` is taken as zero and the element is left
out. Outside that band a negative value is refused.

Each sink is a behavioural voltage source ``d0 v(drv) + sum of (r_k / -p_k) v(x_k)``, where each state
node ``x_k`` has a 1 pF capacitor, a conductance of ``-p_k`` S to ground and a current ``-p_k v(drv)``
driven into it. Time constants then come out as ``1 / -p_k`` ps, and every state has a DC gain of 1,
so its node swings like the driver pin and ngspice's voltage tolerances suit it. The ``d0`` term is
what lets the first sink of ``tree_05`` follow the driver pin.

Checks
------

Every corner model of every case net, short nets included, under both methods' defaults, at the 16
unseen and the four range corners, truncated and exact, has only real negative poles, sinks that
settle to 1, and a Foster form whose every element is positive and whose capacitances add up to
``y1`` within 1e-9 (``tests/test_corner.py::test_every_corner_of_every_case_net``).

No sky130 model library is loaded for the ngspice runs below, because each deck holds only the
realisation and an ideal source.

The second checks, each from ``pytest tests/test_corner.py tests/test_realize.py -s`` at 9c8743e:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Check
     - Expected
     - Got
   * - Three-segment ladder (0.1, 0.2, 0.3 kOhm; 10, 15, 20 fF), Elmore delay and ``m2`` at the sink
     - 17.5 ps and 266.25 ps^2 by hand
     - The same, within 1e-12
   * - Single R and C (0.3 kOhm, 7 fF), pi model
     - ``c_near`` 0, ``r`` 0.3 kOhm (times rho), ``c_far`` 7 fF
     - The same, within 1e-12
   * - Two-segment ladder (0.2, 0.5 kOhm; 4, 6 fF), pi model
     - ``y`` = 10, -38, 166; ``c_near`` 1.3012 fF, ``r`` 0.50219 kOhm, ``c_far`` 8.6988 fF
     - The same, within 1e-12
   * - ``tree_05``, Method 3, at (1.2, 0.5) with exact 1/rho, against a dense solve of the full net
     - ``m0`` to ``m3`` and ``y1`` to ``y3``
     - ``m0`` to ``m2`` and ``y`` within 1e-13 relative; ``m3`` within 3.4e-7, since ``m3`` is
       matched only at the expansion point
   * - Realisation in ngspice, AC at five frequencies from the slowest pole to the fastest
       (``tree_05`` Method 3 at (1.2, 0.5), ``mesh_300`` Method 2 at (0.7, 2), ``short_2`` at (1.4, 0))
     - The model's admittance and sink transfers
     - Within 2.0e-9, 3.3e-9 and 3.1e-9
   * - Realisation in ngspice, a 5 ps ramp, ``tree_05`` sink ld2
     - Delay 13.0495 ps and slew 23.5289 ps from the closed form
     - The same to the four decimals printed; the waveform within 1e-4 of the closed form throughout
   * - Realisation in ngspice, a 1 fs ramp, at the sinks that jump
     - ``d0``: 1 at ``tree_05`` ld1, 0.5474 at ``ladder_folded`` (Method 2, (0.7, 0))
     - 1.0000 and 0.5523 at the end of the ramp

On ``ladder_folded`` the ROM's ``d0`` of 0.547 is 0.39 short of the full net's 0.941 at that corner
(*Reduction*, The direct term at the sinks). The realisation reproduces the ROM, so that gap stays.

The command
-----------

``arwire corner ROM.npz --rho R --kappa K`` prints the model at one corner. For example, at 9c8743e,
``arwire corner tree_05.npz --rho 1.2 --kappa 0.5`` on the Method 3 ROM of ``tree_05`` (from
``arwire reduce tests/cases/nets/tree_05.spef --method 3 -o tree_05.npz``) prints::

    net tree_05: ROM of order 21 from 121 unknowns, Method 3, at rho 1.2, kappa 0.5 (truncated 1/rho series)
    driver tree_05_drv:Y: y1 90.1839 fF, y2 -1417.49 fF ps, y3 24308.5 fF ps^2
    pi model: c_near 7.52628 fF, r 0.20747 kOhm, c_far 82.6577 fF
    Foster form: 19 branches, direct capacitance 1.01341 fF

followed by the poles and a row per sink with its moments, Elmore delay, ``d0`` and step delay and
slew. ``--exact`` uses 1/rho itself; a net kept whole always does. ``--subckt FILE`` writes the
realisation. A file that is not a ROM or is cut short, a corner outside the ROM's ranges, and a value
that is not a number are refused with one ``arwire:`` line.
