PFD operating point
===================

A deck that starts from a DC operating point with the PFD in it fails gmin stepping and only converges by source stepping, because both flip-flops are bistable with their clocks low. The project's runner reads "gmin stepping failed" as an error. Benches that hold the PFD must start with uic (the runner's default). From uic both states start set, so the reset clears them within the first 100 ps.

The pump's reference node and trim loop then need about 20 ns from zero to settle (ss), so transient measurements begin after a 30 ns start.
