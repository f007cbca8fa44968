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

Benches of the core and the comparator
--------------------------------------

These are not built yet. The rules below were found in review and bind the benches when they are written.

dc
   The dc bench of the OTAs reads gm and go at every corner, but sigma_eff and omega0 of the loop come from an AC run at f0 that gives the complex transadmittance and output admittance of each OTA, and are checked against the growth and period of a held-low transient of the loop. At 1.8 MHz the excess phase of the OTAs cancels much of their output conductance, so the DC Jacobian alone set gm6 about 30% high in review (R29).

hyst
   The bench drives the hysteresis input, which is V1T above the lead resistor in the core, and never the capacitor plate, because with the lead the whole F2 step flows through the resistor in the high state and moves the falling threshold by c omega0 U (R25). The input follows a slow transient triangle while the outputs are held, because a DC sweep carries its last solution over and is not a physical state. V1_eq is read on V1, which equals V1T at dc.

map
   map_jump comes from the break method: seeded returns with the hysteresis switching on its own, bisected across the switch boundary, with the right limit fitted to a square root. A pair started at X_U with the state forced high is not used, because it never contains the delay of the up switch (R27), and its low run could flip high once released (case S1).

bits
   The comparator's threshold (INN at VQ) is trimmed from the measured ones density, because the density moves by about 1.7% per mV and the offset row alone allows a 5 mV sigma. The trim range covers the comparator's offset and the mismatch between VQ and V2_eq together. The density is checked after this trim on mismatch samples, not only on the nominal sample.
