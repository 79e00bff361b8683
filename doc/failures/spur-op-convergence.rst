Spur bench operating point at ff, seed 11
=========================================

After the prescaler's pairs were widened, the lock voltage at ff moved from 0.3238 to 0.3234 V, and the spur bench's operating point for seed 11 at ff stopped converging. ngspice gave up in every step method, with "timestep too small" at the bias generator's reference node (xbias.vsr). The same deck converged at 0.3238 V, and at 0.3234 V with reltol 1e-3 instead of 1e-4, so the circuit has its point and Newton loses it. The whole ``.ci/run`` of commit eb225e1 (2026-12-23) had no spur figure at ff for that reason.

When the operating point fails, the bench now finds a rough one at reltol 1e-3 and refines it at the bench's own tolerances with ``.nodeset`` cards from the rough point, so every figure still comes from a full-tolerance operating point. On the failing deck the refined point differs from the rough one by at most 0.3 mV. The bench prints a line for each seed that needed it. Seed 11 at ff then reads +0.24 ps and -98.4 dBc (``signoff sim ... spur --corner ff``, 2026-12-23, 32.6 s of CPU for that seed).
