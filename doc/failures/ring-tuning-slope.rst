Ring: tuning slope bent over at the top of the window
=====================================================

The first cuts starved the ring lightly. Each stage had 320-fin inverters at 70 to 80 nm,
controlled tails of 200 fins and fixed legs of 80 to 120 fins, so the inverters set most of
the current, and the tails were mirrored from a 128-fin V-to-I on 1.25 kOhm. In development
runs of the ring bench (schematic) the curves flattened towards the top of the window. At
ss the last of the four segments of band 0 had 0.6 of the band's mean slope and
kvco_ratio was 1.24. Two effects added up. Tails in triode matter less and less as they get
stronger, and the diode voltages on ``pbias`` and ``nbias`` grow more slowly than their
current. At the top of the window at ss the V-to-I transistor also ran out of headroom,
with 68 mV across it (DC sweep, schematic).

A 16-fin V-to-I, whose own curvature offsets the ring's, made the curves S-shaped. That
gave 1.10 at ss but 1.16 at ff, where the device sits near threshold at -40 C.

The fix lets the tails set the current. The inverters are 640 fins at 40 nm, the tails
320 fins and the fixed legs 100 fins, with a 256-fin V-to-I on 1.7 kOhm, 64-fin diodes and
a standing current of about 60 uA in the bias branch. The ring bench now gives kvco_ratio
1.05 at tt and ss and 1.06 at ff. The ring is therefore starved harder than planned, and
the tails' flicker noise will weigh more in the phase noise estimate.
