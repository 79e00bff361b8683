Frac bench: a charge run stopped on a time step too small at ff
===============================================================

The first frac bench run at ff stopped in the nominal charge curve (``signoff sim
signoff/gismon.toml frac --corner ff``, 2026-12-23, schematic). ngspice gave "Timestep too
small; time = 7.24917e-08, timestep = 2.5e-23: trouble with node ref" in the pair at
-250 ps, where the fb edge comes 250 ps ahead of the reference edge. The ref node is the
source's 100 ohm into its cwire, a time constant of about 15 fs, and the run used the spur
bench's 20 ps maximum step.

Fix: a charge run that fails is run once more from the same operating point at a 5 ps
maximum step, and the bench prints that it did. The same deck at 5 ps ran through in 60 s
of CPU. A run that fails twice still stops the bench.
