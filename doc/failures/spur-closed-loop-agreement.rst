Spur bench against the loop bench's settling run
================================================

The spur bench's open-loop reading of one seed must agree within 1 dB with a closed-loop settle of the same seed. Seed 1 at tt (band 4, code 5, local Kvco 5.48 GHz/V) was run both ways on 2026-12-22, schematic, with the same mismatch draws (``benches/spur_settle.py``, which runs the loop bench's settling run on a netlist from ``model/mismatch.py``).

.. list-table::
   :header-rows: 1

   * - Run
     - fb edge
     - Offset
     - A1
     - Spur
   * - Spur bench, open loop
     - 12 ps ramp
     - +17.38 ps
     - 1.71 uV
     - -94.55 dBc
   * - Loop bench settling run, 360 ns from +17.38 ps
     - counters' 9 ps (tanh)
     - +19.20 ps
     - 2.25 uV
     - -92.18 dBc

The two differ by 2.37 dB, so the agreement is not met. The settling run moves away from the open-loop offset and settles 1.8 ps later, still drifting by about 0.05 ps every ten cycles on the R C1 tail, with 2.7 aC left in its last cycle. In the open-loop deck the charge a cycle at +19.17 ps is +62 aC, and it holds steady to 0.2 aC over 58 cycles at +17.39 ps, so the pump reaches its periodic state within the bench's two cycles. The pump's node voltages at the end of the settling run match the open-loop operating point to 0.2 mV. Giving the open-loop fb the settling run's tanh edge moves its zero only to +17.76 ps.

A first closed-loop deck of our own (a B-source phase integrator on the local Kvco, fb from a tanh of the phase, both benches with 50 ps fb edges) settled at +14.82 ps against +14.35 ps open-loop, with 1.72 against 1.65 uV (0.37 dB). That deck was replaced by the loop bench's settling run, so that the project has one behavioural oscillator.

The cause of the 1.8 ps shift has not been found. The remaining differences between the two decks are the settling run's divider delay term in the fb phase, its start from uic with a 20 ns quiet time, and the loads that the spur bench adds on vctrl (the ring's V-to-I gate, 20 fF) and vbn. Both spurs are more than 50 dB under the row.
