Cases bench: band 8 falls at the bottom of the supply at ff
===========================================================

The cases bench (``make cases``, schematic, 2026-12-22) takes every band's curve at 11
points from 0 V to vdd in one ring transient. At tt and ss every band rises over the whole
range. At ff the bands are nearly flat between 0 V and the first point at 73.5 mV, and
band 8 reads 0.33 MHz lower at 73.5 mV (6.4208 GHz) than at 0 V (6.4211 GHz).

The cause is the order of the ring transient, not the ring. The sweep runs up and down in
turn, so every even band starts at 0 V straight after a band change, with only two periods
to settle. A scratch run of the same steps at ff (band 7 at 0 V, then band 8 at 0, 73.5 mV,
0 and 73.5 mV) read 6.4215, 6.4214, 6.4188 and 6.4207 GHz for band 8. Reached from 73.5 mV,
the 0 V point is 2.7 MHz lower than straight after the band change, and the settled curve
rises by about 2 MHz over the first step. The even bands all show the smaller gain over
that step (0.06 to 2.0 MHz, against 1.5 to 3.0 MHz for the odd bands). Inside the tuning
window the same error of a few MHz is hidden by a slope of several GHz/V.

The test that every curve rises is kept for ff as a listed miss. Nothing that reads the
file needs a rising curve below the tuning window, because the edge model interpolates the
curve as it is. No fix has been made yet. A longer wait after a band change in the ring
transient would remove the error, at some CPU in every bench that takes the curves.

Test inputs of the FinFET V-to-I ring
-------------------------------------

``make cases CORNER=ff`` on the merged ring (2026-12-23, commit 0b40e2a, schematic) gives curves that rise by at least 0.40 MHz a step in every band, so the case that listed this miss now passes and is an ordinary case again.
