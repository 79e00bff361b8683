Logic bench: spread cases one fb edge off after the split's register
===================================================================

Five fractional cases failed on the merged logic (``signoff sim signoff/gismon.toml logic
--corner tt``, 2026-12-23): modulator_full_range, spread_switched_in_lock,
full_range_near_20_and_32, spread_on_integer_channels and reference_loss_while_modulating.
Each reported the launched N differing from model/mash.py at every delay. The cases without
spread passed.

Cause. The P and S split gained a rising-edge register before the falling-edge launch (doc/failures/flow-modulator-adders.rst),
so a count now leaves three fb edges after the word's register instead of two. The
testbench's replay found the first count's delay by search, but took the triangle's phase at
a fixed two edges before it, so with spread on no delay fitted.

Fix. ``tb/modulation.py`` holds that latency as ``LATENCY = 3`` and takes the phase from it.
The rerun gave 0 failures in 32 cases.
