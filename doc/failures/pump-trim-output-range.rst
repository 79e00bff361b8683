Pump trim amplifier output range
================================

The first trim amplifier was two five-transistor amplifiers in parallel, an NMOS-input and a PMOS-input one with their outputs tied, so that one pair works at each end of the tuning window. The output (the source bias, about 0.44 V at tt) sits above the PMOS pair's common source when out is low, so the PMOS half's output device went into triode (52 mV across it at out = 0.35 V in the tt operating point) and the amplifier lost its gain toward out = 0.2 V, which is where only the PMOS half is on.

Fix: both input pairs now fold into one output branch through mirrors (a symmetrical amplifier), so the output devices see the same voltage whatever out is. The replica then sits within 1 to 3 mV of out over 0.2 V to vdd - 0.2 V at tt, ss and ff (DC operating points of the pump alone).
