PFD: the first replica line did not track the band
==================================================

A line of 18 replica stages, each the ring's stage at one twentieth, gave 4.06 periods in
band 0 and 3.33 in band 15 at tt, and about the same at ss and ff (a trial deck with the
ring and the line side by side). Fitted against the ring's period, the line was
2.97 T + 113 ps. The band-dependent part was right, but every stage carried about 6 ps that
the ring does not have, mostly the fixed wire load (``cwire``) on four small nodes a stage.

The line now has four stages, each behind a dummy gate load of 84 fins a side and with a
bank at about one fifth of the ring's, so that a stage is about four ring stages slow.
Fewer nodes carry less fixed wire load, and the dummy load and the bank set the fixed and
band parts separately. That left a hump in the middle bands at ss (3.23 periods in band 4 against 2.85
in band 0), because the ring's bank switches hide part of their capacitance on its fast
edges and the replica's, at one fin per fF on edges three times slower, hid less. The
replica's switches now have a third of the ring's fins per fF, which brought band 4 at ss
to 3.06 periods.
