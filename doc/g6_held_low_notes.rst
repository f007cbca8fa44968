Held-low loop
-------------

The held-low loop is the core's linear part without its hysteresis. ``benches/g6_held_low.sp`` wires two ota_lin and ota_g6 as the core does (G1 with INN on V1 and OUT on V2, G2 with INP on V2 and OUT on V1, G6 with INP and OUT on V2, the free inputs at VR), with ideal Cx1 and Cx2 of ``benches/ota_g6_loop.spi`` from V1 and V2 to VR. VR and the biases come from the same stand-ins as the g6_loop bench, and the trim pins are VCVS copies of VDD. The deck is run by ``make held-low`` (``python3 -m skyspiral.heldlow table``), not by the sign-off run, and no project row holds its result yet.

At each corner and at codes 0, 8 and 15 a first ngspice session finds the equilibrium V1_eq, V2_eq. A second session starts V1 0.1 mV above V1_eq and V2 at V2_eq by ``.ic`` without ``uic`` and runs 8 turns at a largest step of a 400th of a turn at the design f0, with reltol = 1e-6, vntol = 1e-9 V and abstol = 1e-15 A. The extrema of V2 - V2_eq from half a turn on, until one passes 10 mV, are fitted by ln abs(v_k) = c + alpha t_k and t_k = t_0 + k T/2. With a = alpha T / (2 pi), the logarithm of the ratio of successive peaks over 2 pi, sigma_eff = -a / sqrt(1 + a^2) and omega0 = 2 pi / (T sqrt(1 - sigma_eff^2)). At least four extrema must lie in that span, and they must alternate in sign. The same target runs the g6_loop deck on the same netlists for the AC prediction, so the two columns of each row come from one set of netlists.

The make target takes ota_lin and ota_g6 from ``build/signoff/chaos_core/netlists/`` of the last sign-off run and falls back to ``cells/`` for a cell that the run did not extract. The first line of the table names which was used. In the run below ota_g6 had no layout, so its schematic stood in.

.. include:: g6_held_low.rst

The transient grows a little faster than the AC prediction at every corner and code, by at most 0.0008 in sigma_eff, and turns up to 0.12% slower. Most of the difference in sigma_eff comes from the AC side. ``skyspiral.loop`` continues the admittances from j omega to s to first order in Re(s), and a second-order continuation at ff_cold moved the predicted sigma_eff by -0.0005 at code 8 and -0.0006 at code 15, against transient differences of -0.0006 and -0.0008, and f0 by less than 0.0005 MHz. The rest of the difference in f0, about 0.1%, was not traced. At tt, starting from 0.2 mV in place of 0.1 mV, 800 in place of 400 steps a turn and ngspice's own tolerances each moved the transient's sigma_eff by less than 1e-5 and its f0 by less than 0.003%.

Simulation time
~~~~~~~~~~~~~~~

``make timing-loop`` (``python3 -m skyspiral.heldlow timing --core 2``) times the held-low loop at tt and code 8 on the same netlists, each transient in its own ngspice process pinned to one core by ``taskset`` and started by ``.ic`` from the loop's equilibrium, with ngspice's own tolerances. The wall time counts the whole process, so it includes about 0.48 s of start-up, model loading and operating point, which a session of the operating point alone took. The run of 2026-12-23 on the extracted ota_lin of the sign-off run and the schematic ota_g6, on a machine shared with other runs (load average about 2.5), gave:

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
     - 0.78 s
     - 1.48 s
   * - a 200th of a turn
     - 40
     - 21.05 us
     - 18.36 s
     - 0.87 s
   * - a 400th of a turn
     - 1
     - 0.526 us
     - 1.16 s
     - 2.20 s
   * - a 400th of a turn
     - 40
     - 21.05 us
     - 34.00 s
     - 1.62 s

Without hysteresis the spiral leaves the small-signal range after about five turns and reaches a supply-limited swing of about 0.3 to 1.15 V on V2 after about seven, so most of the 40 turns are a large-signal cycle rather than the core's attractor.

The budget of the chaos core's benches expects about 0.8 s per simulated microsecond for the extracted core and gives the short form of 40 mismatch samples at tt 44 core-minutes and the five corners 8 core-minutes. One sample's short form holds 5 break searches of about 15 single returns, 24 seeds and a free run of 40 turns, besides 4 hysteresis runs. Counting each single return and seed as one seeded turn of the table above and leaving the hysteresis runs out, the held-low loop alone gives:

.. list-table::
   :header-rows: 1

   * - largest step
     - one sample (99 seeded turns and 40 free turns)
     - 40 samples
     - 5 corners
   * - a 200th of a turn
     - 95.3 s
     - 63.5 core-minutes
     - 7.9 core-minutes
   * - a 400th of a turn
     - 148.4 s
     - 98.9 core-minutes
     - 12.4 core-minutes

This loop of three OTAs is already over the 44 core-minutes of the mismatch samples and at the 8 core-minutes of the corners, before the hysteresis cell, F1 and F2, the bias cell and the extracted ota_g6 join it. The start-up of an ngspice process is 0.48 s of the 0.78 s of a seeded turn at a 200th of a turn, so 99 seeded turns in their own processes spend about 47 s of a sample's 95 s before the first step. The free run alone runs near the expected rate, at 0.87 s per microsecond.
