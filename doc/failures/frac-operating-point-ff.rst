Frac bench: mismatch seeds with no operating point at ff
=======================================================

The frac bench's charge screen at ff stopped twice on a seed's operating point
(``signoff sim signoff/gismon.toml frac --corner ff``, schematic, 2026-12-23). Seed 4 left
gmin stepping stuck on the bias loop at reltol 1e-4 even from the rough point at 1e-3. Seed
16 then failed the same way from the nominal circuit's nodes ("Timestep too small; trouble
with node xbias.vsr"), while its rough op had converged.

Cause. The bias replica's loop is stiff at ff, and Newton at the full tolerance does not
settle on it for some threshold draws. The circuit has a point there: the rough op finds it.

Fix. A seed whose op fails is run again from the nominal circuit's nodes, and if that fails
too its transient starts from the rough op (reltol 1e-3) taken with those nodes as a
nodeset. The bench prints which start each seed got. The same op deck at reltol 1e-3
converged for seed 16 on its own.

What is left open. Seed 16 only enters the screen of four offsets that picks the worst seed,
and seed 12 was picked at ff in both CI runs. A bend read from the rough start may still be
off by how far the first pairs of cycles settle. That has not been measured at ff, so seed
16's screen is the least certain of the twenty.
