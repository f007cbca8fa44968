g6_loop (ota_lin, ota_g6)
-------------------------

sigma_eff and f0 of the loop with the sized ota_g6 as G6 come from the complex admittances of both cells over the band in which the loop's frequency is searched. ``benches/ota_g6_loop.sp`` holds ota_lin and ota_g6 side by side, each with INP, INN and OUT held relative to VR by its own voltage sources. VR and the VBN of ota_lin come from the stand-ins of the ac bench. The VBN of ota_g6 comes from a testbench diode of one tail unit (``tail_w``/``tail_l`` of ``[ota_g6]``) in series with one switch unit whose gate is held at VDD (``switch_w``/``switch_l``), fed with ``unit_current_ua``, because a wider diode of ota_lin's size leaves the narrow units about 28% short of their current. The trim pins are VCVS copies of VDD whose gains the control block sets to the bits of the code.

In one ngspice session the deck sets code 0, 8 and 15 in turn. At each code it takes an operating point and three AC sweeps of ota_g6 over the band of ``skyspiral.admittance.band()`` (f0/2 to 2 f0 in 61 points), each with a unit AC voltage on one pin and the other two at AC ground. Three sweeps of ota_lin follow, which the trim does not touch. Every admittance is signed as in the ac bench, a current into a pin per volt on a pin.

In the core, G6 has INP and OUT on V2 and INN at VR. All four of its V2 entries therefore add to A22 of the node matrix (``skyspiral.loop.core_nodes``), and its INN column drops out. G1 and G2 enter as in ``skyspiral.loop`` (The loop). The older model of G6, ota_lin's Y21 scaled to gm6, stays in ``skyspiral.loop.ota_lin_nodes`` for ``make budget`` alone. ota_g6 lags by 14 to 28 degrees at f0, so the imaginary part of its Y21 is a capacitance on V2 like its pins. At tt on the schematic netlists (``python3 -m skyspiral.g6loop measure``, 2026-12-23) ota_g6 gave:

.. list-table::
   :header-rows: 1

   * - code
     - abs(Y21) at f0
     - lag of -Y21
     - Re of its A22 share
     - Im of its A22 share / omega
   * - 0
     - 4.78 uS
     - 24.6 deg
     - -4.20 uS
     - 264 fF
   * - 8
     - 6.95 uS
     - 18.7 deg
     - -6.37 uS
     - 287 fF
   * - 15
     - 7.98 uS
     - 16.3 deg
     - -7.41 uS
     - 288 fF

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
     - 1557.42 fF
     - G1 OUT, G2 INP, G6 INP and OUT, the imaginary part of G6's Y21

The sign-off run simulates the extracted ota_lin, whose wiring adds to its pins, so at tt its nodes hold a little more than C. With the extracted ota_lin f0 at code 8 is 1.7767 MHz at tt, against 1.7941 MHz with the schematic.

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

In the sign-off run of 2026-12-23 (``signoff run signoff/chaos_core.toml -j 4``, signoff 1.6c) all six rows gave no value, because ota_g6 has no layout yet and its ``[[cell]]`` entry names ``build/gds/ota_g6.gds``, so signoff does not stand the schematic in. The figures below come from two other runs of the same deck and post script on the same day. The first is ``python3 -m skyspiral.g6loop measure`` on the extracted ota_lin of that sign-off run and the schematic ota_g6, which is what the sign-off run simulates once ota_g6's schematic stands in.

.. list-table::
   :header-rows: 1

   * - corner
     - sigma_eff, code 0
     - code 8
     - code 15
     - f0 (MHz), code 0
     - code 8
     - code 15
     - range_low
     - range_high
   * - tt
     - -0.1613
     - -0.2074
     - -0.2296
     - 1.7875
     - 1.7767
     - 1.7750
     - -0.1610
     - -0.1544
   * - ss_hot
     - -0.1521
     - -0.1981
     - -0.2164
     - 1.4139
     - 1.4032
     - 1.3920
     - -0.1518
     - -0.1676
   * - ff_cold
     - -0.1685
     - -0.2134
     - -0.2350
     - 2.1557
     - 2.1438
     - 2.1429
     - -0.1683
     - -0.1490
   * - sf_hot
     - -0.1559
     - -0.2022
     - -0.2220
     - 1.4731
     - 1.4614
     - 1.4508
     - -0.1556
     - -0.1620
   * - fs_cold
     - -0.1654
     - -0.2092
     - -0.2298
     - 2.0462
     - 2.0370
     - 2.0369
     - -0.1651
     - -0.1542

The second is ``signoff sim signoff/chaos_core.toml g6_loop --schematic``, with both cells on their schematic netlists.

.. list-table::
   :header-rows: 1

   * - corner
     - sigma_eff, code 0
     - code 8
     - code 15
     - f0 (MHz), code 0
     - code 8
     - code 15
     - range_low
     - range_high
   * - tt
     - -0.1616
     - -0.2076
     - -0.2298
     - 1.8051
     - 1.7941
     - 1.7923
     - -0.1614
     - -0.1542
   * - ss_hot
     - -0.1521
     - -0.1981
     - -0.2163
     - 1.4276
     - 1.4167
     - 1.4053
     - -0.1519
     - -0.1677
   * - ff_cold
     - -0.1691
     - -0.2139
     - -0.2354
     - 2.1775
     - 2.1653
     - 2.1643
     - -0.1689
     - -0.1486
   * - sf_hot
     - -0.1558
     - -0.2020
     - -0.2218
     - 1.4873
     - 1.4754
     - 1.4646
     - -0.1556
     - -0.1622
   * - fs_cold
     - -0.1661
     - -0.2098
     - -0.2303
     - 2.0668
     - 2.0574
     - 2.0573
     - -0.1658
     - -0.1536

At fs_cold each operating point of ota_g6 begins with a singular matrix in its rppd chain and converges by gmin stepping, during which the rppd model warns of voltages beyond its vmax. The converged point holds OUT of both cells at VR and every trim pin at its level, as the post script requires.

Neither range row is met at any corner. The trim-reach study's range runs from -0.0003 at code 0 to -0.384 at code 15, while the drawn range runs from about -0.16 to -0.23. A negative conductance cannot make sigma_eff less negative than the loop without G6, which the lag of G1 and G2 already puts at -0.061 to -0.079 with these Cx1 and Cx2 over the corners, so no ota_g6 reaches the code-0 end. At tt code 8 lies 0.003 from the study's centre of -0.205.

Second checks
~~~~~~~~~~~~~

``tests/test_loop.py`` and ``tests/test_g6loop.py`` hold the loop with real admittances to omega0 = sqrt(gm1 abs(gm2) / (Cx1 Cx2)) and sigma_eff = gm6 / (2 sqrt(gm1 abs(gm2) C2 / C1)), once directly and once through the bench's files, the reader and the drawn Cx. The same test module runs the deck at tt on the sized netlists and compares the spiral at code 8 with the estimate from the bench's own abs(Y21) values. With C1 = C2 = C, -abs(Y21 of ota_g6) / (2 sqrt(abs(Y21) abs(Y(OUT, INN)) of ota_lin)) gives -0.153. G6's share of sigma_eff, sigma_eff at code 8 less sigma_eff without G6 (-0.2076 less -0.0720), is -0.136, 0.89 of the estimate, mostly because the lag of ota_g6 turns part of its gm into capacitance on V2. The test requires the share to lie between 0.75 and 1.25 of the estimate, which a factor of two or a swapped sign would leave, and f0 to lie within 5% of sqrt(abs(Y21) abs(Y(OUT, INN))) / (2 pi C), from which it was 0.8% low.

The held-low transient of the same loop is compared with these figures in ``doc/g6_held_low_notes.rst``.

Doubled G6
~~~~~~~~~~

``make g6-doubled`` (``python3 -m skyspiral.g6loop doubled``) writes a copy of ``cells/ota_g6.spice`` with every width of ``[ota_g6]`` doubled (``pair_w``, ``tail_w``, ``switch_w``, ``mirror_w``, ``deg_w``), as the planted fault draws it, and runs the bench on it and on the sized cell at every corner with the same Cx1, Cx2 and G6 bias. The copy is made from the sized netlist rather than by the netlister, because the doubled mirror (13.78 um) is wider than the kit allows one device. Each tail unit of the copy carries twice its current from the same VBN, and its larger pins load V2. In the run of 2026-12-23 on the extracted ota_lin of the sign-off run, the doubled cell at code 0 stays beyond the sized cell at code 15 at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - sigma_eff, doubled, code 0
     - sigma_eff, sized, code 15
     - margin
   * - tt
     - -0.2529
     - -0.2296
     - 0.0233
   * - ss_hot
     - -0.2455
     - -0.2164
     - 0.0291
   * - ff_cold
     - -0.2566
     - -0.2350
     - 0.0216
   * - sf_hot
     - -0.2471
     - -0.2220
     - 0.0251
   * - fs_cold
     - -0.2589
     - -0.2298
     - 0.0291

The margin is much smaller than the gm ratio suggests (abs(Y21) of 9.87 against 7.98 uS at tt), because the doubled cell puts 531 fF on V2 at code 0 against 288 fF of the sized cell at code 15, and Cx2 does not change with the fault.
