Divider with seeded mismatch at ss
==================================

``make divider-mismatch`` puts a threshold offset on every FinFET of the prescaler and the converter (20 mV for one fin, scaled by 1/sqrt(nfin), seeds 1 to 8) and runs the divider bench with one feedback period a ratio (schematic, 2026-12-23, commit ae95443). At ss and 8.8 GHz, seeds 2, 3 and 5 divide none of the 13 ratios. At ff and 10 GHz, seed 5 divides 4 of 13 (commit 468a338). Those records are in the history of doc/runs/divider_mismatch_ss.json and divider_mismatch_ff.json, which now hold the runs after the fix.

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

We reran seeds 2, 3 and 5 on the blocks as they were, over 14 ns at ss with the full N sequence, and saved every latch output (schematic, three ngspice runs of about 50 s each). In seeds 2 and 3 the first flip-flop never changes state after 4 ns. Its outputs sit at -180 to -280 mV on xm1 and +180 to +265 mV on the prescaler output, xm2 and xs2 swing each clock without keeping a 0, and the converter output never crosses mid-rail. The converter's 36 mV pair in seed 2 is therefore not the cause, which agrees with the group runs above. In seed 5 the prescaler output reaches only +107 mV on one side against -267 mV on the other, and the converter completes 13 cycles in 10 ns where a divide by 3 or 4 gives 22 to 29. At ff the same seed gets every ratio with S = 0 right and loses three input periods for each unit of S (N = 20 counts 14, N = 22 counts 19), so the divide-by-4 cycles are the ones that break.

Fix
---

The pairs that see the small swing are drawn with twice the fins at the same tail current, and the clock switches and tails keep their sizes, so the splitter's load and the power do not change.

.. list-table::
   :header-rows: 1

   * - Block
     - Devices
     - nfin before
     - nfin after
     - Pair offset sigma (mV)
   * - cml_latch
     - Nsp/Nsn, Nhp/Nhn
     - 5
     - 10
     - 12.6 to 8.9
   * - cml_latch_mc
     - Nsp/Nsn (Q1 pair, half current)
     - 3
     - 6
     - 16.3 to 11.5
   * - cml_latch_mc
     - Nhp/Nhn, Nqp/Nqn
     - 5
     - 10
     - 12.6 to 8.9
   * - cml2cmos
     - Nip/Nin, Npa/Npo
     - 4
     - 8
     - 14.1 to 10.0

Attempts
--------

Every run below is on the schematic, on 2026-12-23. The mismatch runs come from ``make divider-mismatch SEEDS=8`` (JOBS=3 at ss and JOBS=2 at ff) and the records are in doc/runs. The nominal figures before the fix come from the CI run in README.md (ss and ff) and from the x1 column of the wire-load study (tt).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Seeds dividing all 13 at ss (8.8 GHz)
     - Seeds dividing all 13 at ff (10 GHz)
     - CPU (s), ss and ff
   * - 0
     - blocks as on main
     - 5 of 8 (2, 3 and 5 divide none)
     - 7 of 8 (seed 5 divides 4)
     - 1657, 1601
   * - 1
     - fins doubled as in the table above
     - 8 of 8
     - 8 of 8
     - 1563, 1541

Attempt 1 is kept. With it the nominal divider bench still counts all 13 ratios at 8.8 GHz at tt and ss and at 10 GHz at ff, and the ring bench meets every row at tt, ss and ff with every figure within 0.2% of the CI run, since the prescaler's clock inputs are unchanged. The largest move is band_overlap at ss (10.82 to 10.84%).

.. list-table::
   :header-rows: 1

   * - Figure (divider bench)
     - tt, before and after
     - ss, before and after
     - ff, before and after
   * - ratios_correct, ratios_correct_fast
     - 13 and 13
     - 13 and 13
     - 13 and 13
   * - headroom_mv
     - 55.59 and 25.67
     - 40.50 and -1.56
     - 61.59 and 37.95

Note that the held-clock headroom fell by about 42 mV at ss. The least margin is now on a conducting hold-pair device (xm2.nhn in the worst seed at ss, -37.8 mV with mismatch). We read this as the usual trade at a fixed current: twice the fins lower the pair's Vgs and raise its source node, so the pair loses Vds while its Vdsat changes little, and the clock switch and tail below it gain the same amount. The device-level split was not extracted. The hold device then sits just inside triode while it carries the whole tail current. It still steers that current and the divider counts every ratio at both corners, so we leave it, but no row covers headroom and the trade should be looked at again before the pairs grow further.
