Design review findings
======================

The plan of the chaos core and the comparator was read against the specification before design work began (R1 to R13) and again from the plan alone (cases S1 and S2, in which nothing was simulated). After ota_lin passed DRC, LVS and extraction in the sign-off run, it was measured against the core's needs with the kit's corner and mismatch models, and the revised plan was worked through with ngspice decks and integrations of (10.2.7) (R14 to R24). A last round broke the lead compensation by integration and checked it on a transistor-level probe of the core (R25 to R31). Each finding below names the failing case, the fix that the design carries, and the test or run that covers it. Where the part that the fix lives in is not built yet, the row says so, and the matching item stays on the pending list or will be written as a row with that part.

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
     - The CI wall time is printed by ``.ci/run`` and recorded at each landing. The budget is set from the timing of one extracted ota_lin (``doc/ota_lin.rst``, section Simulation time). ``make timing-loop`` times the held-low loop of two extracted ota_lin and the extracted ota_g6 on one core: 1.67 s per simulated microsecond for 40 turns, twice the plan's 0.8 s, and 107 core-minutes for the short form of 40 samples against 44, before the hysteresis and bias cells join it (``doc/benches.rst``, Held-low loop, 2026-12-23). The benches of the core are not built yet.
   * - R2
     - A map jump fitted to free-run points reads a false jump at the square-root cusp right of X_sep (8 to 21% of X_max for polynomial fits), and a signed jump fails as a negative figure.
     - serious
     - The jump comes from the break method, seeded returns bisected across the switch boundary with the right limit fitted to a square root (R27 replaced the first fix, a grazing pair held low and high by ``.ic``), and is printed as a magnitude. Crossings are found by cubic interpolation.
     - On the ideal map: ``tests/test_returnmap.py`` shows an even grid of 600 samples reading 6.3% on the continuous map while the one-sided limits read 1.9e-5, holds the planted a2 = -1.30 and -1.40 cases to a gap of +/-0.011 and a failed continuity verdict, and holds the three-seed square-root fit of the right limit within 0.28% of X_max of the true limit (``doc/sizer.rst``). The tran bench is not built yet. Pending: ``chaos_core:spec:map_continuity``.
   * - R3
     - A static trim of width and sigma leaves a jump of 7.8% of X_max from a 2 ns switching delay, and 5.8% from a 5 mV X_L offset with a2 = 1.30.
     - serious
     - G6 is trimmed by successive approximation on the measured signed jump. The design budgets 0.5 ns of switching delay, 1.6 mV of X_L offset and 1% on the F1/F2 ratio.
     - Partly built. The G4 calibration runs by successive approximation in both hyst benches, and the cell's budgets are measured on the extracted cell at five corners (sign-off run of 2026-12-23): F1/F2 ratio within 0.19%, X_L - V1_eq within 0.69 mV in magnitude, but a random X_L sigma of 6.05 mV and rising delays of 25 ns at tt before the lead. The G6 calibration and the Verilog-A model are not built. Pending: ``skyspiral:calibration:trims``.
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
     - Built and caught by the sign-off's fault check at 4 of 5 corners (sign-off run of 2026-12-23). ``tests/faults/trim_bits_reversed.patch`` reverses the bits in the trim file's writer alone (``tests/test_calibrate.py``), and the extracted cell's reversed codes give widths of 0.474 (tt), 0.445 (ss_hot), 0.248 (ff_cold, code 7) and 0.452 (sf_hot), outside the row, while fs_cold calibrates to the palindrome 6. The corners use codes 6 to 12, so no nominal code keeps them all off 6 and 9. Pending: ``skyspiral:fault:trim_bits_reversed``.
   * - R9
     - Doubling only the pair width of G6 moves gm6 by 10 to 22% with rppd degeneration, which the trim absorbs.
     - serious
     - The fault doubles every width in ota_g6 (pair, tail, trim devices and rppd), about 2 times gm6, beyond the 0.75 to 1.25 trim range.
     - Partly built. ota_g6 has a 4-bit tail trim whose code 15 lies under twice its code 0 in gm6 (``doc/ota_g6.rst``). ``make g6-doubled`` doubles the widths of the pair, tail and switch units and rppd of the sized netlist and finds the doubled cell at code 0 beyond the drawn code 15 at every corner, by 0.039 to 0.046 in sigma_eff (2026-12-23). The fault is not planted yet, because the chaos rows that it must fail have no bench. Pending: ``skyspiral:fault:g6_width_doubled``.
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
     - Built for the hyst_cell bench. ``tests/test_session.py`` reads a G4 device's threshold and current at code 8 before and after runs at another code, through ``alterparam`` and ``reset`` in one session on a mismatch sample's header, and requires them equal, and different from the nominal run's and from another seed's.

Cases from the plan alone
-------------------------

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
     - The grazing pair with a forced state gave way to the break method (R27), in which the hysteresis switches on its own, so no run starts in a state that it can leave. The rule is written into the map bench's description in ``doc/benches.rst``.
     - Not built yet (the map bench). Pending: ``chaos_core:spec:map_continuity``, whose reason names the case.
   * - S2
     - The density moves by 1.7% per mV, so 0.45 to 0.55 allows about 2.9 mV of threshold error. With the offset row's 5 mV sigma only 44% of comparators lie within 2.9 mV, and the mismatch between VQ and the true V2_eq adds to it. Neither trim corrects the threshold, and the bits bench runs one sample without mismatch, so it passes.
     - serious
     - A small trim of VQ, set from the measured ones density, with range for comparator and VQ mismatch together, and the density checked after trim on mismatch samples. The rule is written into the bits bench's description in ``doc/benches.rst``.
     - Not built yet (the comparator and the bits bench). Pending: ``strongarm:spec:ones_density``, whose reason names the case.

The first cell and the revised plan
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R14
     - With OUT and INN held at 0.6 V the drains of ota_lin's input pair sit 171 mV apart at tt. The systematic offset is -7.6 mV at tt, -3.6 to -11.4 mV over the corners and moves by about -39 mV per volt of VDD, against 1.6 mV allowed between X_L and V1_eq.
     - serious
     - The systematic part of X_L - V1_eq is held under 1 mV at every corner and at 1.08 and 1.32 V, either by OTAs whose own offset is that small or by a threshold reference that follows G1's offset. The topology is chosen when ota_lin is resized from the device sizer.
     - Partly built. The resized ota_lin keeps a systematic offset (stretch row ``ota_lin_offset``, -7.1 to +1.1 mV at the five corners on the extracted netlist), and ``make headroom`` tables it at the five MOS corners, three temperatures and both supply ends (-11.8 to +5.1 mV). The hysteresis cell takes VTH from a half replica of ota_lin with its input lifted by go/gm times s U, and the row ``hyst_xl_offset_abs`` holds X_L - V1_eq within 0.20 to 0.69 mV in magnitude at the five corners at 1.08 and 1.32 V on the extracted cell (sign-off run of 2026-12-23). At the crossing ff, bcs, 1.08 V, 125 C it reached -1.46 mV (``doc/hyst.rst``, Corner crossings).
   * - R15
     - Over 200 mismatch samples at tt the random offset of ota_lin has a sigma of 2.38 mV. I/Gm = 167 mV multiplies every fractional current error, so the split tails (about 1.7 mV) and the mirror (about 1.3 mV) outweigh the pair (about 1.0 mV), and only about half of the samples stay within 1.6 mV.
     - serious
     - Tails and mirrors are sized for a random offset of 1.2 mV per OTA and 1.5 mV for X_L - V1_eq, and the G6 trim nulls about +/-4.5 mV of X_L offset.
     - Measured and not met. The row ``ota_lin_offset_sigma`` (40 mismatch samples at tt on the extracted netlist) gives 1.87 mV against 1.2 mV, and the sizer predicts 1.76 mV from the kit's mismatch table (pair 0.90, tails 0.89, mirror 1.23 mV). A sizing at 1.07 mV lagged 18.6 deg at f0, which takes the G6 trim's room (``doc/ota_lin.rst``, Sizing). ota_g6 carries its tail at the centre of its rppd chain, so its tail units drop out of the offset, and its row ``ota_g6_offset_sigma`` gives 1.62 mV against 1.2 mV (sizer 1.54 mV, pair 1.09, mirror 1.05 mV, sign-off run of 2026-12-23). Pending: ``chaos_core:spec:ota_lin_offset_sigma`` and ``chaos_core:spec:ota_g6_offset_sigma``.
   * - R16
     - The output conductance of G1 and G2 (1.1 to 2.1 uS, 4.5 to 9% of g) loads both capacitor nodes and moves sigma from -0.20 to about -0.14 at ss_hot, where the top G6 code reaches only -0.194.
     - serious
     - The nominal gm6 is 2 abs(sigma) g plus the node conductances, and the trim absorbs only their spread. The dc bench measures the trace and determinant of the core's Jacobian.
     - Built for ota_lin and ota_g6. ``make budget`` takes the output admittances of ota_lin and of the drawn ota_g6 at f0 into the loop's sigma_eff and scales gm6 so that the middle of the G6 range sits at the trim-reach study's centre (``design/budget.toml``); the row ``ota_lin_go_spread`` (at most 2% of gm over the output swing, ac bench on the extracted netlist) is met at every corner with 0.31% at most. The g6_loop bench gives sigma_eff at codes 0, 8 and 15 at every corner from the extracted cells' admittances. The core's dc bench is not built. Pending: ``chaos_core:spec:sizer_accuracy`` and ``chaos_core:spec:gm_flatness``.
   * - R17
     - With a fixed tail current ss_hot gives 1.437 MHz before parasitics and 1.377 MHz with ota_lin's own pin capacitance, under the 1.4 MHz end of the frequency row.
     - serious
     - C at the design point counts the pin and wiring capacitance of the extracted netlists, and gm tracks 1/R through the degeneration and the bias cell.
     - Partly built. C counts the pin capacitance: ``make budget`` draws Cx1 and Cx2 as C less the pins and wiring of the extracted ota_lin on each node at each corner (the INP pin is 130 to 143 fF on the extracted netlist, stretch row ``ota_lin_cin``). With the tail held at its tt value f0 falls to 1.391 MHz at ss_hot, under the 1.4 MHz row, and the constant-gm tail law of the sizer is to lift it; the bias cell and the transient bench are not built. Pending: ``chaos_core:spec:spiral_frequency``.
   * - R18
     - With VR at VDD - VSG an NMOS reset switch has 149 kohm at tt, 1.08 V and 125 C and 3.2 Mohm at sf, 1.08 V and -40 C, so the 0.76 uA shift current lifts the node far from VR during reset.
     - serious
     - A PMOS or transmission-gate reset, sized at the cold and low-supply crossings, holds V1 and V2 within 0.05 U of VR during reset.
     - Not built yet (reset switches and the start-up bench). Pending: ``chaos_core:spec:startup``.
   * - R19
     - A replica VR (VDD - VSG of a copy of the mirror diode) leaves the diode-side input device at VDS = VGS - 110 mV. At 1.08 V and 125 C its VDS is 0.126 V against a VDSAT of 0.167 V at tt, and the gm deviation within +/-110 mV grows from 2.1% to 9.5%.
     - serious
     - No replica is taken as fixed. The resized ota_lin must show offset, linear range at 1.08 V and 125 C at every transistor corner, and source headroom together.
     - Built. VR comes from a replica of one pair side on a source level, and ``make headroom`` shows every device of the resized ota_lin saturated over the input span and the output swing at every transistor corner at 1.08 V and both temperatures, with at least 15.2 mV, and a linear range of at least 144 mV. The row ``ota_lin_linear_range`` is met at the five corners on the extracted netlist (143 mV at ff_cold at least).
   * - R20
     - At 1.08 V and 125 C the output conductance at OUT = VR - 100 mV is 7.4 to 11.2% of gm, and raising VGS to cut it drops the source node to 0.162 V at ss, wcs and -40 C, under the 0.2 V rule. A 2% budget on go and the source rule cannot both hold.
     - serious
     - The 2% budget applies to the spread of the node conductances over corners and span, and the nominal part is absorbed in gm6.
     - Built for ota_lin. The row ``ota_lin_go_spread`` holds the spread of Re Y22 at f0 over the output swing under 2% of gm (0.16 to 0.31%), and ``make budget`` absorbs the nominal output conductance in gm6. The spread over the corners (0.70 to 0.80 uS at f0) is tabled in ``doc/ota_lin_budget.rst``.
   * - R21
     - The first G6 range did not cover its own budgets. With a 0.5 ns delay the null moves to -0.217, an X_L offset of -4.5 mV then needs -0.273, past the -0.26 end, and nothing is left for the spread of the node conductances.
     - moderate
     - The G6 range is sigma_eff -0.14 to -0.30 with code 8 at -0.22. The doubled-G6 fault still lands at about -0.28, with a jump of 8.6 to 10.7% and the calibration on code 0.
     - Run and not met. The trim-reach study (``doc/trim_reach.rst``, ``make trim-reach``, 2026-12-23) with the probes' delays and its chosen lead of 20 ns needs sigma_eff from -0.0003 to -0.384, with code 8 at -0.205 and an LSB of 0.026; 52 of 396 cases have no null and 92 nulled cases are not chaotic, and a doubled G6 at code 0 leaves a jump of up to +73.5%, so it is not caught. ``design/trim.toml`` carries these figures to ota_g6, whose code-0 end no negative conductance reaches, because the loop of G1 and G2 alone grows at about -0.065. ota_g6 is drawn for the plan's fault rule instead, with sigma_eff from -0.167 at code 0 to -0.240 at code 15 at tt (g6_loop bench, extracted netlists, 2026-12-23), and the rows ``ota_g6_range_low`` and ``ota_g6_range_high`` hold its ends against the study's. The study is run again on the hysteresis cell's measured delays. Pending: ``chaos_core:spec:ota_g6_range_low``, ``chaos_core:spec:ota_g6_range_high``, ``skyspiral:calibration:trims`` and ``skyspiral:fault:g6_width_doubled``.
   * - R22
     - A PMOS mirror of 8/2 um units switched through its gate by a 5 uA input step at tt reaches half its output 14.5 ns after the step, thirty times the 0.5 ns budget. Left on and steered by 1/0.13 um switches, it takes 0.12 ns.
     - serious
     - F1 and F2 stay on, and G3 steers their outputs between the capacitor node and a dump node. The glitch charge of the switches is measured with the map.
     - Built. F1 and F2 are sinks of 27 and 20 units left on and steered by short switches, and no switching glitch shows in the ramps (``hyst_ramp_chatter`` 0 at every corner). The delay rows are open: rising delay times omega0 0.275 to 0.312 and falling 0.217 to 0.246 against 0.23 (sign-off run of 2026-12-23). Pending: ``chaos_core:spec:hyst_delay_up``, ``chaos_core:spec:hyst_delay_down``.
   * - R23
     - A regenerative G3/G4 pair at 7 to 8 uA switches 19 to 26 ns after the threshold at 0.6 mV/ns and 38 to 56 ns at 0.05 mV/ns (tt, ss, ff). Integrating (10.2.7) with a pure delay of 20 ns gives a jump of +82% of X_max at sigma = -0.2 and a null at -0.58.
     - serious
     - The delay is compensated by a lead resistor in series with Cx1, and the hysteresis senses V1T above it, with c = R Cx1 about 1.1 times the measured delay. The hysteresis is sized for 10 ns or less, and c omega0 stays under 0.3 to avoid chatter.
     - Partly built. ``skyspiral.delaymap`` integrates (10.2.7) with rising and falling delays and the lead term, and its tests give back the plan's figures (a 20 ns delay alone: null -0.575, jump +82.0% at sigma -0.2; c of 1.0, 1.1 and 1.2 times 20 ns: -0.277, -0.230, -0.178). The hyst_delay bench measures the drawn cell at 25.2 ns rising at 0.6 mV/ns and 19.7 ns falling at 2.6 mV/ns at tt (extracted). 1.1 times the rising delay would put c omega0 at 0.330, so the sizer sets the lead at the chatter limit of 0.25, 20.94 ns or 10.47 kohm (``doc/hyst.rst``, Lead resistor). The map rows are not built.
   * - R24
     - No sizing of the first ota_lin topology holds offset, linear range and headroom together at 1.08 V. Long devices with a replica VR gave an offset under 0.25 mV and a random sigma of 1.0 mV, but the tails fell 58 mV into triode at ss, 1.08 V and -40 C (gm deviation 16%), and the INN-side pair device fell 31 mV out of saturation at ff, 1.08 V and 125 C.
     - serious
     - The 1 mV budget applies to X_L - V1_eq, so a threshold reference that tracks G1 may replace a zero-offset OTA. U may drop to 0.13 or 0.14 V (v2_swing needs at least 0.121 V), tails and mirrors may run in weak inversion, and C may be smaller.
     - Built with the trade shown. The sizer chose split tails, VR from a pair replica, a pair in moderate inversion and U = 0.14 V; ``make headroom`` and the sign-off run show range, saturation and source headroom at every transistor corner at 1.08 V, while the random offset row is not met (R15) and the systematic offset is left to a tracking reference (R14).

The lead compensation
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R25
     - A hysteresis bench that drives the capacitor plate reads the wrong thresholds. With c = 11 ns the whole F2 step flows through the lead resistor in the high state, so the falling edge switches at V1 = X_L + c omega0 U. X_L then reads 21 mV high and the width 0.169 instead of 0.3.
     - serious
     - The hysteresis bench drives the hysteresis input, which is V1T in the core. V1_eq stays on V1, which equals V1T at dc.
     - Built. The hyst_cell bench drives IN and holds F1 and F2 at VR, with the rows ``hyst_cell_width`` and ``hyst_xl_offset_abs`` (``doc/benches.rst``, hyst_cell).
   * - R26
     - One lead cannot match both switching delays. In a free run V1T crosses X_U at 0.2 to 0.83 mV/ns and X_L at 1.8 to 2.6 mV/ns. With a delay that follows the slope to the power -0.27 the falling delay is 0.78 of the rising one, and with c = 11 ns the null moves to -0.119, outside the G6 range.
     - serious
     - Both delays are measured against slope and corner and c is set from them. The hysteresis is designed for a delay that depends little on slope, and the trim-reach study takes the measured delays.
     - Run in the trim-reach study. With the probes' delays the falling delay lies up to 8 ns under the probe's 22 ns lead, which switches the hysteresis down early: 129 of 396 cases have no null at 22 ns and 52 at the study's 20 ns. The study reproduces this review's case at -0.116 against -0.119. The drawn cell's delays against slope at the five corners are in the per-corner table of hyst; at tt the rising delay runs 48, 32, 25 and 19 ns at 0.05, 0.2, 0.6 and 2.6 mV/ns and the falling one 37, 29, 24 and 20 ns. The study has not yet been run again with them.
   * - R27
     - A grazing pair with the state forced high never contains the delay of the up-switch. At a 10 ns design the pair's null is -0.126, while the true null is -0.209 when the up delay on the touching orbit is 21.5 ns. At the pair's null the real map jumps 7.3%.
     - serious
     - The break method replaces the forced state: seeded returns with the hysteresis free, bisected across the switch boundary, with the right limit fitted to a square root.
     - On the ideal map: ``skyspiral.returnmap`` finds the break by bisection across the switch boundary and fits the right limit to a square root from three seeds, and ``tests/test_returnmap.py`` holds that fit within 0.28% of X_max of the true limit. The transient bench that does this on the circuit is not built yet. Pending: ``chaos_core:spec:map_continuity``.
   * - R28
     - At U = 0.13 V each mV of X_L offset moves the null by 0.0135, so +/-4.5 mV of offset with the ratio error and the spread of the node conductances needs +/-0.092 of sigma against a half range of 0.08.
     - moderate
     - The G6 range and step are restated at the U that the sizer chooses.
     - Run. The trim-reach study works at the sizer's U = 0.14 V and gives a null shift of 0.0123 per mV of X_L offset without delay and lead, and 0.0119 to 0.0165 per mV over its corners at the chosen lead, with an X_L offset budget of +/-2.0 mV at the chosen lead, limited by the cases that are not nulled. That asks +/-0.033 of the G6 range about its centre, and the drawn ota_g6 reaches +0.038 and -0.035 about -0.205 at tt, with about +/-0.008 of corner spread on top (``doc/ota_g6.rst``).
   * - R29
     - The DC Jacobian misleads at f0. The dc bench predicted sigma = -0.2 at gm6 = 12.07 uS, but the held-low transient gave -0.257 there and -0.2 at about 9.3 uS, because the excess phase of the OTAs at 1.8 MHz cancels much of their output conductance.
     - serious
     - sigma_eff and omega0 come from the complex transadmittances at f0 (an AC run) and are checked against a held-low transient. The nominal gm6 is set from them.
     - Built for ota_lin and ota_g6. The ac and g6_loop benches and ``make budget`` take sigma_eff and omega0 from the complex admittances at f0 (``skyspiral.loop``, with the admittances continued off the j omega axis), and gm6 is set from them. ``make held-low`` checks them against the growth and period of a held-low transient of two extracted ota_lin and the extracted ota_g6: sigma_eff within 0.0009 and f0 within 0.13% at every corner and codes 0, 8 and 15 (``doc/g6_held_low.rst``, 2026-12-23).
   * - R30
     - With an ideal 22 ns lead and a fixed tail the null at tt was sigma_eff = -0.20, but at ss, 1.08 V and 125 C the delay rose to 19 to 23.5 ns, f0 fell to 1.47 MHz and the null moved to -0.32 to -0.35.
     - serious
     - Normalised times track. The lead is an rppd like the degeneration, so c omega0 is a resistor ratio, and the hysteresis currents come from the same reference, so its delay follows 1/omega0.
     - Partly built. The hysteresis bench feeds VBH and VBS from V/R stand-ins of rppd at each corner, and the rising delay times omega0 still spreads from 0.275 (ff_cold) to 0.312 (sf_hot) on the extracted cell. The bias cell and the G6 calibration are not built. Pending: ``skyspiral:calibration:trims``.
   * - R31
     - With every time tracking the null stays in range (sigma_eff -0.212 at tt, -0.247 at ss, -0.204 at ff), but a hysteresis on a constant-gm bias stopped latching at ss through the IR drop on its rppd loads, the up delay times omega0 was still 15% high at ss, and at ff the free run at the null may sit in a periodic window.
     - moderate
     - The hysteresis and the step currents run on a V/R reference and the OTA tails on constant-gm. The chaotic verdict of each sample, not the null alone, decides the yield.
     - Partly built. The sizer writes the constant-gm law of the OTA tails into ``design/sizes.toml`` (``tail_law``) with the predicted tail current at each corner, and ``make budget`` predicts the core's supply current by branch with the law of each (39.7 uA at tt and 54.3 uA at sf_hot with the branches not drawn yet at the plan's estimates). The bias cell and the Monte Carlo of the trimmed core are not built. Pending: ``chaos_core:spec:chaotic_yield`` and ``chaos_core:spec:supply_current``.

The drawn cells
---------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - A G4 code held from 27 C and 1.2 V fails the width at the temperature ends, and the constant-gm tail fails ota_lin's range at two crossings.
     - moderate
     - Stated in the documents and the pending list.
     - Pending: ``skyspiral:study:corner_crossings``.
