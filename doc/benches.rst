Testbenches
===========

Every figure is measured on the netlist under test, extracted with RC parasitics in the sign-off run. Sources, ideal capacitors and behavioural models appear only in testbenches, never in a cell.

ota (ota_lin)
-------------

``benches/ota_lin_dc.sp`` holds OUT and INN at VR with voltage sources and sweeps INP about VR. VR is made as the bias cell will make it, by a testbench stand-in (the ``ota_lin_vr`` subcircuit). The tail current flows through one side of the input pair, ``pair_units`` diode-connected devices of the pair's own size with their bodies on VSS, into a source held at V_S, and a unity VCVS in place of the bias cell's class-AB buffer copies the replica's gate to VR. The replica runs at the pair's current density, so the pair's source nodes sit near V_S with the inputs at VR at every corner and temperature. At tt (1.2 V, 27 C) on the schematic netlist they sat at 0.305 V (INP side) and 0.301 V (INN side) with V_S = 0.30 V (``tests/test_ota_handcalc.py``).

VBN comes from testbench diodes, one for each tail unit and of the tail's own size, fed by an ideal current source. Both stand-ins draw from a supply of their own, so the printed supply current belongs to the cell alone. The tail current, V_S and the sweep are not written in the deck. ``make bench-bias`` generates them into ``benches/ota_lin_bias.spi``, which the deck includes, from ``design/sizes.toml`` (the tail current, the tail and pair units, and ``source_v`` of ``[vr]``) and ``benches/benches.toml`` (the sweep's span and step). The sign-off run rebuilds the include and fails when the committed copy differs. The deck writes VR and INN as measured, and ``skyspiral.post ota_lin_dc`` reads them together with the same two files and the limit of ``ota_lin_linear_range``. It refuses a table whose points are not the bench's own grid, whose INN is not at the measured VR at every point, whose VR is not above V_S, or whose currents are not in amperes (an output current above the supply current, or gm over the supply current at or above 1/UT at the coldest corner). It takes the slope of the output current and prints:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``ota.gm_us``
     - gm at INP = INN
   * - ``ota.range_mv``
     - the smaller side of the input range over which the slope stays within 10% of the centre gm
   * - ``ota.range_pos_mv``, ``ota.range_neg_mv``
     - the two sides
   * - ``ota.dev110_pct``
     - the largest deviation of the slope from the centre gm within the limit of ``ota_lin_linear_range``
   * - ``ota.idd_ua``
     - the cell's supply current at INP = INN
   * - ``ota.vos_mv``
     - the systematic input offset, INP - INN at zero output current
   * - ``ota.vr_v``
     - VR at INP = INN, from the testbench replica

In the sign-off run with V_S = 0.30 V, VR was lowest at sf_hot and highest at fs_cold, as the corner table in ``doc/ota_lin_corners.rst`` gives, because the pair's VGS at the tail current falls with temperature and is smaller with the faster NMOS.

The same deck also gives the random offset. The row ``ota_lin_offset_sigma`` runs it on 40 mismatch samples at tt and takes the sigma of ``ota.vos_mv`` over them.

ota_ac (ota_lin)
----------------

The loop's sigma_eff and omega0 depend on the complex admittances of the OTAs at f0 rather than on their DC slopes, because the excess phase at f0 cancels much of the output conductance (R29). ``benches/ota_lin_ac.sp`` measures these admittances. INP, INN and OUT are each held relative to VR by a voltage source, with VR and VBN from the same stand-ins as the dc bench. In one ngspice session OUT is set to VR - swing, VR and VR + swing in turn. At each level an operating point is taken, and then three AC runs follow, each with a unit AC voltage on one pin and the other two at AC ground, and the currents of all three sources are written. Every admittance is signed as a current into a pin of the cell per volt on a pin.

.. list-table::
   :header-rows: 1

   * - admittance
     - definition
     - for ota_lin
   * - Y21
     - dI(OUT)/dV(INP)
     - close to -gm, because OUT sources current as INP rises
   * - Y22
     - dI(OUT)/dV(OUT)
     - real part is the output conductance, imaginary part over omega the OUT capacitance
   * - Y11, Y_INN
     - dI(INP)/dV(INP), dI(INN)/dV(INN)
     - imaginary part over omega is the pin capacitance

The swing is the largest excursion of x2 on the attractor, times U. Before the shift of (10.6.41) x2 runs from -0.43 to 0.81 (``X2_RANGE`` in ``skyspiral/headroom.py``, the attractor box of the architecture's table, which the headroom document also uses), and the shift s = -0.2 moves it to -0.63 to 0.61, so the larger excursion, 0.63 U, is applied on both sides. f0, U and s are read from ``[design_point]`` of ``design/choices.toml``. ``make bench-ac`` writes f0 and the swing into ``benches/ota_lin_ac.spi``, which the deck includes, and the sign-off run rebuilds it and fails when the committed copy differs. At U = 0.14 V the swing is 88.2 mV.

``skyspiral.post ota_lin_ac`` refuses a run in which a level or a frequency is not the bench's own, OUT did not sit at its level, or a file is cut, garbled or short of rows, with one line on stderr and a non-zero exit. It prints:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``ota_ac.go_spread_pct``
     - the largest abs(Re Y22 - Re Y22 at OUT = VR) over the three levels, as a share of abs(Y21) at VR, in %
   * - ``ota_ac.go_us``
     - Re Y22 at OUT = VR
   * - ``ota_ac.gm_ac_us``
     - abs(Y21) at OUT = VR
   * - ``ota_ac.phase_deg``
     - the angle of -Y21 at OUT = VR, negative for a lag
   * - ``ota_ac.cin_ff``
     - Im Y11 / omega at OUT = VR

The row ``ota_lin_go_spread`` holds the spread to 2%, the budget for the spread of G_nodes that the G6 trim must absorb (R20). The nominal part of G_nodes is absorbed in gm6. The spread is largest at VR - swing, where the input device on the output side has the least drain-source voltage.

The sign-off run ``signoff run -j 3 signoff/chaos_core.toml`` (signoff 1.6c) on the extracted ota_lin of the sizer's sizes (pair 2 x 2.98/10 um, mirror 4 x 8.01/4 um), with the VR replica, gave the following at f0 = 1.9 MHz.

.. list-table::
   :header-rows: 1

   * - corner
     - go_spread_pct (%)
     - go_us (uS)
     - gm_ac_us (uS)
     - phase_deg (deg)
     - cin_ff (fF)
   * - tt
     - 0.16
     - 0.495
     - 16.27
     - -18.6
     - 204.0
   * - ss_hot
     - 0.22
     - 0.470
     - 12.64
     - -21.9
     - 210.8
   * - ff_cold
     - 0.18
     - 0.536
     - 19.89
     - -16.4
     - 201.9
   * - sf_hot
     - 0.37
     - 0.483
     - 13.21
     - -21.8
     - 215.2
   * - fs_cold
     - 0.17
     - 0.511
     - 18.83
     - -16.3
     - 196.6

The same run gave 1.07 mV for ``ota_lin_offset_sigma`` against 1.2 mV.

Each kind of figure was compared with a second simulation at tt on the schematic netlist (``tests/test_admittance.py``). At 1 kHz Re Y22 agreed within 0.01% with the slope of the DC output current over OUT = VR +/- 4 mV (0.456 uS). At f0 it was 7.7% higher (0.491 uS). Y21, Y11 and Y22 at f0 agreed within 0.01% in magnitude and 0.001 degree in phase with a projection of the currents over four periods of a transient with a 2 mV sine on INP or OUT.

The loop
~~~~~~~~

``python3 -m skyspiral.loop`` takes sigma_eff and omega0 of the loop of (10.5.35) from the admittances. It runs the same deck with a sweep of ``band_points`` frequencies from f0 / ``band_ratio`` to f0 * ``band_ratio`` (``[ota_lin_ac]`` of ``benches/benches.toml``) and interpolates the admittances between them by a cubic spline. ota_lin is placed as G1, with INN on V1 and OUT on V2, and as G2, with INP on V2 and OUT on V1, and each OTA's full admittance matrix enters the node equations, so every pin on a node loads it. The node matrix A then has A12 = gm2 and A21 = gm1 with the signs of (10.5.35), and the root s of C1 C2 s^2 + (C1 A22 + C2 A11) s + A11 A22 - A12 A21 = 0 with a positive imaginary part gives omega0 = abs(s) and sigma_eff = -Re(s) / abs(s). C1 and C2 are the drawn Cx1 and Cx2. Unless ``--cx-pf`` gives them, they are taken as the design point's C less the ota_lin pins on each node at f0 at the corner run, because the design point counts the pins inside C.

The admittances are taken at Im(s) and continued to s with their slope over frequency, to first order, and the root is solved again until it moves by less than 1e-7 of itself, within 30 steps. Without the continuation a pin capacitance would count only as j omega C and not as s C, which at 60 fF on a node of 1.5 pF moves sigma_eff by about 0.008 for a growing spiral.

Before ota_g6 was drawn, G6 was modelled as a transadmittance of magnitude gm6 from V2 onto V2 with the phase of ota_lin's Y21 and an output admittance of ota_lin's Y22 scaled by gm6 / abs(Y21), without its input pin. The command still finds by bisection the gm6 of that model that puts sigma_eff at the target, which is ``sigma_eff_centre`` of ``[g6]`` in ``design/trim.toml`` or the value of ``--sigma``. The drawn ota_g6 lags by about three times ota_lin's phase at f0 and loads V2 with its own pins, so ``make budget`` now scales the drawn cell's own admittances instead (g6_loop below).

On the schematic netlist of the sizer's sizes with the VR replica, ``python3 -m skyspiral.loop --corner tt --sigma -0.22 --gm6-us 0`` gave gm6 = 0.35 uS for sigma_eff = -0.22, at f0 = 1.65 MHz with Cx1 = Cx2 = 1.271 pF. Without G6 sigma_eff was already -0.212, so at f0 the lag of the two OTAs far outweighs their output conductance. At ff_cold sigma_eff without G6 was -0.223, below the target, so no gm6 of the model reaches -0.22 there, and at ss_hot f0 was 1.31 MHz.

The closed forms behind the tests follow from (10.5.35) with real admittances and gm1 > 0 > gm2. With nothing else on the nodes, (s C1)(s C2 + gm6) - gm1 gm2 = 0 gives omega0 = sqrt(gm1 abs(gm2) / (C1 C2)) and sigma_eff = gm6 / (2 sqrt(gm1 abs(gm2) C2 / C1)), negative for the negative gm6. An output conductance go on both nodes of a loop with C1 = C2 = C and gm1 = -gm2 = g gives sigma_eff = (gm6 + 2 go) / (2 sqrt(g^2 + go (gm6 + go))), a rise of about go/g. A lag phi on both gm1 and gm2 without G6 gives sigma_eff = -sin(phi), so a lag makes the spiral grow faster.

ota_g6 (ota_g6)
---------------

``benches/ota_g6_dc.sp`` measures the dc transfer of ota_g6 at the trim codes for which the sizer predicts gm (0, 8 and 15). INN is held at VR and the trim pins are driven from sources at 0 or VDD. In one ngspice session the deck sets the pins of each code in turn by ``alterparam`` and ``reset``, sweeps INP about VR with OUT held at VR, and then sweeps OUT about VR with both inputs at VR. The two sweeps of a code pass the same point, INP = INN = OUT = VR.

VR comes from the stand-in of the ota_lin benches (the ``ota_lin_vr`` subcircuit), because in the core INN of G6 sits on the same VR. VBN comes from a testbench diode of one tail unit of the cell, of the unit's own width and length, above its series switch with the gate held at VDD, fed with ``unit_current_ua`` of ``[ota_g6]`` by an ideal current source. Every unit of the cell then carries about one unit's current, as the bias cell will set it. A diode of ota_lin's tail size cannot stand in, because a unit a fifth as wide carries 27% less than its width ratio (``tests/test_ota_g6_bias.py``). Both stand-ins draw from a supply of their own, so the supply current belongs to the cell alone.

``make bench-g6`` generates ``benches/ota_g6_bias.spi``, which the deck includes, from ``design/sizes.toml`` (the unit current and the tail and switch units of ``[ota_g6]``, the tail current and pair of ``[ota_lin]`` and ``source_v`` of ``[vr]`` for VR), ``benches/benches.toml`` (span and step of ``[ota_g6_dc]``) and the sizer's codes, with their pin levels from ``skyspiral.trim``. The generator fails when the span does not reach past the swing of the ac bench, 0.63 U, read from ``design/choices.toml`` as ``skyspiral.admittance`` reads it. The sign-off run rebuilds the include and fails when the committed copy differs.

For each code the deck writes ``ota_g6_dc_inp_CODE.txt`` (the INP sweep, with VR, INN, VDD and the four trim pins as measured) and ``ota_g6_dc_out_CODE.txt`` (the OUT sweep, with INP - INN, VR and INN). ``skyspiral.post ota_g6_dc`` reads the six files and refuses the run, with one line on stderr and exit status 1, when a file is missing, cut, garbled or short, when a point lies off the bench's grid by more than a thousandth of a step, when INN or a trim pin departs from its level by more than that, when VR is not above V_S, or when the currents are not in amperes. The last is judged as in the ota bench (an output current above the supply current, a supply current at INP = INN more than a factor of two from the code's tail current, gm over the supply current at or above 1/UT at the coldest corner), and in addition the OUT sweep must pass the current of the INP sweep at VR within what a hundredth of a step at the input gives.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``ota_g6.gm_codeN_us``
     - gm at code N (0, 8, 15), slope of the output current at INP = INN = VR, OUT at VR
   * - ``ota_g6.go_codeN_us``
     - output conductance at code N, minus the slope of the output current against OUT at VR, inputs at VR
   * - ``ota_g6.vos_codeN_mv``
     - systematic input offset at code N, INP - INN at zero output current
   * - ``ota_g6.dev_codeN_pct``
     - the largest deviation of the slope from the centre gm over INP = VR +/- 0.63 U at code N
   * - ``ota_g6.idd_codeN_ua``
     - the cell's supply current at INP = INN at code N
   * - ``ota_g6.go_us``, ``ota_g6.dev_swing_pct``, ``ota_g6.idd_ua``
     - the greatest of the three codes
   * - ``ota_g6.vos_mv``
     - the offset of the largest magnitude of the three codes, with its sign
   * - ``ota_g6.gm_err_pct``
     - 100 abs(gm at code 8 - gm_code8_us of ``[ota_g6_target]``) / gm_code8_us

The row ``ota_g6_gm_err`` holds the sizer's error to 10% at tt, the bound of ``sizer_accuracy``. The figure is printed at every corner against the tt prediction, and only tt is judged. ``ota_g6_offset_sigma`` runs the deck on 40 mismatch samples at tt and takes the sigma of ``ota_g6.vos_code8_mv``, against the 1.2 mV of ``ota_lin_offset_sigma``. The rows of gm at each code, go, the offset, the deviation and the supply current are stretch rows.

Figures
~~~~~~~

The figures of every corner are tabled in ``doc/ota_g6_corners.rst``, which ``make corners`` writes from the last sign-off run and ``make test`` holds to it. In the sign-off run of 2026-12-23 (``make signoff``, signoff 1.6c) on the netlist extracted from the layout, the rows with a limit gave:

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - result
   * - ``ota_lin_gm_err``
     - 4.65% at tt (22.77 uS against the sizer's 23.88 uS)
     - at most 10%
     - met
   * - ``ota_g6_gm_err``
     - 6.30% at tt
     - at most 10%
     - met
   * - ``ota_g6_offset_sigma``
     - 1.62 mV, sigma of 40 samples at tt (the sizer predicts 1.54 mV)
     - at most 1.2 mV
     - missed

At tt gm runs from 5.66 uS at code 0 to 8.84 uS at code 15, against the sizer's 5.86 and 9.58 uS, so the range is 3% short at code 0 and 8% short at code 15. The deviation over the swing is largest at code 0, where the tail is smallest, and passes 10% at ff_cold and fs_cold (11.6% at most).

Hand calculations
~~~~~~~~~~~~~~~~~

``tests/test_ota_g6_handcalc.py`` runs the deck's elements at tt on the schematic netlist at codes 8 and 9, with an operating point and a slope of +/-1 mV at each.

.. list-table::
   :header-rows: 1

   * - check
     - expected
     - simulated
     - tolerance
   * - gm at code 8, Gm = (1 + k) (gm1/gm1') / (1/gm1' + 1/gm2' + R) from the ``.op`` of the pair, the chain and the mirror
     - 7.851 uS
     - 7.825 uS
     - 2%
   * - tail current at code 9 over code 8
     - 15/14 = 1.07143
     - 1.06768 (2.5238 to 2.6946 uA)
     - 0.5%
   * - gm step from code 8 to 9, the hand Gm at each code
     - 176.6 nS
     - 176.5 nS
     - 5%
   * - gm step from code 8 to 9, the sizer's table
     - 212.8 nS
     - 176.5 nS
     - 10%, missed

These figures come from ``python3 -m pytest -s tests/test_ota_g6_handcalc.py`` on 2026-12-23. The tail ratio departs from 15/14 by -0.35% because SC falls by 9.5 mV from code 8 to 9 and each unit's current follows its drain through its output conductance. gds dV(SC) / ID of the tail is 0.351% at that operating point, and the test holds the departure to it within 0.05%. The sizer's step is 17% high, because the measured unit currents lie under the sizer's and its 2/(R + 2/gm) leaves out the pair's gmb. The test is marked as an expected failure with these figures.

The ota bench
~~~~~~~~~~~~~

``benches/ota_lin_dc.sp`` now also sweeps OUT over the grid of its INP sweep, with both inputs at VR, and writes ``ota_lin_dc_out.txt``. ``skyspiral.post ota_lin_dc`` applies the checks of the OUT sweep above and prints two more figures after the others:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``ota.go_us``
     - output conductance, minus the slope of the output current against OUT at VR, inputs at VR
   * - ``ota.gm_err_pct``
     - 100 abs(gm - gm_us) / gm_us, with gm_us of the tt ``[[ota_lin_corner]]`` of ``design/sizes.toml``

``ota_lin_gm_err`` holds the error to 10% at tt, and ``ota_lin_go_dc`` is a stretch row. In the same sign-off run go was:

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss_hot
     - ff_cold
     - sf_hot
     - fs_cold
   * - go (uS)
     - 0.726
     - 0.689
     - 0.789
     - 0.707
     - 0.751

The sizer predicts 0.587 uS at tt. The other figures of the ota bench were those of ``doc/ota_lin_corners.rst``, which ``make corners-check`` confirmed.

g6_loop (ota_lin, ota_g6)
-------------------------

sigma_eff and f0 of the loop with the sized ota_g6 as G6 come from the complex admittances of both cells over the band in which the loop's frequency is searched. ``benches/ota_g6_loop.sp`` holds ota_lin and ota_g6 side by side, each with INP, INN and OUT held relative to VR by its own voltage sources. VR and the VBN of ota_lin come from the stand-ins of the ac bench. The VBN of ota_g6 comes from a testbench diode of one tail unit (``tail_w``/``tail_l`` of ``[ota_g6]``) in series with one switch unit whose gate is held at VDD (``switch_w``/``switch_l``), fed with ``unit_current_ua``, because a wider diode of ota_lin's size leaves the narrow units about 27% short of their current. The trim pins are VCVS copies of VDD whose gains the control block sets to the bits of the code.

In one ngspice session the deck sets code 0, 8 and 15 in turn. At each code it takes an operating point and three AC sweeps of ota_g6 over the band of ``skyspiral.admittance.band()`` (f0/2 to 2 f0 in 61 points), each with a unit AC voltage on one pin and the other two at AC ground. Three sweeps of ota_lin follow, which the trim does not touch. Every admittance is signed as in the ac bench, a current into a pin per volt on a pin.

In the core, G6 has INP and OUT on V2 and INN at VR. All four of its V2 entries therefore add to A22 of the node matrix (``skyspiral.loop.core_nodes``), and its INN column drops out. G1 and G2 enter as in ``skyspiral.loop`` (The loop). ota_g6 lags by about 16 to 25 degrees at f0, more at the low codes, so the imaginary part of its Y21 is a capacitance on V2 like its pins.

Drawn capacitors
~~~~~~~~~~~~~~~~

The design point counts every pin inside C, so Cx1 and Cx2 are C less the imaginary part over omega of A11 and A22 at f0, with ota_g6 at code 8 and both cells at tt. The same Cx1 and Cx2 then hold at every corner and code. A run of the bench at another corner cannot see the tt run, so the capacitors are drawn when the include is built. ``make bench-g6-loop`` (``python3 -m skyspiral.g6loop include``) runs the deck at tt on the sized netlists ``cells/ota_lin.spice`` and ``cells/ota_g6.spice`` and writes Cx1 and Cx2 to 0.01 fF into ``benches/ota_g6_loop.spi``, together with the sweep, the three codes from ``[g6]`` of ``design/trim.toml`` and the G6 bias from ``design/sizes.toml``. The sign-off run rebuilds the include and fails when the committed copy differs.

.. list-table::
   :header-rows: 1

   * - capacitor
     - value
     - pins on the node at f0, tt, code 8
   * - Cx1
     - 1844.63 fF
     - G1 INN, G2 OUT
   * - Cx2
     - 1537.62 fF
     - G1 OUT, G2 INP, G6 INP and OUT, the imaginary part of G6's Y21

The sign-off run simulates the extracted cells, whose wiring adds to their pins, so at tt the nodes hold a little more than C, and f0 at code 8 comes out at 1.771 MHz rather than 1.9 MHz, because the tail bias of the benches is fixed and C counts the pins once more.

Figures
~~~~~~~

``skyspiral.post ota_g6_loop`` refuses, with one line on stderr and a non-zero exit, a run whose codes, trim pin levels, frequencies or row counts are not the bench's own, in which OUT of either cell did not sit at VR, whose file is cut, garbled or missing, or whose loop has no spiral. It reads Cx1 and Cx2 from the committed include and prints:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``g6_loop.sigma_eff_code0``, ``_code8``, ``_code15``
     - sigma_eff of the loop at each code
   * - ``g6_loop.f0_mhz_code0``, ``_code8``, ``_code15``
     - omega0/2pi at each code, in MHz
   * - ``g6_loop.range_low``
     - sigma_eff at code 0 less ``sigma_eff_high`` of ``[g6]``, the study's code-0 end
   * - ``g6_loop.range_high``
     - ``sigma_eff_low`` of ``[g6]``, the study's code-15 end, less sigma_eff at code 15

Each margin is at least 0 when the drawn range reaches that end of the study's range. The rows are:

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - ``ota_g6_range_low``
     - ``g6_loop.range_low``
     - min 0
   * - ``ota_g6_range_high``
     - ``g6_loop.range_high``
     - min 0
   * - ``ota_g6_sigma_code0``, ``ota_g6_sigma_code8``, ``ota_g6_sigma_code15``
     - ``g6_loop.sigma_eff_code0``, ``_code8``, ``_code15``
     - stretch
   * - ``ota_g6_f0_code8``
     - ``g6_loop.f0_mhz_code8``
     - stretch

Results
~~~~~~~

The figures of every corner are tabled in ``doc/ota_g6_corners.rst``. In the sign-off run of 2026-12-23 on the extracted netlists, sigma_eff runs from -0.158 to -0.174 at code 0, -0.207 to -0.222 at code 8 and -0.227 to -0.245 at code 15 over the corners, and at tt the mean of code 0 and code 15 lies at -0.204, 0.001 from the study's centre of -0.205. Neither range row is met at any corner. The trim-reach study's range runs from -0.0003 at code 0 to -0.384 at code 15. A negative conductance cannot make sigma_eff less negative than the loop without G6, which the lag of G1 and G2 already puts near -0.065, so no ota_g6 reaches the code-0 end.

At fs_cold each operating point of ota_g6 begins with a singular matrix and converges by gmin stepping, during which the rppd model warns of voltages beyond its vmax. The converged point holds OUT of both cells at VR and every trim pin at its level, as the post script requires. The cause was not traced.

Second checks
~~~~~~~~~~~~~

``tests/test_loop.py`` and ``tests/test_g6loop.py`` hold the loop with real admittances to omega0 = sqrt(gm1 abs(gm2) / (Cx1 Cx2)) and sigma_eff = gm6 / (2 sqrt(gm1 abs(gm2) C2 / C1)), once directly and once through the bench's files, the reader and the drawn Cx. The same test module runs the deck at tt on the sized netlists and compares G6's share of sigma_eff at code 8 (sigma_eff at code 8 less sigma_eff without G6) with the real-admittance estimate -abs(Y21 of ota_g6) / (2 sqrt(abs(Y21) abs(Y(OUT, INN)) of ota_lin)) from the bench's own values, with C1 = C2 = C. The share comes out near 0.9 of the estimate, mostly because the lag of ota_g6 turns part of its gm into capacitance on V2. The test requires it to lie between 0.75 and 1.25 of the estimate, which a factor of two or a swapped sign would leave, and f0 to lie within 5% of sqrt(abs(Y21) abs(Y(OUT, INN))) / (2 pi C).

The held-low transient of the same loop is compared with these figures below (Held-low loop).

Doubled G6
~~~~~~~~~~

``make g6-doubled`` (``python3 -m skyspiral.g6loop doubled``) writes a copy of ``cells/ota_g6.spice`` with the widths of the pair, the tail and switch units and the rppd doubled (``pair_w``, ``tail_w``, ``switch_w``, ``deg_w``) and the mirror kept, as the planted fault G6 width doubled draws it, and runs the bench on it and on the sized cell at every corner with the same Cx1, Cx2 and G6 bias. Each tail unit of the copy carries twice its current from the same VBN, and its larger pins load V2. In the run of 2026-12-23 on the extracted ota_lin of the sign-off run and the sized schematic ota_g6, the doubled cell at code 0 stays beyond the sized cell at code 15 at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - sigma_eff, doubled, code 0
     - sigma_eff, sized, code 15
     - margin
   * - tt
     - -0.2805
     - -0.2412
     - 0.0393
   * - ss_hot
     - -0.2720
     - -0.2278
     - 0.0442
   * - ff_cold
     - -0.2852
     - -0.2465
     - 0.0387
   * - sf_hot
     - -0.2740
     - -0.2334
     - 0.0406
   * - fs_cold
     - -0.2874
     - -0.2414
     - 0.0460

The least margin, 0.039 at ff_cold, is under the 0.055 that design review R35 asks beyond the most negative tt null, which the range must hold, so the fault is not yet sure to fail the chaos rows. Those rows and the fault's own entry in the sign-off come with the map bench.

Held-low loop
~~~~~~~~~~~~~

The held-low loop is the core's linear part without its hysteresis. ``benches/g6_held_low.sp`` wires two ota_lin and ota_g6 as the core does (G1 with INN on V1 and OUT on V2, G2 with INP on V2 and OUT on V1, G6 with INP and OUT on V2, the free inputs at VR), with ideal Cx1 and Cx2 of ``benches/ota_g6_loop.spi`` from V1 and V2 to VR. VR and the biases come from the same stand-ins as the g6_loop bench, and the trim pins are VCVS copies of VDD. The deck is run by ``make held-low`` (``python3 -m skyspiral.heldlow table``), not by the sign-off run, and no project row holds its result yet.

At each corner and at codes 0, 8 and 15 a first ngspice session finds the equilibrium V1_eq, V2_eq. A second session starts V1 0.1 mV above V1_eq and V2 at V2_eq by ``.ic`` without ``uic`` and runs 8 turns at a largest step of a 400th of a turn at the design f0, with reltol = 1e-6, vntol = 1e-9 V and abstol = 1e-15 A. The extrema of V2 - V2_eq from half a turn on, until one passes 10 mV, are fitted by ln abs(v_k) = c + alpha t_k and t_k = t_0 + k T/2. With a = alpha T / (2 pi), the logarithm of the ratio of successive peaks over 2 pi, sigma_eff = -a / sqrt(1 + a^2) and omega0 = 2 pi / (T sqrt(1 - sigma_eff^2)). At least four extrema must lie in that span, and they must alternate in sign. The same target runs the g6_loop deck on the same netlists for the AC prediction, so the two columns of each row come from one set of netlists.

The make target takes ota_lin and ota_g6 from ``build/signoff/chaos_core/netlists/`` of the last sign-off run and falls back to ``cells/`` for a cell that the run did not extract. The first line of the table names which was used. In the run below both cells were extracted.

.. include:: g6_held_low.rst

The transient grows a little faster than the AC prediction at every corner and code, by at most 0.0009 in sigma_eff, and turns up to 0.13% slower. Most of the difference in sigma_eff comes from the AC side. ``skyspiral.loop`` continues the admittances from j omega to s to first order in Re(s), and on the first sizing of ota_g6 a second-order continuation at ff_cold moved the predicted sigma_eff by about as much as the transient differs. The rest of the difference in f0, about 0.1%, was not traced. At tt, starting from 0.2 mV in place of 0.1 mV, 800 in place of 400 steps a turn and ngspice's own tolerances each moved the transient's sigma_eff by less than 1e-5 and its f0 by less than 0.003%.

Simulation time
^^^^^^^^^^^^^^^

``make timing-loop`` (``python3 -m skyspiral.heldlow timing --core 2``) times the held-low loop at tt and code 8 on the same netlists, each transient in its own ngspice process pinned to one core by ``taskset`` and started by ``.ic`` from the loop's equilibrium, with ngspice's own tolerances. The wall time counts the whole process, so it includes about 0.5 s of start-up, model loading and operating point. The run of 2026-12-23 on the extracted ota_lin and the extracted ota_g6 of the sign-off run, with no other simulation on the machine, gave:

.. list-table::
   :header-rows: 1

   * - largest step
     - turns
     - simulated
     - wall
     - per simulated microsecond
   * - a 200th of a turn
     - 1
     - 0.526 us
     - 1.27 s
     - 2.41 s
   * - a 200th of a turn
     - 40
     - 21.05 us
     - 35.10 s
     - 1.67 s
   * - a 400th of a turn
     - 1
     - 0.526 us
     - 1.57 s
     - 2.97 s
   * - a 400th of a turn
     - 40
     - 21.05 us
     - 62.22 s
     - 2.96 s

An earlier run of the same target on the first sizing of ota_g6, with its schematic in place of an extraction and on a machine shared with other runs, took 18.4 s for the 40 turns at a 200th of a turn (0.87 s per microsecond), so the RC network of the extracted ota_g6 (728 resistors and 515 capacitors of wiring, mostly along its rppd chain and tail array) about doubles the time of the loop.

Without hysteresis the spiral leaves the small-signal range after about five turns and reaches a supply-limited swing of about 0.3 to 1.15 V on V2 after about seven, so most of the 40 turns are a large-signal cycle rather than the core's attractor.

The budget of the chaos core's benches expects about 0.8 s per simulated microsecond for the extracted core and gives the short form of 40 mismatch samples at tt 44 core-minutes and the five corners 8 core-minutes. One sample's short form holds 5 break searches of about 15 single returns, 24 seeds and a free run of 40 turns, besides 4 hysteresis runs. Counting each single return and seed as one seeded turn of the table above and leaving the hysteresis runs out, the held-low loop alone gives:

.. list-table::
   :header-rows: 1

   * - largest step
     - one sample (99 seeded turns and 40 free turns)
     - 40 samples
     - 5 corners
   * - a 200th of a turn
     - 160.6 s
     - 107.1 core-minutes
     - 13.4 core-minutes
   * - a 400th of a turn
     - 217.2 s
     - 144.8 core-minutes
     - 18.1 core-minutes

This loop of three OTAs is already more than twice over the 44 core-minutes of the mismatch samples and over the 8 core-minutes of the corners, before the hysteresis cell, F1 and F2 and the bias cell join it. About 0.5 s of each 1.3 s seeded turn is the start of an ngspice process, which a sample's seeded returns in one session would save, and the free run alone runs at twice the plan's 0.8 s per microsecond.

hyst_cell (hyst)
----------------

The hysteresis cell is measured by two command benches, which signoff runs once for each corner, supply point and mismatch sample that their rows ask: ``hyst_cell`` (``python3 -m skyspiral.hystbench``) for the thresholds, steps and X_L - V1_eq, and ``hyst_delay`` (``python3 -m skyspiral.hystbench delays``) for the delays. Each runs the G4 calibration first, so that each measures at its own trimmed code, and the delay bench runs at the corners alone. The command writes its deck into ``$SIGNOFF_DIR`` from ``$SIGNOFF_HEADER``, the cell netlist in ``$SIGNOFF_NETLIST``, ``cells/ota_lin.spice`` (left out when the netlist defines ota_lin) and ``benches/hyst_bias.spi``, and runs every analysis of the corner or sample in one ngspice process in pipe mode (``skyspiral/session.py``). The kit draws its mismatch when the deck is parsed, and the seed in the header keeps that draw across ``alterparam`` and ``reset``, so the calibration and the measurement see one sample (R13, ``tests/test_session.py``). IN is driven from VR by a piecewise-linear source, F1 and F2 are held at VR by voltage sources whose currents are read, and the trim pins are set by ``alterparam`` and ``reset``. Any ngspice error line or aborted analysis ends the command with exit status 1.

The biases come from testbench stand-ins that follow the laws of the bias cell.

.. list-table::
   :header-rows: 1

   * - node
     - stand-in
     - law
   * - VR, VBN
     - ``ota_lin_vr`` and ``ota_lin_bias`` of the ota_lin benches
     - constant gm: the tail current of the run's corner from ``[[ota_lin_corner]]`` of ``design/sizes.toml``; a corner without a row fails
   * - VBH
     - ``vbh_diode_units`` hysteresis units (``unit_w``, ``unit_l``) as a diode, each at ``unit_current_ua``
     - V/R of rppd
   * - VBS
     - one step unit (``step_w``, ``step_l``) at ``step_unit_current_ua``, its drain held by an op-amp at the source of a steering switch (``f2_steer_w``, ``steer_l``, gate and drain at VDD) that carries the F2 step from an ideal sink
     - V/R of rppd

A plain diode would run the sinks about 15% high through channel-length modulation, so the step unit works at the drain level of the cell's sinks. The V/R law is built in the circuit: ``vref_rppd`` across an rppd of the degeneration's segment size (``deg_w``, ``deg_l`` of ``[ota_lin]``), at the run's resistor corner and temperature, gives ``reference_current_ua`` at tt and 27 C, and F sources copy that current into the stand-ins and the sink. The op-amp is a B source of gain ``opamp_gain`` whose output is limited to the rails, because without the limit the operating point settles with its output hundreds of volts below VSS, and ``drain_cap_pf`` on the step unit's drain keeps its loop within what the time step resolves. ``make bench-hyst`` writes the include from ``design/sizes.toml``, ``[hyst_bias]`` of ``benches/benches.toml`` and the kit's rppd model, and the sign-off run fails when the committed copy differs.

A run takes these steps, with the levels, slopes, margins and time steps of ``[hyst]`` in ``benches/benches.toml``.

1. gm2 is the slope of an ota_lin's output current with INN swept a few millivolts about VR, INP and OUT at VR.
2. The G4 code is found by successive approximation, MSB first, over four hysteresis measurements. A bit is kept while the normalised width (X_U - X_L) abs(gm2) / F2 step stays above the centre of the locked row ``hyst_width`` (0.3). The code is written into ``g4trim.txt`` as a trim register holds it (``g4trim = 1000``), read back by a reader that refuses anything but one line of four bits, and the measurement runs at the code read back.
3. In ``hyst_cell``, U = F2 step / gm2 and V2_eq = VR + s U with s from ``[design_point]``. V1_eq is the INN level of an ota_lin in the role of G1 (INP at VR, OUT held at V2_eq) at zero output current. One more hysteresis measurement at the code with its bits reversed gives the width that the ``trim_bits_reversed`` fault leaves (R8); a mismatch sample leaves it out.
4. In ``hyst_delay``, rising and falling ramps at 0.05, 0.2, 0.6 and 2.6 mV/ns give the delays.

A code is measured once in a session, since a second run of it repeats the first exactly. Every run starts from an operating point outside the band, below X_L for a switch up and above X_U for a switch down, where only one state exists, and every state inside the band is set by history. A switch is read where the later of the two outputs crosses half its step, and a crossing more than ``edge_ns`` after a switch's first is counted as chatter. A transient that ngspice abandons with too small a time step is run once more at half the step.

The first measurement of a session begins with a triangle at 0.2 mV/ns from ``low_v`` to ``high_v`` and back, whose start and top give the held output currents of the low and the high state. Runs at 0.03, 0.006 and 0.0012 mV/ns follow, each passing up through X_U and down through X_L in a window that begins a margin short of the last reading, after a hold of 100 ns. A switch that comes within ``settle_ns`` of its window's start doubles that margin, twice at most. A later code keeps the held currents and begins its first window a margin either side of the last code's thresholds, and it runs the triangle only where that window finds no switch. The thresholds are extrapolated to zero slope from the last two readings for a lag that grows as the slope to the power ``lag_exponent`` (2/3, the slow passage through a saddle-node). Three readings of X_L and X_U at code 8 on the extracted netlist at tt gave powers of 0.59 and 0.79, so the extrapolation leaves a few hundredths of a millivolt on either side.

The windows were slower at first (0.008 to 0.0005 mV/ns with holds of 1.2 us), because VBH recovered in about 200 ns from each switch on a diode of one unit, whose 1/gm of about 170 kohm works against the gate capacitance of the 37 units on VBH. With ten diode units and the present windows the same measurement at code 8, tt, extracted, moved X_U by -0.12 mV and X_L by +0.04 mV, and the four codes of the tt calibration took 44 s on one core, where the slower windows with SPARSE had taken 440 s with eight runs at a time.

Each delay ramp comes from ``low_v`` or ``high_v`` at ``approach_mv_per_ns`` to ``ramp_lead_ns`` of its own slope before the threshold, or starts at the outer level where that is nearer, and runs ``ramp_after_ns`` past the threshold. The delay is the time from IN's crossing of the zero-slope threshold to each output's first half-step crossing after the ramp began, so a glitch before the ramp is not read, and the figure takes the later output. The two figure slopes run at a 0.2 ns time step and the others at 0.5 ns.

The checks against a second method are in ``tests/test_hyst_handcalc.py``, on the schematic netlist at tt and code 8.

.. list-table::
   :header-rows: 1

   * - quantity
     - bench
     - second method
   * - X_U
     - 46.999 mV
     - 47.020 mV, the fold of a dc sweep in 0.02 mV steps from below X_L
   * - X_L
     - 3.598 mV
     - 3.660 mV, the fold of a dc sweep from above X_U
   * - width
     - 43.40 mV
     - 44.92 mV, the G3 step (0.4788 uA, G3's tail below X_L) over gm4 (10.66 uS, G4's current difference 2 to 8 mV above X_L in the high state)
   * - rising delay at 0.6 mV/ns
     - 19.543 ns at a 0.2 ns step
     - 19.530 ns at 0.05 ns

Both thresholds lie within 0.1 mV of the folds (pytest run of 2026-12-23). The hand width is 3.5% wide of the bench because gm4 is read over a span above X_L rather than at the balance. With the extrapolation linear in slope, as the bench had it before, X_L read 0.15 mV under its fold on the same windows.

The deck sets ``.option klu``. On the extracted netlist, with its 2387 wiring resistors and 1413 capacitors, one triangle took 3.9 s with KLU and 14.9 s with the default SPARSE solver, and both read the switch up at the same time and the switch down 1.25 ns apart, under one 10 ns time step (tt, code 8, one core, 2026-12-23).

A nominal run's header names the corner's sections (``mos_tt``, ``res_typ``, ``cap_typ``, ``hbt_typ``, ``dio_tt`` for tt, with ``res_wcs`` and ``cap_wcs`` at ss_hot), ``.option seed=1``, ``.temp`` and ``.param vdd``, and ``SIGNOFF_SEED`` is set but empty. A sample's header names the ``_mismatch`` sections of MOS, resistor, capacitor and HBT and ``.option seed=N``, and ``SIGNOFF_SEED`` is N. Rows with ``at = {vdd = [...]}`` run the command once for each value, with ``.param vdd`` and ``SIGNOFF_VDD`` set to it, and are measured at those values alone.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``hyst_cell.width_norm``
     - (X_U - X_L) abs(gm2) / F2 step at the code read back from the trim file
   * - ``hyst_cell.step_ratio_err_pct``
     - abs(F1 step / F2 step / 1.35 - 1), in %
   * - ``hyst_cell.xl_offset_mv``, ``hyst_cell.xl_offset_abs_mv``
     - X_L - V1_eq and its magnitude
   * - ``hyst_cell.code``, ``hyst_delay.code``
     - the G4 code read back from the trim file by each bench
   * - ``hyst_cell.xl_mv``, ``hyst_cell.xu_mv``, ``hyst_cell.width_mv``
     - X_L and X_U from VR and their difference
   * - ``hyst_cell.f1_step_ua``, ``hyst_cell.f2_step_ua``
     - the steps, held current high less held current low
   * - ``hyst_cell.gm2_us``, ``hyst_cell.u_mv``, ``hyst_cell.v1_eq_mv``
     - gm2, U and V1_eq from VR
   * - ``hyst_cell.width_reversed_norm``
     - the normalised width at the code with its bits reversed
   * - ``hyst_cell.chatter``, ``hyst_delay.chatter``
     - crossings outside the switches' edges, over the static runs at the code and over the ramps
   * - ``hyst_delay.delay_up_norm``, ``hyst_delay.delay_down_norm``
     - the rising delay at 0.6 mV/ns and the falling delay at 2.6 mV/ns, times omega0 = gm2 / C with C from ``c_pf`` of ``[design_point]``
   * - ``hyst_delay.omega0_rad_per_us``
     - that omega0
   * - ``hyst_delay.delay_up_ns_0p05`` to ``hyst_delay.delay_down_ns_2p6``
     - the delays at each slope

The figures of the extracted cell at the five corners are in the per-corner table of hyst (``make corners``). In the sign-off run of 2026-12-23 (signoff 1.6c, eight cores) the hysteresis transients of the two benches took 3444 core-seconds in all: 44 s for a mismatch sample, 57 to 64 s for a corner or supply point of ``hyst_cell``, 91 s for a corner of ``hyst_delay``, and 70 s for each of the five runs of the ``trim_bits_reversed`` fault. The whole run took 12 minutes and 71 core-minutes.

Benches of the core and the comparator
--------------------------------------

These are not built yet. The rules below were found in review and bind the benches when they are written.

dc
   The dc bench of the core reads gm1, gm2 and gm6 on the assembled core, but sigma_eff and omega0 of the loop come from the admittances at f0 (ota_ac, g6_loop and ``skyspiral.loop`` above), checked against the growth and period of a held-low transient as the held-low loop above checks them on the OTAs alone. At 1.8 MHz the excess phase of the OTAs cancels much of their output conductance, so the DC Jacobian alone set gm6 about 30% high in review (R29).

hyst
   The bench drives the hysteresis input, which is V1T above the lead resistor in the core, and never the capacitor plate, because with the lead the whole F2 step flows through the resistor in the high state and moves the falling threshold by c omega0 U (R25). The input follows a slow transient triangle while the outputs are held, because a DC sweep carries its last solution over and is not a physical state. V1_eq is read on V1, which equals V1T at dc.

map
   map_jump comes from the break method: seeded returns with the hysteresis switching on its own, bisected across the switch boundary, with the right limit fitted to a square root. A pair started at X_U with the state forced high is not used, because it never contains the delay of the up switch (R27), and its low run could flip high once released (case S1).

bits
   The comparator's threshold (INN at VQ) is trimmed from the measured ones density, because the density moves by about 1.7% per mV and the offset row alone allows a 5 mV sigma. The trim range covers the comparator's offset and the mismatch between VQ and V2_eq together. The density is checked after this trim on mismatch samples, not only on the nominal sample.
