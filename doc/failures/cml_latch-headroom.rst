CML latch: tails in triode at the slow corner
=============================================

The first sizing ran 46 uA a latch at ss (4 kOhm loads) through six-fin clock switches.
Each switch then dropped about 60 mV, and the divider bench's held-clock run at ss showed
the tails 3 mV over Vdsat and the modulus branch's tail, which sits under two switches,
31 mV below it (schematic). The pairs had 60 mV to spare, so the stack was unbalanced
rather than too tall.

The fix lowers the current to 31 uA at ss (6 kOhm loads) with eight-fin clock switches and
twelve-fin switches in the modulus stack, so each switch drops 22 to 34 mV, and draws the
pairs with five fins. The same run now gives at least 40 mV over Vdsat on every conducting
pair and tail, and 58 mV on the modulus branch's tail.
