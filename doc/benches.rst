Testbenches
===========

Every figure is measured on the netlist under test, extracted with RC parasitics in the sign-off run. Sources, ideal capacitors and behavioural models appear only in testbenches, never in a cell.

ota (ota_lin)
-------------

``benches/ota_lin_dc.sp`` holds OUT and INN at VR = 0.6 V with voltage sources and sweeps INP from VR - 250 mV to VR + 250 mV in 1 mV steps. VBN comes from a testbench diode of two tail units fed by an ideal 4 uA source on a supply of its own, so the printed supply current belongs to the cell alone. ``skyspiral.post ota_lin_dc`` takes the slope of the output current and prints:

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
     - the largest deviation of the slope from the centre gm within +/-110 mV
   * - ``ota.idd_ua``
     - the cell's supply current at INP = INN

Benches of the core and the comparator
--------------------------------------

These are not built yet. The rules below were found in review and bind the benches when they are written.

grazing
   The low run of the grazing pair starts below X_U, not at it, because at X_U with V2 = V2_eq the slope of V1 is zero and the hysteresis can flip high once ``.ic`` releases the state. Its return is scaled back to X_U. A pair is void, and the calibration step fails, unless the step currents show that the low run stayed low and the high run stayed high after release.

bits
   The comparator's threshold (INN at VQ) is trimmed from the measured ones density, because the density moves by about 1.7% per mV and the offset row alone allows a 5 mV sigma. The trim range covers the comparator's offset and the mismatch between VQ and V2_eq together. The density is checked after this trim on mismatch samples, not only on the nominal sample.
