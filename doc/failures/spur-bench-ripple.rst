Spur bench: vctrl read straight overstated the ripple
=====================================================

The first spur bench took A1 straight from vctrl over the second reference cycle of an open-loop run, after taking off the line through the window's ends. Every seed at tt then read 3.0 to 4.7 uV (about -88 dBc), and the nominal circuit 3.6 uV, with little spread between seeds. For seed 1 the same reading gave 3.0 uV, while a closed-loop settle of that seed through a behavioural oscillator gave 1.72 uV (development runs, schematic, tt, code 5).

Two effects had nothing to do with the pump's ripple. The runs start from uic, and the compiled devices' internal nodes start at zero, so the first 0.3 ns put a kick of about 0.3 mV on C2. That charge leaves C2 through the resistor with a time constant of R C1 C2 / (C1 + C2) = 5.2 ns, which is still under way in the second cycle, and a decaying exponential is not a straight line. A net charge a cycle does the same: 150 aC left over from a linear fit across a 40 ps trial span read as 37 uV.

The bench now takes the current into the filter (the change of C1 v(zero) + C2 v(vctrl)) over the second cycle, takes its fundamental, and multiplies it by the filter's impedance at 250 MHz (527 Ohm at tt). Charge moving between C2 and C1 is no current into the filter, and a net charge goes to the mean, not to the fundamental. The offset is also carried to zero charge by up to three short runs, each on the line through the last two. The bench still prints the straight reading beside each seed. With 50 ps fb edges, seed 1 then gave 1.65 uV open-loop against 1.72 uV in a closed-loop deck of our own (0.37 dB). The comparison with the loop bench's settling run is in spur-closed-loop-agreement.
