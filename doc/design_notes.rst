Design notes
============

These notes follow the first closed loop from behavioural blocks to transistors. Every figure names the run that made it. "Schematic" means the hand-written netlists with ``{cwire}`` on every net. No block is drawn on ASAP7, and no figure here comes from a model of the loop, which is not built yet.

Loop parameters
---------------

The loop filter is R = 4.5 kOhm in series with C1 = 30 pF, with C2 = 1.2 pF across them. The pump runs 8 uA a code step, and the code comes from the local Kvco at the lock point, so that Icp times Kvco over N stays near 56 uA times 4 GHz/V over 32. A hand calculation of the continuous-time loop, with half a reference period of delay for the detector's sampling, gives a closed-loop bandwidth of 7.5 MHz and 64 degrees of phase margin at that product (a short numpy script, not kept). The zero at a fifth of the crossover leaves a slow tail in the phase-step response with a time constant near R times C1 (135 ns), which sets how long the transistor run must be.

Behavioural loop first
----------------------

The loop bench was first closed on behavioural blocks in ngspice (an XSPICE detector and divider, a B-source pump and a phase-integrating oscillator of 4 GHz/V), and the transistor blocks were then swapped in one at a time. Each line is one run at tt with a 205 ps phase step. These decks were kept outside the repository, since the loop fits the specification's one-run form.

.. list-table::
   :header-rows: 1

   * - Step
     - Blocks on transistors
     - Result
   * - 0
     - none (ideal R and C)
     - Locked. The error overshoots to +33 ps near 120 ns and then decays with the R C1 tail, 7.6 ps over the last ten cycles at 360 ns, static offset 1.5 ps.
   * - 1
     - loop_filter
     - Locked, 3.9 ps over the last ten cycles at 440 ns.
   * - 2
     - loop_filter, pfd, pump (ideal 8 uA into iref)
     - Locked, within 10 ps after 46 cycles (184 ns), static offset -5.1 ps. 1160 s of CPU for 440 ns, which showed that the run length had to come down to about 260 ns.
   * - 3
     - every block
     - See the transistor loop below.

Transistor loop
---------------

The whole synthesizer locks at every corner from its preset (run of ``.ci/run`` on 2026-12-22, loop bench, schematic). The error overshoots to between +21 and +36 ps near 120 ns and then decays with the R C1 tail, which is why the run lasts 360 ns after the step. A first run of 260 ns left tt at 13.1 ps over its last ten cycles, still on that tail.

.. list-table::
   :header-rows: 1

   * - Corner
     - Preset (band, vctrl, local Kvco, code)
     - Largest error, last ten cycles
     - Last above 10 ps
     - fout
     - Power
   * - tt
     - 4, 0.412 V, 5.49 GHz/V, 5
     - 4.33 ps
     - 244 ns after the step
     - 8.0003 GHz
     - 3.37 mW
   * - ss
     - 1, 0.306 V, 5.89 GHz/V, 5
     - 2.95 ps
     - 216 ns
     - 8.0003 GHz
     - 2.26 mW
   * - ff
     - 6, 0.323 V, 4.76 GHz/V, 6
     - 1.22 ps
     - 216 ns
     - 8.0001 GHz
     - 4.61 mW

Power is far under the 13 mW budget because the ring draws 2.5 mW at 8 GHz at tt rather than the 6 mW planned, and the prescaler and converter 0.2 mW rather than 3 mW. The ring's share can grow when the jitter estimate asks for it.

Over the last 40 ns the control voltage moves by 0.37 mV peak to peak at tt (0.31 mV at ss, 0.39 mV at ff), at the reference rate. It is not judged here. The spur bench, with mismatch, will.

Loop bench method
-----------------

The loop bench measures the ring at the corner first (``benches/ring.py``, the same deck and loads as the ring bench). It searches the band at vdd/2 as the logic will, with four binary steps and a comparison with the neighbour, then interpolates vctrl for 8 GHz on seven points of that band and takes the local slope for the pump code. The whole synthesizer (``blocks/gismon.spice``) then starts from that band, code and vctrl (``.ic`` on both filter nodes), with P = 10 and S = 2.

The counters and the detector start from an arbitrary state, and fb can rise right after time zero. A 1 ns run with the reference held low shows whether that left DN set, and a lone reference pulse at 1 ns then clears it. A 16 ns run with the same reference finds the first counted fb edge. Nothing before that edge depends on the reference, so the 250 MHz reference can start exactly 205 ps after it, and the detector sees fb leading by that step at its first compared edge. The main run then lasts 260 ns after the step.

The phase error is taken between the detector's inputs (``ref`` after its 100 Ohm source resistance, and ``fb``) at half swing on rising edges, pairing each reference edge with the nearest fb edge. ``phase_error_ps`` is the largest magnitude over the last ten reference cycles, ``fout_ghz`` the mean frequency of ``clkout`` over the same window, ``power_mw`` the mean power from the IP's supply there (the serializer's input inverter has its own supply), and ``dj_pp_ps`` the peak-to-peak deviation of ``clkout`` rising edges from a straight-line fit over that window. ngspice's devices are silent in transient, so ``dj_pp_ps`` is deterministic jitter (reference feedthrough, divider and supply coupling), never random jitter.

Crossing corners
----------------

Only some blocks were run at the crossings so far, by hand outside CI. The ring bench at ss process, 0.665 V and -40 C gave fmin 2.63 GHz, fmax 11.10 GHz, least overlap 8.6%, kvco_ratio 1.096 and floor 2.56 GHz. At ff process, 0.665 V and 125 C it gave 3.93 GHz, 10.98 GHz, 10.1%, 1.037 and 3.60 GHz. Every ring row holds at both. The counters divided correctly over every P and S at ss process and -40 C, and at ff process, 125 C and 0.665 V with a 3.33 GHz clock (development deck, schematic). The prescaler, pump, detector and bias have not been run at the crossings, and no block has been run with the passives against the transistors. That stays on the pending list.

CPU time
--------

The loop bench's transistor run took 2496 s of CPU at tt, 2443 s at ss and 2603 s at ff in the same run of ``.ci/run``, with the three corners and the other benches sharing 8 cores (ngspice's transient time from its log, printed as ``loop_cpu_s``). The ring runs that choose the preset and the two short opening runs add about 4 minutes of wall time a corner (from 04:39 to 04:43 at tt, by the file times of that run). Every corner therefore takes over 30 minutes, and by the specification the two-run form (a settling run with behavioural oscillator and dividers fitted at the corner, and ten transistor cycles started in lock) may take its place. That choice is left to the next review, and the whole transistor run stays in CI until then.

The run is about 370 ns at a 1 ps maximum step (368,000 time points at tt) with 472 FinFETs, at 3.3 Newton iterations a point. In their development runs the ring bench took 4 to 7 minutes of CPU a corner and the divider bench about 6, more than the 3 and 4 minutes planned.
