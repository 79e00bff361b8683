Ring: bank switch resistance bent the middle bands at ss
========================================================

With 12 fins for every 18 fF unit, the switches of the capacitor bank hid part of each
unit while the edges were fast and showed all of it once the edges slowed down. The bank
then acted less as vctrl raised the frequency, which added to the tuning, most of all at
ss where the switches are weakest. In a six-band development run (schematic) bands 7 and 8
spanned 35 to 37% at ss instead of about 20%, the step between them was about 10%, and
their kvco_ratio was 1.16 and 1.17.

The fix gives the switches one fin per fF (19 fins for the 19 fF unit). The same six bands
then spanned 16 to 21% at ss, and kvco_ratio was at most 1.06 at all three corners. The
step between bands 0 and 1 at tt grew from about 3% to 8%, which the band spans cover.
