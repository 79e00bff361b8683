Pump trim loop start-up
=======================

The trim loop was first compensated by a 2 pF capacitor from the source bias (trim) to ground. With 4 uA tails the amplifier slews that node at about 1 mV/ns, so the source bias needed some 400 ns to come up, longer than the 64 reference cycles the sequencer gives the bias. Both nodes of the loop (trim and replica) are high impedance, so a large capacitor on either one alone also leaves the second pole close to the crossover.

Fix: a 200 fF Miller capacitor from replica to trim, across the replica source. It splits the two poles, and the loop now settles within about 20 ns of the reference current at ss (transient from zero at ss, out = 0.2 V). A 1 pF capacitor from trim to vdd on top of it slowed the start-up to more than 60 ns and was dropped.
