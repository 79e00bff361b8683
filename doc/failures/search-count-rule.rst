Band search: the model's band choice did not follow the logic's counts
======================================================================

The loop, spur and model benches chose their preset band with ``model/search.py``, which
compared band frequencies at vdd/2 with the target. The logic compares whole counts of fb
edges over 128 reference cycles. Near a tie the two disagree. At tt with N = 32 band 3 runs
8.354 GHz and band 4 7.658 GHz at vdd/2 (cases bench, schematic, 2026-12-22), so band 4 is
nearer in frequency (4.3% against 4.4%), but band 3 counts 133.7 and reads 133 while band 4
reads 122, and the logic keeps band 3. The logic bench's cold start at N = 32 found band 3
while the loop bench had locked on band 4.

``choose_band()`` now takes the floor of each band's count over 128 cycles and applies the
logic's rule to the counts (a bit kept at 128 or more, the neighbour taken only when strictly
nearer 128). The logic may read one count more, depending on the divider's phase, so the
logic bench accepts any band that the counts allow and checks that it reaches the target
inside the tuning window. At tt the preset for N = 32 moved from band 4 at 0.412 V to band 3
at 0.287 V. The loop bench at tt then gave 3.83 ps of phase error, a 209.3 ps step, 2.56% of
agreement with the model, 8.0012 GHz and 3.09 mW, and the spur bench -83.1 dBc (development
runs, schematic, 2026-12-22). ss and ff kept their bands.
