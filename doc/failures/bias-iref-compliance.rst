Bias: reference output drooped near the top of its range
========================================================

With 8 fins at 100 nm the PMOS that delivers ``iref`` gave 6.7 uA at 0.15 V and 6.0 uA at
vdd - 0.2 V at ss, a 10% droop (DC sweep of a source on ``iref``, schematic). At 125 C its
Vdsat was close to the 0.2 V left across it at the top of the range.

The fix draws the three reference PMOS with three times the fins at the same current,
which lowers Vdsat. The same sweep now gives 6.71 uA to 6.2 uA at ss, and 8.38 uA to
7.82 uA at tt.
