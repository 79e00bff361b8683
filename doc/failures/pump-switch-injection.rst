Pump steering switch charge
===========================

With 90-fin steering switches the net charge at zero phase error ran from +0.64 fC at code 1 to -0.59 fC at code 15 at tt. Runs with one pair of switches held still split this into a part that does not depend on the code, about +0.35 fC from each pair, and a part proportional to the current, because the UP current was on about 11 ps less than the DN current. The fixed part is channel charge that goes to out when a switch turns off but is drawn partly from the shared source node when it turns on, so it scales with the switch width and with the skew between a switch and its complement. The UP pair lost time because both devices of a pair are off at a mid-rail crossing: the source node swung by about 100 mV and kicked the source bias. With one switch pair a bit, removing the unused bits' switches brought code 1 to -0.02 fC, and one shared pair of the same total width gave the same +0.64 fC as before, so the charge follows the switch width rather than the floating nodes of unused bits.

Fix: switches of 45 fins, a weak cross-coupled pair behind each PFD output pair to align the true and complement crossings, and make-before-break drivers (up and upb fall fast and rise slowly, dn and dnb rise fast and fall slowly). The net charge at zero phase error is now within about +0.3 to -0.3 fC from code 1 to code 15 at tt, ss and ff.
