Spur bench against the loop bench's settling run
================================================

The spur bench reads each mismatch seed with the loop open, and one seed must agree within 1 dB with a closed-loop settle of the same seed through the loop bench's behavioural oscillator. ``benches/spur_settle.py`` runs both on the same mismatch draws (``model/mismatch.py``). The open loop is ``spur.static_offset`` and the closed loop is the loop bench's settling run, started at the open-loop offset with vctrl at the lock voltage of the fitted curve. ``make spur-settle SEED=1 CORNER=tt`` repeats the comparison in about 6 minutes of CPU (350 s on 2026-12-23), half of it the 360 ns settling run. All runs below are schematic at tt, seed 1.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Date
     - Closed-loop run
     - Open loop
     - Closed loop
     - Difference
     - CPU of the closed-loop run
   * - 1
     - 2026-12-22
     - a deck of our own (B-source phase integrator on the local Kvco), 50 ps fb edges in both benches, band 4, code 5
     - +14.35 ps, 1.65 uV
     - +14.82 ps, 1.72 uV
     - 0.37 dB
     - not recorded
   * - 2
     - 2026-12-22
     - loop bench's settling run, 360 ns, band 4, code 5
     - +17.38 ps, 1.71 uV, -94.55 dBc
     - +19.20 ps, 2.25 uV, -92.18 dBc
     - 2.37 dB
     - not recorded
   * - 3
     - 2026-12-23
     - as attempt 2 at the current lock point (band 3, vctrl 0.2873 V, code 5, Kvco 5.46 GHz/V)
     - +17.66 ps, 6.414 uV, -83.10 dBc
     - +19.50 ps, 7.847 uV, -81.34 dBc
     - 1.75 dB
     - 145 s
   * - 4
     - 2026-12-23
     - as attempt 3 at the spur bench's tolerances (``--no-loads``)
     - +17.66 ps, 6.414 uV, -83.10 dBc
     - +18.08 ps, 6.479 uV, -83.01 dBc
     - 0.09 dB
     - 187 s
   * - 5
     - 2026-12-23
     - as attempt 4 with the ring and prescaler gate loads (``make spur-settle``)
     - +17.66 ps, 6.414 uV, -83.10 dBc
     - +18.08 ps, 6.375 uV, -83.15 dBc
     - -0.05 dB
     - 194 s
   * - 6
     - 2026-12-23
     - as attempt 5 for 720 ns (``--settle 720e-9``)
     - +17.66 ps, 6.414 uV, -83.10 dBc
     - +18.04 ps, 6.350 uV, -83.18 dBc
     - -0.09 dB
     - 356 s

Attempt 1 was dropped so that the project has one behavioural oscillator. The lock point moved between attempts 2 and 3 because the preset band now follows the logic's counts, and the seed's ripple at 0.287 V is about four times that at 0.41 V. The offsets are fb less ref at half swing, and A1 is the 250 MHz fundamental of vctrl. The open loop takes A1 from the filter current. The closed loop reads it straight over the last cycle, and its reading from the filter current agrees to 0.1%.

Cause
-----

In attempt 3 the closed loop settled 1.8 ps later than the open loop. The per-cycle charge of the settling run crossed zero near +19.4 ps, where the open-loop deck, with its slope of 42.8 uA, moves about +74 aC a cycle. The open-loop reading did not move with any of the deck's settings, in static_offset runs of 11 to 18 s each:

.. list-table::
   :header-rows: 1

   * - Open-loop change
     - Offset
     - A1
   * - none
     - +17.66 ps
     - 6.414 uV
   * - 5 ps maximum step, as the settling run
     - +17.66 ps
     - 6.412 uV
   * - ring and prescaler gate loads left out
     - +17.66 ps
     - 6.517 uV
   * - vctrl at the fit's lock voltage, 0.28763 V
     - +17.65 ps
     - 6.397 uV
   * - chgtol 1e-17 in place of 1e-16
     - +17.64 ps
     - 6.369 uV

The detector's inputs cross half swing within 0.1 ps of the offsets that the open-loop sources are given.

The difference was in the settling run. It runs at ngspice's default charge tolerance (chgtol 1e-14 C), which is above the charges on the devices, so the step is held by its 5 ps maximum rather than by the truncation error, even through the pump's packets: 37 time points in the 170 ps after a reference edge, against 133 (median step 0.93 ps) at chgtol 1e-16. The up and dn packets are about 2 fC each (40 uA over the 38 ps reset overlap and the offset), and an error of 4% in their balance is enough for the 74 aC. The loop settled where the coarsely integrated charge was zero. Setting chgtol 1e-16 alone in a copy of attempt 3's deck gave the same +18.08 ps and 6.47 uV as attempt 4 (175 s).

Fix
---

``spur_settle.py`` runs the settling run at the spur bench's simulator options (chgtol 1e-16, abstol 1e-10, vntol 1e-5). It also adds the ring's V-to-I gate (20 fF on vctrl) and the prescaler's tail gates (10 fF on vbn), which the behavioural source does not draw and the spur bench has. ``--loop-tolerances`` and ``--no-loads`` give back the earlier runs. ``benches/spur.py`` is unchanged, so the spur bench's figures in CI do not move, and the loop bench in CI keeps its own tolerances.

The remaining 0.4 ps is the fb edge. The settling run's fb is a tanh with the counters' 9.2 ps rise, while the open loop has a 12 ps ramp. Given the same tanh edge as a PWL (a scratch static_offset run, 23 s), the open loop reads +18.05 ps, 6.392 uV and -83.12 dBc, which is the 720 ns closed loop within 0.01 ps and 0.06 dB. After 720 ns the closed loop is flat to 0.01 ps over its last 80 cycles, with 0.1 aC in its last cycle, so 360 ns is enough for the comparison (0.04 ps and 0.03 dB from the longer run).
