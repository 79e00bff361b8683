Loop bench: the settling run fails to converge above a 5 ps step
================================================================

The settling run was first set to a 50 ps maximum step, since its behavioural fb source has no 8 GHz waveform. At 50, 20 and 10 ps ngspice stopped with "timestep too small" on the detector's first edge, at the first fb edge or the first reference edge (tt, development runs of the settling deck, schematic detector, pump, filter and bias). The failure stayed when the fb edge was slowed to about 300 ps, with Gear integration, with ``itl4=100``, with ``xmu=0.1`` and with a 10 fF capacitor on ``ref``, so it comes from the detector's devices switching within one long step and not from the source. Once one Newton solve fails, every shorter step fails too, down to 1e-23 s.

Fix: the settling run keeps a 5 ps maximum step, five times the old 1 ps. At tt it takes 76,600 time points and 144 to 167 s of CPU for 20 ns of quiet start and 360 ns after the step. That is six to seven times less than the 2.6 s a nanosecond of the first loop's behavioural trial, and it misses the 2-minute target.
