Layout
~~~~~~

``python3 -m layout.ota_g6`` (``make layout``) draws the cell from ``[ota_g6]`` of ``design/sizes.toml`` into ``build/gds/ota_g6.gds``. The cell measures 70.02 x 27.01 um (1891 um2) and lies inside one closed P+ guard ring on VSS.

The tail array runs along the bottom of the cell. Its 21 units stand side by side with their channels vertical, and each tail unit sits over its own switch on one Activ strip, with the drain (SC) at the top and the switch source at the bottom, where it reaches down to the guard ring. From left to right the units follow the mirror-symmetric sequence

::

    3 B 2 3 B 1 3 2 B 3 0 3 B 2 3 1 B 3 2 B 3

where B is a base unit and 0 to 3 are the trim bits, so every group has its centroid at the centre of the array. The script derives the sequence from the unit counts, and at most one group can have an odd count. A dummy unit on VSS stands at each end. The tail gates form one poly sheet on VBN, contacted at the left end of the array. Metal2 tracks over the tail gates carry the switch gates of each group and strap the nodes NB, N1, N2 and N3 (N0 belongs to a single unit). The track of the base switches rises to VDD in Metal3 along the left edge of the cell.

The twelve rppd segments lie horizontally beside the array, with a dummy segment on VSS above and below, so the bank is about as tall as the array. Both chain ends and the centre tap SC are at the end that faces the array, and SC runs to the drain strap of the array in Metal2.

The pair and the mirror are each one row placed ABBA with a dummy at each end, as in ota_lin, and the mirror is centred over the pair in its NWell. A substrate tap on VSS lies between the pair and the tail array. Every source and drain of the pair has its own Metal3 stub to a Metal2 track, S1 and S2 below the row and D1 along the mirror's gate bus above it. S1 and S2 continue to the chain ends, and OUT rises from the centre of the pair to the output track of the mirror.

.. list-table::
   :header-rows: 1

   * - port
     - label on
     - place
   * - INP
     - Metal1
     - gate bus above the pair row
   * - INN
     - Metal1
     - gate bus below the pair row
   * - OUT
     - Metal2
     - output track over the mirror row
   * - VBN
     - Metal1
     - tail gate contact at the left end of the array
   * - G6TRIM3 to G6TRIM0
     - Metal2
     - switch gate tracks, at the left end of the array
   * - VDD
     - Metal1
     - NWell tap above the mirror row
   * - VSS
     - Metal1
     - substrate tap below the pair row, joined to the guard ring

``layout/check.py`` (``make check-layout``) finds the centroids of both sides of the pair and the mirror, of the five tail groups and of their switches 0.000 um apart, with a dummy at both ends of every row. For the tail array, ``layout/matched.toml`` sets ``unit_area``, so the gate area of every unit is compared rather than that of each group, and ``rows = "across"``, so the dummies are found at the ends of a row of units placed side by side. In the sign-off run ota_g6 passes DRC, LVS (62 devices and 10 ports) and extraction (195.8 fF of wiring).

With the widths of the pair, the tail units, the switches and the rppd doubled, as the planted fault G6 width doubled sets them, the cell draws at 93.44 x 35.29 um and passes DRC and LVS against the netlist built from the same sizes. A doubled mirror_w (13.78 um) lies above the kit's largest W of 10 um, which the netlister and the layout script both refuse.
