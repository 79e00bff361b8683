Divider sequence: N = 16 comes only between repeats
===================================================

The divider bench's fractional sequence was first picked as two windows of 16 cycles, one on
N = 20 at full down-spread (19.904 with the depth at its reset value of 157) and one on
32 - 2^-8, each the first window in which N changes every cycle and reaches the run's extreme.
No window of the first run held N = 16. Over 2^18 cycles of ``rtl/modulator.sv`` in Icarus
(dither on) that word gave N = 16 twice, at cycles 175230 and 200903, and with the deepest
accepted depth (163, 19.9006) four times, the first at cycle 11594. Every time it came as
19 19 23 16 23 19 19, so the longest window through 16 that changes N every cycle is five
cycles long.

The sequence is now four windows of three runs, joined where N changes:
19 23 16 23 19 from the deepest spread on N = 20, eleven more cycles of that run holding 17,
four cycles of 25.5 + 2^-8 holding P = 8, and twelve cycles of 32 - 2^-8 holding 35.
``tb/frac_sequence.py`` picks them from a 32768-cycle run of each word every time the bench
runs, and fails if a window cannot be found or the joined sequence misses 16, 35, a value of
P from 5 to 11 or a change of N at any step.
