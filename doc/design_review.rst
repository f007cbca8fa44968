Design review findings
======================

The plan of the chaos core and the comparator was read against the specification once before design work began, and again later from the plan alone (cases S1 and S2, in which nothing was simulated). Each finding below names the failing case, the fix that the design carries, and the test or run that covers it. Where the part that the fix lives in is not built yet, the row says so, and the matching item stays on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Free-running transients for the map, calibration at every corner and the 2000-bit bench at five corners need about 160 core-minutes, over the 120 that 60 minutes on 2 cores give.
     - serious
     - The map comes from seeded single returns and a short free run, the ones density is run at tt only, and each bench has a core-minute budget.
     - The CI wall time is printed by ``.ci/run`` and recorded at each landing. The budget is set from the timing of one extracted ota_lin (``doc/ota_lin.rst``, section Simulation time). The benches of the core are not built yet.
   * - R2
     - A map jump fitted to free-run points reads a false jump at the square-root cusp right of X_sep (8 to 21% of X_max for polynomial fits), and a signed jump fails as a negative figure.
     - serious
     - The jump comes from a grazing pair of short transients from V1 = X_U, V2 = V2_eq, with the hysteresis held low and high by ``.ic``, and is printed as a magnitude. Crossings are found by cubic interpolation.
     - On the ideal map: ``tests/test_returnmap.py`` shows an even grid of 600 samples reading 6.3% on the continuous map while the one-sided limits read 1.9e-5, holds the planted a2 = -1.30 and -1.40 cases to a gap of +/-0.011 and a failed continuity verdict, and holds the three-seed square-root fit of the right limit within 0.28% of X_max of the true limit (``doc/sizer.rst``). The tran bench is not built yet. Pending: ``chaos_core:spec:map_continuity``.
   * - R3
     - A static trim of width and sigma leaves a jump of 7.8% of X_max from a 2 ns switching delay, and 5.8% from a 5 mV X_L offset with a2 = 1.30.
     - serious
     - G6 is trimmed by successive approximation on the measured signed jump. The design budgets 0.5 ns of switching delay, 1.6 mV of X_L offset and 1% on the F1/F2 ratio.
     - Not built yet (calibration and the Verilog-A model). Pending: ``skyspiral:calibration:trims``.
   * - R4
     - With X_L a quarter of a millivolt above V1_eq, the 13.8% of returns that switch down on the axis are recorded one turn late, and the map reads 3.6 times high over p = 0.62 to 0.75.
     - serious
     - A return is also recorded at each local minimum of V1 at or above V1_eq while V2 is above V2_eq, by the same rule in the Python map and every circuit measurement.
     - In the Python map: ``skyspiral.returnmap`` records the switch-down return, and ``tests/test_returnmap.py`` holds the maps with xl = +0.004 and -0.004 within 0.012 of the map with xl = 0 over p = 0.02 to 0.75. A copy without the rule fails that test (``tests/cases/planted/returnmap_no_switch_down.patch``). The circuit benches and the Verilog-A run are not built yet.
   * - R5
     - The plan's first Lyapunov reference (0.88) was wrong, and the map has a second kink at p = 0.554.
     - serious
     - The reference is 0.765 per return, and a map given as points is interpolated with free breaks at its maximum and minimum.
     - ``tests/test_lyapunov.py`` holds eq. (6) on the exact map to 0.765 within 1% (0.7645 from p = 0.1, M = 10,000) and the logistic map at r = 4 to ln 2. ``PointsMap`` interpolates a map given as points in monotone pieces that meet at the break and at the kink, and its bound is 0.02 with 24 bench seeds and 0.01 with 40 (``doc/sizer.rst``). ``tests/test_returnmap.py`` places the kink at p = 0.554 with secant slopes of -1.05 and +0.53. The estimate on a map measured in ngspice is pending: ``skyspiral:study:lyapunov``.
   * - R6
     - A class-A VR buffer and 59 uA at tt would draw over 80 uA at sf_hot, where a constant-gm bias needs 1.76 to 1.82 times its tt current.
     - serious
     - A current budget of 45 uA at tt, kept per branch, and a class-AB VR buffer of about 3 uA.
     - Partly built. ota_lin prints its supply current at every corner as ``ota.idd_ua``. G1 and G2 take 4 uA a side (16 uA for both), 4 uA over the plan's 12 uA, to keep ota_lin linear at ff_cold (``doc/ota_lin.rst``). The supply row of the core is pending: ``chaos_core:spec:supply_current``.
   * - R7
     - At U = 0.25 V the NMOS pairs' tail node falls below 0 V at ss_hot, and U grows with the bias because it is I_step/gm.
     - serious
     - U about 0.16 V set by a resistor ratio, rppd-degenerated pairs, VR about 0.6 V, and a headroom table per stage at 1.08 V.
     - ota_lin: the headroom tables at 1.08 V, 125 C and -40 C (``doc/ota_lin_headroom.rst``) and the project row ``ota_lin_linear_range`` at all five corners on the extracted netlist. The rows ``gm_flatness`` and ``v2_swing`` of the core are pending.
   * - R8
     - Bits reversed inside the SAR search end on 0, 1, 3, 7 or 15, and a mid-scale code moves by one LSB, which can pass the width row.
     - serious
     - The fault reverses the bits where the calibrated code is written into the trim file. The G4 LSB is at least 2% of the width, and no nominal code is a 4-bit palindrome.
     - Not built yet. Pending: ``skyspiral:fault:trim_bits_reversed``.
   * - R9
     - Doubling only the pair width of G6 moves gm6 by 10 to 22% with rppd degeneration, which the trim absorbs.
     - serious
     - The fault doubles every width in ota_g6 (pair, tail, trim devices and rppd), about 2 times gm6, beyond the 0.75 to 1.25 trim range.
     - Not built yet (ota_g6). Pending: ``skyspiral:fault:g6_width_doubled``.
   * - R10
     - A comparator threshold at VR gives a ones density near 0.17, because V2 spends its time about V2_eq.
     - moderate
     - INN is VQ, a tracking reference at V2_eq, and the comparator's offset budget for the density row is 3 mV.
     - Not built yet. Pending: ``strongarm:spec:ones_density``. See also S2.
   * - R11
     - At 2 MHz the frequency row keeps 4% margin at ff_cold, where bcs rppd and cap_cmim at -40 C raise 1/(RC) by 1.2465.
     - moderate
     - The design point is 1.9 MHz, about 9% from each end of the row.
     - Not built yet (the tran bench). Pending: ``chaos_core:spec:spiral_frequency``.
   * - R12
     - Kickback charge integrated over a whole clock period reads zero, because the charge returns by the end of the period.
     - moderate
     - The window is the evaluation phase and the figure is the largest running charge.
     - Not built yet. Pending: ``strongarm:spec:kickback``.
   * - R13
     - Calibration and measurement in separate ngspice processes with one seed can draw different mismatch, so the trim belongs to another sample.
     - serious
     - Every run of one sample takes place in one ngspice session, through ``alterparam`` and ``reset``.
     - Not built yet. A test will read one device's threshold in the calibration step and in the measurement step of one sample and require them equal.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The grazing pair's low run starts exactly at X_U with V2 = V2_eq, where V1 has no slope and falls by under 0.1 mV in 5 ns. Once ``.ic`` releases it, the hysteresis can flip high, both runs follow the upper plane to the same return, and the jump reads about 0 at every G6 code. The G6 search then has no signal and the continuity row passes whatever the real jump is.
     - serious
     - The low run starts below X_U (1 mV is suggested) and its return is scaled back to X_U. The pair is void unless the step currents show that the two runs stayed in opposite states after release. The rule is written into the grazing bench's description in ``doc/benches.rst``.
     - Not built yet (the grazing bench). Pending: ``chaos_core:spec:map_continuity``, whose reason names the case.
   * - S2
     - The density moves by 1.7% per mV, so 0.45 to 0.55 allows about 2.9 mV of threshold error. With the offset row's 5 mV sigma only 44% of comparators lie within 2.9 mV, and the mismatch between VQ and the true V2_eq adds to it. Neither trim corrects the threshold, and the bits bench runs one sample without mismatch, so it passes.
     - serious
     - A small trim of VQ, set from the measured ones density, with range for comparator and VQ mismatch together, and the density checked after trim on mismatch samples. The rule is written into the bits bench's description in ``doc/benches.rst``.
     - Not built yet (the comparator and the bits bench). Pending: ``strongarm:spec:ones_density``, whose reason names the case.
