Block bench operating point
===========================

The pump currents were first taken from DC sweeps of a source on ``out``, one sweep for each code and direction, with the code and switch inputs changed by ``alter``. At tt and at ss (125 C) every sweep converged, though each operating point needed gmin stepping. At ff (-40 C) and at ss process at -40 C, 17 of the 30 operating points failed: dynamic gmin, true gmin and source stepping failed in turn, the transient operating point stopped on too small a time step at the bias's ``vsr`` node, and the trim node came out NaN. A ``.nodeset`` of every pump and bias node from a settled transient and ``rshunt = 1e12`` did not help.

Long transients from ``uic`` hit a second limit on the same node. ``vsr`` sits between 50 kOhm and 10 kOhm with only its 0.15 fF wire load and one gate, so its time constant is a few femtoseconds. With a maximum step of 200 ps (pump bank) or 2 ns (hold run), trap integration stopped on too small a time step within the first nanosecond at some corners (tt for the hold run, ff with the passives against the transistors for the pump bank).

Fix: the pump currents come from one transient with a bias and pump for each code and direction, the outputs on one source held at each voltage in turn for 12 ns after a 40 ns start, at a 50 ps maximum step. Each sample must have moved by less than 0.2% in the 2 ns before it. At tt these agree with the DC sweeps within 0.1% (code 15 UP at 0.35 V: 122.20 uA against 122.19 uA). The hold run uses gear integration at its 2 ns step, and takes the hold's Thevenin source from a third pump whose output is held at vdd/2 - 20 mV, vdd/2 and vdd/2 + 20 mV (tt: 1122.2 Ohm and 0.35118 V, as from the DC sweep). The reset bench keeps trap at a 2 ps maximum step, since 5 ps failed the same way at ff.
