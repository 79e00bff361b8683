Spur bench: vctrl read straight overstated the ripple
=====================================================

The first spur bench took A1 straight from vctrl over the second reference cycle of an open-loop run, after taking off the line through the window's ends. Every seed at tt then read 3.0 to 4.7 uV (about -88 dBc), and the nominal circuit 3.6 uV, with little spread between seeds. For seed 1 the same reading gave 3.0 uV, while a closed-loop settle of that seed through a behavioural oscillator gave 1.72 uV (development runs, schematic, tt, code 5).

Two effects had nothing to do with the pump's ripple. The runs started from uic, and the compiled devices' internal nodes started at zero, so the first 0.3 ns put a kick of about 0.3 mV on C2. That charge leaves C2 through the resistor with a time constant of R C1 C2 / (C1 + C2) = 5.2 ns, which is still under way in the second cycle, and a decaying exponential is not a straight line. A net charge a cycle does the same: 150 aC left over from a linear fit across a 40 ps trial span read as 37 uV.

The bench now takes the current into the filter (the change of C1 v(zero) + C2 v(vctrl)) over the second cycle, takes its fundamental, and multiplies it by the filter's impedance at 250 MHz (527 Ohm at tt). Charge moving between C2 and C1 is no current into the filter, and a net charge goes to the mean, not to the fundamental. The offset is also carried to zero charge by up to three short runs, each on the line through the last two. The bench still prints the straight reading beside each seed. With 50 ps fb edges, seed 1 then gave 1.65 uV open-loop against 1.72 uV in a closed-loop deck of our own (0.37 dB). The comparison with the loop bench's settling run is in spur-closed-loop-agreement.

Start from uic
--------------

Reading the current took the start's kick out of the ripple, but the runs still started from uic, and one node kept the start for far longer than the filter. The middle node of the pump's stacked hold switch (``xpump.hold_top_stack``) sits at 0.640 V at the operating point. With the devices' internal nodes at zero it fell to 0.05 V within 50 ps, and only leakage brought it back, through 0.264, 0.399, 0.525 and 0.621 V to 0.639 V by the eleventh cycle. Until then the top hold switch did not leak into the pump's output, so the pump's idle current (14.7 nA at 125 °C) was missing. Each spur run is two cycles long, so every seed was read in that state. At ss, in a twelve-cycle run at the nominal circuit's offset, the charge a cycle moved from +0.4 aC in cycle 1 to +71.1 aC in cycle 11 (spur bench with the row spur_periodic, signoff sim at ss, 2026-12-25). The closed-loop comparison above was made at tt, where the idle current is 0.1 nA, so it could not show this.

The runs now start from the deck's own first point. ``periodic_start`` in benches/spur.py solves a transient's first point (``tran`` without uic) with every node of the bias, pump and filter operating point held by ``.ic`` and the detector's state idle, which gives the detector's nodes and internal nodes that agree with them. Every run then starts from ``.ic`` on all those nodes, also without uic, and solves its own first point at full tolerance. The start point is taken at reltol 1e-3, because at ff (−40 °C) many seeds met NaN in the models at 1e-4. At ss the nominal circuit and seeds 1 and 18 gave the same offset and A1 to four digits with the start at either tolerance. From this start, a 30-cycle run of the nominal circuit at ss at −0.55 ps gives −2.4 aC and 14.21 uV from cycle 2 on, and the same run from uic reaches −2.35 aC and 14.20 uV only after cycle 14. The row spur_periodic holds the nominal circuit's measured cycle against ten cycles later within 5 aC at every corner. It read 0.65 aC at ss, against the 70.8 aC from uic.

In the clean-clone CI run of 9bf2a06 (2026-12-25) the worst seed reads −89.6, −77.2 and −86.5 dBc at tt, ss and ff and the nominal circuit −94.9, −78.4 and −93.1 dBc, against −89.3, −83.4 and −86.4 and −91.9, −88.1 and −92.3 dBc from uic in the run of 6011d99. spur_periodic reads 0.20, 0.06 and 0.27 aC. The same start moved the model bench's largest static offset at ss from 1.34 to 0.77 ps, and the frac bench's fractional spur to −50.4, −49.5 and −46.1 dBc and its jitter to 3.57, 3.45 and 3.38 ps (at tt the screen now picks seed 6, whose pump is 45% stronger than nominal, in place of seed 17). Every row holds at every corner where it held before.
