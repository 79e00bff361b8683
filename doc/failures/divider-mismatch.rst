Divider with seeded mismatch at ss
==================================

``make divider-mismatch`` puts a threshold offset on every FinFET of the prescaler and the converter (20 mV for one fin, scaled by 1/sqrt(nfin), seeds 1 to 8) and runs the divider bench with one feedback period a ratio (schematic, 2026-12-23, commit ae95443). At ss and 8.8 GHz, seeds 2, 3 and 5 divide none of the 13 ratios. At ff and 10 GHz, seed 5 divides 4 of 13 (commit 468a338). The records are in doc/runs/divider_mismatch_ss.json and divider_mismatch_ff.json.

Scratch runs at ss with N = 20 over 15 ns kept one group's offsets and set every other offset to zero. With no offsets the divider counts 20. For seeds 2 and 3 the offsets of the modulus latch (xm2) alone are enough to stop it, and for seed 5 those of the first master latch (xm1) alone make it count 38.

.. list-table::
   :header-rows: 1

   * - Seed
     - Offsets kept
     - Result at N = 20
   * - 2
     - none
     - 20
   * - 2
     - converter, xm1, xs1 or xs2 alone
     - 20
   * - 2
     - xm2 alone
     - stuck, mc high, no fb edge
   * - 2
     - xm2 at half size
     - 20
   * - 2
     - xm2's pairs alone, or its switches and feedback devices alone
     - 20
   * - 3
     - xm2 alone
     - stuck, as seed 2
   * - 5
     - xm2 alone
     - 20
   * - 5
     - xm1 alone
     - 38

In the stuck state of seed 2, xm2 samples Q1 with its half swing (-120 mV) and then regenerates the opposite sign (+223 mV) in every hold phase. Q2 toggles at the clock rate with a reduced swing, xm1 reads the same value every cycle, and Q1 and the counters' clock stop. No single pair of xm2 causes it. The sum of its offsets (sample pair 8.4 mV, hold pair 18.9 mV, Q2 pair 11.7 mV for seed 2) is enough against the half swing that the sample level leaves for the hold pair. Seed 5 carries a 43.7 mV offset on xm1's hold pair, the largest of the 16 seeds, and this was not traced further.

Proposed fix (not made, since blocks/ is not ours to change here): give the modulus latch's sample level a full swing before the hold pair takes over, or widen xm2's pairs and xm1's hold pair about four times to halve their offset sigma, and rerun ``make divider-mismatch`` at ss and ff.
