Fractional rows: counts cut short when P and S were applied mid-count
=====================================================================

The first spread run of the fractional cold start (N = 31.501953125, spread on, blocks_tt.json)
read the top of the spread 8062 ppm below the set frequency, and the output averaged 31.11
cycles a reference period against the 31.43 that the word and the triangle give. The harness
then applied the logic's p and s at the next rising edge of either clock with ``set_n()``. In
lock the reference edge often came just before the divider's crossing, so the N launched for
the next count reached the count still under way. Where it was smaller than the cycles already
counted, the divider fired at once, and about one count in three was cut to 30.

The closed loop now runs with ``launch=True``. The model stops at every fall of fb, reads p
and s there and hands them to ``set_next_n()``, so every count takes the N present at its own
reload, as the counters do. The same run then gave a down-spread of 4795 ppm at 30.525 kHz with
the top 7.9 ppm below the set frequency (Icarus around the model, 2026-12-23).
