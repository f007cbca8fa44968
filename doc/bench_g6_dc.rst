ota_g6 (ota_g6)
---------------

``benches/ota_g6_dc.sp`` measures the dc transfer of ota_g6 at the trim codes for which the sizer predicts gm (0, 8 and 15). INN is held at VR and the trim pins are driven from sources at 0 or VDD. In one ngspice session the deck sets the pins of each code in turn by ``alterparam`` and ``reset``, sweeps INP about VR with OUT held at VR, and then sweeps OUT about VR with both inputs at VR. The two sweeps of a code pass the same point, INP = INN = OUT = VR.

VR comes from the stand-in of the ota_lin benches (the ``ota_lin_vr`` subcircuit), because in the core INN of G6 sits on the same VR. VBN comes from a testbench diode of one tail unit of the cell, of the unit's own width and length, above its series switch with the gate held at VDD, fed with ``unit_current_ua`` of ``[ota_g6]`` by an ideal current source. Every unit of the cell then carries about one unit's current, as the bias cell will set it (2.380 uA at code 8 at tt against 14 units of 0.171 uA). A diode of ota_lin's tail size cannot stand in, because a unit a fifth as wide carries 28% less than its width ratio. Both stand-ins draw from a supply of their own, so the supply current belongs to the cell alone.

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

ota_g6 has no layout yet, so the sign-off run ``signoff run signoff/chaos_core.toml -j 4`` (signoff 1.6c, 2026-12-23) measured none of its rows and failed them with "there is no file build/gds/ota_g6.gds". The figures below come from ``signoff sim signoff/chaos_core.toml ota_g6 --schematic -j 4`` of the same day, with the same bench, post script and rows, on the schematic netlist ``cells/ota_g6.spice``.

.. list-table::
   :header-rows: 1

   * - corner
     - gm, codes 0 / 8 / 15 (uS)
     - go, codes 0 / 8 / 15 (uS)
     - offset, codes 0 / 8 / 15 (mV)
     - deviation over the swing, codes 0 / 8 / 15 (%)
     - supply current, codes 0 / 8 / 15 (uA)
   * - tt
     - 5.296 / 7.316 / 8.273
     - 0.130 / 0.189 / 0.224
     - -3.26 / -2.44 / -1.93
     - 8.74 / 3.08 / 2.39
     - 1.063 / 2.380 / 3.475
   * - ss_hot
     - 4.173 / 5.808 / 6.558
     - 0.124 / 0.179 / 0.214
     - -0.79 / 0.81 / 1.77
     - 5.88 / 2.68 / 4.36
     - 1.077 / 2.373 / 3.384
   * - ff_cold
     - 6.475 / 8.829 / 9.930
     - 0.141 / 0.206 / 0.242
     - -5.83 / -5.71 / -5.61
     - 11.57 / 3.73 / 2.29
     - 1.088 / 2.424 / 3.536
   * - sf_hot
     - 4.375 / 6.098 / 6.925
     - 0.130 / 0.186 / 0.221
     - -3.34 / -1.97 / -1.18
     - 5.92 / 2.74 / 4.23
     - 1.119 / 2.419 / 3.454
   * - fs_cold
     - 6.173 / 8.321 / 9.309
     - 0.134 / 0.195 / 0.228
     - -4.17 / -3.82 / -3.58
     - 10.86 / 3.44 / 2.13
     - 1.065 / 2.381 / 3.475

The same run gave the rows:

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - result
   * - ``ota_g6_gm_err``
     - 6.22% at tt (7.316 uS against the sizer's 7.801 uS)
     - at most 10%
     - met
   * - ``ota_g6_offset_sigma``
     - 1.63 mV, sigma of 40 samples at tt (the sizer predicts 1.59 mV)
     - at most 1.2 mV
     - missed

Over the 40 samples the sigma of the offset was 1.39 mV at code 0, 1.63 mV at code 8 and 1.80 mV at code 15. The deviation over the swing is largest at code 0, where the tail is smallest, and passes 10% at ff_cold and fs_cold. The trim range at tt, 5.30 to 8.27 uS, is 15% narrower than the sizer's 5.48 to 8.96 uS.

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
     - 7.341 uS
     - 7.316 uS
     - 2%
   * - tail current at code 9 over code 8
     - 15/14 = 1.07143
     - 1.06769 (2.3601 to 2.5198 uA)
     - 0.5%
   * - gm step from code 8 to 9, the hand Gm at each code
     - 165.2 nS
     - 165.1 nS
     - 5%
   * - gm step from code 8 to 9, the sizer's table
     - 199.1 nS
     - 165.1 nS
     - 10%, missed

The tail ratio departs from 15/14 by -0.35% because SC falls by 9.5 mV from code 8 to 9 and each unit's current follows its drain through its output conductance. gds dV(SC) / ID of the tail is 0.351% at that operating point, and the test holds the departure to it within 0.05%. The sizer's step is 17% high. Its 2/(R + 2/gm) with the measured tail currents and chain gives 188 nS, so the unit currents account for a third of the difference. The pair's gmb (12% of gm), which that expression leaves out, takes 17 nS off the hand step, and the pair's gds and the table's gm/ID the remaining few nS. The test is marked as an expected failure with these figures.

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

``ota_lin_gm_err`` holds the error to 10% at tt, and ``ota_lin_go_dc`` is a stretch row. In the sign-off run above, on the netlist extracted from the layout of ota_lin, the error was 4.65% at tt (22.77 uS against 23.88 uS), and go was:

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
