Cases bench: the ff curves are flat at the bottom of the supply
===============================================================

The cases bench (``make cases``, schematic, 2026-12-22) takes every band's curve at 11
points from 0 V to vdd. At tt and ss every band rises over the whole range. At ff every band
is nearly flat between 0 V and the first point at 73.5 mV, where it gains only 0.06 to
3.0 MHz, and band 8 reads 0.33 MHz (50 ppm) lower at 73.5 mV (6.4208 GHz) than at 0 V.
The control devices of the ring are below threshold there, so the curve's true slope is
tiny, and the ring bench counts only four cycles a step, so a step of this size is not
resolved.

The test that every curve rises with vctrl is kept for ff as a listed miss. Nothing that
reads the file needs a rising curve below the tuning window: the edge model interpolates
the curve as it is, and at vctrl = 0 it gives the ring's floor of 4.53 GHz at ff. No fix
has been made yet. Counting more cycles at the lowest points, or dropping the first point
at ff, would be the way to make the test pass.
