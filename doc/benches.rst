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

G6 (ota_g6) is not drawn yet. It is modelled as a transadmittance of magnitude gm6 from V2 onto V2 with the phase of ota_lin's Y21, which makes it a negative conductance, and an output admittance of ota_lin's Y22 scaled by gm6 / abs(Y21). Its input pin is not counted. The command finds by bisection the gm6 that puts sigma_eff at the target, which is ``sigma_eff_centre`` of ``[g6]`` in ``design/trim.toml`` or the value of ``--sigma``, and fails with one line when neither is given.

On the schematic netlist of the sizer's sizes with the VR replica, ``python3 -m skyspiral.loop --corner tt --sigma -0.22 --gm6-us 0`` gave gm6 = 0.35 uS for sigma_eff = -0.22, at f0 = 1.65 MHz with Cx1 = Cx2 = 1.271 pF. Without G6 sigma_eff was already -0.212, so at f0 the lag of the two OTAs far outweighs their output conductance. At ff_cold sigma_eff without G6 was -0.223, below the target, so no gm6 of the model reaches -0.22 there, and at ss_hot f0 was 1.31 MHz.

The closed forms behind the tests follow from (10.5.35) with real admittances and gm1 > 0 > gm2. With nothing else on the nodes, (s C1)(s C2 + gm6) - gm1 gm2 = 0 gives omega0 = sqrt(gm1 abs(gm2) / (C1 C2)) and sigma_eff = gm6 / (2 sqrt(gm1 abs(gm2) C2 / C1)), negative for the negative gm6. An output conductance go on both nodes of a loop with C1 = C2 = C and gm1 = -gm2 = g gives sigma_eff = (gm6 + 2 go) / (2 sqrt(g^2 + go (gm6 + go))), a rise of about go/g. A lag phi on both gm1 and gm2 without G6 gives sigma_eff = -sin(phi), so a lag makes the spiral grow faster.

Benches of the core and the comparator
--------------------------------------

These are not built yet. The rules below were found in review and bind the benches when they are written.

dc
   The dc bench of the OTAs reads gm and go at every corner, but sigma_eff and omega0 of the loop come from the admittances at f0 (ota_ac and ``skyspiral.loop`` above), and are checked against the growth and period of a held-low transient of the loop. At 1.8 MHz the excess phase of the OTAs cancels much of their output conductance, so the DC Jacobian alone set gm6 about 30% high in review (R29).

hyst
   The bench drives the hysteresis input, which is V1T above the lead resistor in the core, and never the capacitor plate, because with the lead the whole F2 step flows through the resistor in the high state and moves the falling threshold by c omega0 U (R25). The input follows a slow transient triangle while the outputs are held, because a DC sweep carries its last solution over and is not a physical state. V1_eq is read on V1, which equals V1T at dc.

map
   map_jump comes from the break method: seeded returns with the hysteresis switching on its own, bisected across the switch boundary, with the right limit fitted to a square root. A pair started at X_U with the state forced high is not used, because it never contains the delay of the up switch (R27), and its low run could flip high once released (case S1).

bits
   The comparator's threshold (INN at VQ) is trimmed from the measured ones density, because the density moves by about 1.7% per mV and the offset row alone allows a 5 mV sigma. The trim range covers the comparator's offset and the mismatch between VQ and V2_eq together. The density is checked after this trim on mismatch samples, not only on the nominal sample.
