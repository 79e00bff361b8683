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

A cap of 2.6 ps (the fastest planned period over 50) with chgtol at 1e-15 passed at tt and ss
and failed at ff in band 5 at vctrl = 0.2 V. chgtol at 1e-16 with trtol at 30 failed at ff as
well. Damped trap (``xmu=0.45``) got through one case but moved band 15 by 0.5%, and Gear
integration passed at ff at 483 s of CPU against 331 s for trap, so neither was kept.

The bench now caps the step at 2 ps with chgtol at 1e-15. It passed at ff with 2 ps and with
1.5 ps (331 and 341 s of CPU, development runs of the full bench, schematic).

To shorten the model bench, a 3 ps cap was tried on the transient of the slow bands alone (bands 8
to 15, 50 steps a cycle of band 8 at ff). It stopped at ff with the same "timestep too small ...
node vctrl" 13 ns into the run (2026-12-23, schematic), so both halves keep the 2 ps cap.
