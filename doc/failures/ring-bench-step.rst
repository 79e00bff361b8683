Ring bench: "timestep too small" with the converter as load
===========================================================

The one-transient ring bench was first tried with the time step left to the truncation error
control, so that the slow bands could take longer steps than the fast ones (ngspice holds one
maximum step for a transient). With a cap of 5 to 8 ps and chgtol at 1e-14 or 1e-15, ngspice
stopped with "Timestep too small ... trouble with node vctrl" in band 15, at vctrl = 0.6 and
0.7 V and in one run also at 0 and 0.35 V (development runs at tt, schematic, bands 0 and 15).
The same deck ran to the end without the cml2cmos converter, and with chgtol at 1e-16, which
brings the charge of small nodes under the truncation control. We take it to be trap ringing on
the converter's small internal nodes (a singular-matrix warning named the internal drain of its
input device), and vctrl is only where Newton gave up.

Damped trap (``xmu=0.45``) also got through one case, but it moved band 15 by 0.5%, so it was
not used. The bench now caps the step at the fastest planned band's period over 50 (2.6 ps),
never above 3 ps, with chgtol at 1e-15. No run at that cap has failed, at tt, ss or ff.
