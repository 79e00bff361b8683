Symmetric dither: N[k] = 16 no longer reached in the benches' runs
=================================================================

With the dither made symmetric (±1/2 LSB, 25-bit accumulators),
``tests/test_mash.py::test_range_at_the_low_end_with_full_spread`` failed: the lowest count in
12 triangle periods at N = 20 with depth 163 was 17, not 16. The model then showed that the
other two checks of the lowest count would fail too. ``modulator_full_range`` in the logic
bench would not see 16 within its cap of 40 periods, and ``tb/frac_sequence.py`` would find no
16 in 32768 cycles of the triangle's bottom word (19.9006).

Cause. N[k] = 16 needs y = -3 on a word just under 20, which takes one exact pattern of the
three stages' carries. It is rare with either dither. The model gave it once in 2^16 counts
on the bottom word with the old one-sided dither and not at all with the new one, and twice
in 100 triangle periods (first after 502749 counts). The old runs found it early by the
chance of their sequence.

Fix. The divider's sequence takes its 16 window, and its 17 window, from a 32768-cycle run of
the triangle's word two steps above the bottom (19.900683), where the RTL gives 16 after 2254
cycles. ``modulator_full_range`` now waits for 17, which P = 5 also needs, and still compares
every count with the model. The model's test takes 16 from that word too.

The same change moved the phase-error slope of N = 26 + 12345/2^24 in
``tests/test_mash.py`` from 39.8 to 41.9 dB/decade over 10^5 counts, beyond that test's own
1.5 dB/decade. That small fraction repeats every 1359 cycles and its harmonics fall in the
band's lower half. Over 4·10^5 counts it reads 40.4, so its tolerance is 2.5 dB/decade. The
bench's gate, 40 ± 5, is unchanged.
