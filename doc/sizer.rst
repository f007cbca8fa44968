Equation sizer
==============

The sizer starts from the normalised system of "A Current Based VLSI Degree-Two Chaos Generator", eq. (10.2.7),

    dx1/dt = x2 + a1 h(x1),    dx2/dt = -x1 - 2 sigma x2 + a2 h(x1),

where the binary hysteresis h switches from 0 to 1 when x1 rises through xu and back when x1 falls through xl. It proves that the system is chaotic in the sense of Li and Yorke, and maps it through the ratio chain (10.5.36) onto the transconductances, step currents and thresholds of the core. ``make size`` (``skyspiral size``) prints every figure below and draws the map with its period-three orbit into ``build/size/return_map.png``. It exits with 1 when the system is not proven chaotic and with 2, printing nothing on standard output, for a bad input.

System
------

The default is eq. (10.3.25). Other values are given in a TOML file with one table, ``[system]``, passed with ``--system``. A key that the file leaves out keeps its default, and an unknown key, a value that is not a number or a file that is not TOML is an error that names the file.

.. list-table::
   :header-rows: 1

   * - key
     - default
     - rule
   * - ``a1``, ``a2``
     - -1, -1.35
     - finite
   * - ``sigma``
     - -0.2
     - between -1 and 0, so that both spirals grow and turn
   * - ``xl``, ``xu``
     - 0, 0.3
     - xu above xl
   * - ``"h+"``, ``"h-"``
     - 1, 0
     - h+ above h-

Other levels than 1 and 0 are normalised by eq. (10.2.6) before anything else, which moves the lower equilibrium to the origin.

Return map
----------

A return is an upward crossing of x1 = 0 with x2 > 0, or a switch from high to low at x1 = xl >= 0 with x2 > 0, after which x1 turns straight back. The second kind is recorded at the switch, because an xl a fraction above 0 otherwise counts it one turn late (design review R4). The map M(p) follows an orbit from (0, p) with the hysteresis low to its next return and gives x2 there.

``skyspiral.returnmap.ReturnMap`` integrates each plane with ``solve_ivp`` (DOP853, relative tolerance 1e-11) from one extremum of x1 to the next, which ends each run by a terminal event. Inside such a piece x1 is monotonic, so a threshold that an orbit only grazes is still found from the two ends of the piece, and the crossing itself is placed on the dense output by Brent's method. A plain event on x1 = xu loses orbits that cross and turn back within one step, which is exactly the case at X_sep. ``SpiralMap`` follows the same pieces on the closed-form spirals (10.2.12) to (10.2.14), about twenty times faster (0.4 ms against 9 ms a return). The two agree within 1e-9 on 150 seeds from 0.005 to 1.5, and the free run and the Lyapunov exponent use the closed form.

Proof
-----

X_sep is the boundary between seeds that stay low for a turn and seeds that switch, bisected to 1e-12. The left limit of the map at X_sep is the return of the last seed that stays low, and the right limit is the return of the orbit that switches at (xu, 0), the limit of the switching orbits. The map is judged continuous when the jump between the two limits and the gap of Fig. 10.3 (x2 where the upper spiral from (xu, 0) meets x1 = xl, less x2 where the lower spiral from the same point meets it) both stay within 1e-3 of X_max. That limit lies 50 times above the paper system's own jump and 28 times below the jump of the planted cases a2 = -1.30 and -1.40.

The map falls from X_max like 1.37 sqrt(p - X_sep) just right of the break, so an even grid of 600 samples on 0 to 1.5 reads a jump of 6.3% on the continuous map. Such a figure is printed only to show this and is never a verdict. The circuit's break method reads the right limit from a fit of M0 - a sqrt(p - p_sep) to seeds at 1e-3, 3e-3 and 1e-2 above the break, and on the ideal map that fit lands 0.0021 (0.28% of X_max) below the true limit.

The Li-Yorke search takes the first a of a grid of 1e-4 for which b = M(a), c = M(b) and d = M(c) meet d <= a < b < c, eq. (10.3.19), and then bisects between that point and the one before it for the period-three point (d = a).

The figures below were printed by ``make size`` on 2026-12-23 for the default system. The plan's column gives the figures of the plan's table, which the tests hold within 1%, or within the plan's last digit where the plan gives fewer digits.

.. list-table::
   :header-rows: 1

   * - figure
     - skyspiral
     - formula or plan
   * - X_sep, (10.3.23)
     - 0.208939 (integrated break)
     - 0.208939 (formula), 0.2089 (plan)
   * - X_max, (10.3.24)
     - 0.753397 (left limit)
     - 0.753397 (formula), 0.7534 (plan)
   * - M(X_sep+)
     - 0.753412
     -
   * - jump (M+ - M-) / M-
     - +1.9e-5
     - limit 1e-3
   * - gap of Fig. 10.3 at a2 = -1.35
     - -7.49e-6
     - 7e-6 (plan, without sign)
   * - the same gap at a2 = -1.30 and -1.40
     - +0.0113 and -0.0112
     - +0.011 and -0.011
   * - the same gap at sigma = -0.25 and -0.40
     - +0.0201 and +0.0815
     - +0.020 and +0.081
   * - a, b, c, d
     - 0.0398, 0.1435, 0.5175, 0.0394
     - 0.0398, 0.1436, 0.5178, 0.0391
   * - period-three point
     - 0.039775
     -
   * - minimum of the map
     - M = 0 at p = 0.5542
     - 0.554
   * - slopes at the minimum, one-sided limits
     - -1.026 and +0.540
     -
   * - slopes at the minimum, secants over 0.02
     - -1.052 and +0.527
     - -1.05 and +0.53
   * - fall of the map 7.4e-4 right of the break
     - 4.96% of X_max
     - 5%
   * - attractor box, 3000 returns after 100 from p = 0.1
     - x1 from -0.570 to 0.300, x2 from -0.431 to 0.817
     - x1 from -0.56 to 0.30, x2 from -0.43 to 0.81
   * - returns at a switch-down on the axis
     - 13.0% of 3000 returns (12.99% of 100,000)
     - 13.8%
   * - Lyapunov exponent, eq. (6)
     - 0.7645
     - 0.765

The ratio of the two one-sided slopes at the minimum is exp(-sigma pi/omega) = 1.899 within 1e-3. Left of the minimum the orbit switches down below the axis and turns half a turn more before it returns, which the ratio shows.

Two figures of the plan are not met within 1%. The box reaches x1 = -0.5697, and the plan's -0.56, -0.43 and 0.81 read as the figures cut to two decimals rather than rounded. The share of switch-down returns is 12.97% from p = 0.1 and 12.99% over 100,000 returns, against the plan's 13.8%, which lies 1.3 binomial standard deviations of 3000 returns away. Both are kept as tests that are expected to fail (``tests/test_returnmap.py``), next to tests of the cut box and of the binomial spread that pass.

Lyapunov exponent
-----------------

``skyspiral.lyapunov.exponent`` is eq. (6) of "Design of a High-Dimensional Discrete-Time Chaos Circuit with Array Structure": the mean of ln abs F'(x_i) over x_0 to x_(M-1), natural log per iterate, with M = 10,000 and no iterate discarded. A map given as a function is differentiated by a forward difference of 1e-7. A zero slope, an orbit that leaves the reals or an iterate count that is not a positive integer is an error.

For the paper system the exact map gives 0.7645 from p = 0.1, 0.7661 from 0.3 and 0.7582 from 0.5. The logistic map at r = 4 gives ln 2 within 2%, and a base-10 logarithm fails that test (planted in ``tests/cases/planted/lyapunov_log10.patch``).

A map given as points, as the map bench will measure it, is interpolated by ``PointsMap`` with monotone cubic pieces (PCHIP) that meet at the break, with its two one-sided limits, and at the kink. The kink is placed where straight lines through the two points on each side of the lowest point meet. With the bench's seed layout (a third of the seeds from 1e-3 to 1e-2 right of X_sep, the rest evenly up to X_max) the exponent of the interpolated ideal map lies within 0.02 of the exact map's with 24 seeds and within 0.01 with 40 seeds, from each of the starts 0.1, 0.3 and 0.5. Most of the difference at 24 seeds is a bias, because the interpolation smooths the map near the break: over 200,000 iterates from p = 0.1 the interpolated map gives 0.753 with 24 seeds and 0.764 with 40, and the exact map 0.7655.

Ratio chain
-----------

With g = omega0 C and node voltages V = VR + U x, eq. (10.5.36), (10.5.37) and the shift of (10.6.41) give the following targets, in the signs of (10.5.35). The design point is read from the ``[design_point]`` table of ``design/sizes.toml``, which the device sizer copies from the designer's choices (``design/choices.toml``), and the figures below were printed by ``make size`` on 2026-12-23.

.. list-table::
   :header-rows: 1

   * - quantity
     - expression
     - at f0 = 1.9 MHz, C = 1.5 pF, U = 0.14 V, s = -0.2
   * - gm1
     - g
     - 17.91 uS
   * - gm2
     - -g
     - -17.91 uS
   * - gm6
     - 2 sigma g
     - -7.16 uS
   * - F2 step, into V1
     - -a1 g U
     - 2.507 uA
   * - F1 step, into V2
     - -a2 g U
     - 3.384 uA
   * - X_U - X_L
     - (xu - xl) U
     - 42.0 mV
   * - shift current into Cx1
     - -s g U
     - 0.501 uA
   * - shift current into Cx2
     - 2 sigma s g U
     - 0.201 uA
   * - V2_eq - VR
     - s U
     - -28.0 mV
   * - V2 span of the attractor
     - x2 range of the free run times U
     - 175 mV

gm6 here is the bare 2 sigma g of the chain. The node conductances and the OTAs' phase at f0 that the nominal gm6 must also carry (design review R16 and R29) are the device sizer's part.

The document's values are printed beside these for comparison only, and nothing is sized from them. At the document's own point (g = 21.13 uA/V, U = H+ = 1.243 V, C = 21 nF, so f0 = 160.1 Hz) the chain gives gm6 = -8.45 uA/V, steps of 26.26 and 35.46 uA and X_U = 0.3729 V, against the document's -8.33 uA/V, 26.30 and 35.90 uA and 0.373 V. The differences (1.5%, 0.1%, 1.2% and 0.03%) are the rounding of the document's own gm6/gm1 = 0.394 and F1/F2 = 1.365 against 0.4 and 1.35. The sign of gm6 is read from (10.5.40), where +8.33 uA/V V2 stands for -gm6 V2 of (10.5.35). A flipped sign of sigma or of a2 in the chain fails the tests (planted in ``tests/cases/planted/chain_sigma_sign.patch`` and ``chain_a2_sign.patch``).

Device sizing
-------------

``python3 -m skyspiral.sizer -o design/sizes.toml`` (``make sizes``) turns the targets above into device sizes of ota_lin and writes ``design/sizes.toml``, which the netlister, the layout script and the bench includes read. The sign-off run rebuilds the file and fails when the committed copy differs. The designer's choices, each with its reason, are kept in ``design/choices.toml``: the design point, the topology, the ratio I/Gm, and for the pair, the tails and the mirror a gm/ID, a length and a unit count.

For each device the sizer finds in the tt gm/ID table the current density at which a device of the chosen length runs at the chosen gm/ID (the inverse of ``gmid.lookup``), and divides the side's current by it for the width, split into units and rounded to 10 nm. A unit outside the kit's width range, a gm/ID that the table does not reach and an odd unit count are errors that name the key. The degeneration is what is left of 2/Gm after 2/gm of one side, drawn as equal rppd segments whose length follows from the kit's own rppd model (sheet resistance by corner from ``cornerRES.lib``, width grown by twice xw, heads of rzspec/w, and the body's tc1), which a test holds to an ngspice operating point within 0.3%.

The tails follow a constant-gm law that holds the pair's gm times R_deg at its tt value, so that Gm follows 1/R of rppd as omega0 = g/C does (``tail_law``). The sizer predicts at each corner of the specification the tail current that this law asks for, the pair's gm, Gm and the output conductance from the tables, in the ``[[ota_lin_corner]]`` tables. Under the law the tail current runs from 0.70 (fs_cold) to 1.61 (sf_hot) times its tt value. The sign-off benches still hold the tail current fixed at its tt value, because the bias cell that makes the law is not drawn.

The random offset is predicted from the kit's mismatch tables (``doc/mismatch.rst``): the pair's sigma of delta VGS, and the tails' and mirror's sigma of delta I/I carried to the input by I/Gm, each for one unit and divided by the root of the unit count, added as a root sum. ``[ota_lin_target]`` holds the sum and its three parts.

The figures that the AC runs give (gm and phase at f0, the output conductance and its spread over the output swing, the pin capacitances, sigma_eff and omega0 of the loop and the gm6 that puts sigma_eff at the trim-reach study's centre) come from ``make budget`` on the extracted ota_lin of the last sign-off run, together with the supply current of the whole core by branch. They are tabled in ``doc/ota_lin.rst`` (Loop budget), and the gm6 target at code 8 is written to ``design/budget.toml``.

Run time
--------

``make size`` took 28 s on one core of this machine on 2026-12-23. The Li-Yorke search on the integrated map takes 12 s of it and the Lyapunov exponent on the closed-form map 4 s.
