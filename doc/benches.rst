Testbenches
===========

Every figure is measured on the netlist under test, extracted with RC parasitics in the sign-off run. Sources, ideal capacitors and behavioural models appear only in testbenches, never in a cell.

ota (ota_lin)
-------------

``benches/ota_lin_dc.sp`` holds OUT and INN at VR with voltage sources and sweeps INP about VR. VBN comes from testbench diodes, one for each tail unit and of the tail's own size, fed by an ideal current source on a supply of its own, so the printed supply current belongs to the cell alone. VR, the tail current and the sweep are not written in the deck. ``make bench-bias`` generates them into ``benches/ota_lin_bias.spi``, which the deck includes, from ``design/sizes.toml`` (VR, the tail current and the tail unit) and ``benches/benches.toml`` (the sweep's span and step). The sign-off run rebuilds the include and fails when the committed copy differs. ``skyspiral.post ota_lin_dc`` reads the same two files and the limit of ``ota_lin_linear_range``, and refuses a table whose points are not the bench's own grid, whose INN is not at VR, or whose currents are not in amperes (an output current above the supply current, or gm over the supply current at or above 1/UT at the coldest corner). It takes the slope of the output current and prints:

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
