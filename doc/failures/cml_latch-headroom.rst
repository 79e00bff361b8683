CML latch: tails in triode at the slow corner
=============================================

The first sizing ran 46 uA a latch at ss (4 kOhm loads) through six-fin clock switches.
Each switch then dropped about 60 mV, and the divider bench's held-clock run at ss showed
the tails 3 mV over Vdsat and the modulus branch's tail, which sits under two switches,
31 mV below it (schematic). The pairs had 60 mV to spare, so the stack was unbalanced
rather than too tall.

The fix lowers the current to 31 uA at ss (6 kOhm loads) with eight-fin clock switches and
twelve-fin switches in the modulus stack, so each switch drops 22 to 34 mV, and draws the
pairs with five fins. The same run then gave at least 40 mV over Vdsat on every conducting
pair and tail, and 58 mV on the modulus branch's tail (40.5 mV at ss in the nominal divider
bench).

That margin did not last. Doubling the pairs to ten fins for matching took the least margin
at ss to -1.56 mV (doc/failures/divider-mismatch.rst), because a conducting pair device has
its gate at vdd and its drain one swing below, so its Vds is its Vgs less the swing, and the
wider pair has less Vgs. The bias replica still copied the five-fin pair, which added 11 mV
of swing (doc/failures/bias-replica-fins.rst). The design of today has sram pairs at twenty
fins, rvt tails at 32 fins and a replica that copies them. The least margins from the
divider bench (``signoff sim signoff/gismon.toml divider``, schematic, commit 6e6cd25,
2026-12-23) are 57.2 mV at ss and 107.4 mV at ff, on a hold-pair device in both, and the
headroom row holds them at 0 mV or more. With the passives against the transistors at ss the
modulus branch's tail is the least, at 16.1 mV (held-clock deck alone, same blocks).
