Noise bench: the pump's operating point at ss, 0.665 V, -40 C
=============================================================

The model bench at the slow and cold crossing (``signoff sim signoff/gismon.toml model
--corner ss --at temp=-40 --at vdd=0.665``, 2026-12-23) stopped in the pump's noise run:
ngspice found no operating point for the bias block and pump with UP and DN on and the
output held at the lock voltage. Dynamic and true gmin stepping, source stepping and the
transient operating point all stopped on the bias block's vsr.

Cause: the noise bench puts a 1 TOhm shunt on every node (``.options rshunt``), which helps
the held ring decks find their operating points at ss and ff. With it the pump's deck fails
at that crossing. A transient of the same deck from zero settles there (vsr 0.4275 V, vbn
0.361 V), and the same deck without the shunt finds that operating point directly.

Fix: the pump's noise deck runs without the shunt (``benches/noise.py``, ``pump_noise``).
At tt, ss and ff its three operating points give the CI run's currents within 0.02%
(decks of the CI run's model bench, rerun by hand without the shunt). The rerun at the
crossing met every model row, with rj_ps 1.70 ps (doc/design_notes.rst, Model bench at the
temperature crossings).
