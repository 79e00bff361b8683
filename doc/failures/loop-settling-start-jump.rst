Loop bench: vctrl jumps at the start of the settling run
========================================================

With the ring's V-to-I device and the prescaler's tails copied into the settling run as loads, the step that the detector saw at ss grew from 207.6 to 222.1 ps, and at tt from 209 to 220.8 ps (loop bench, schematic, 2026-12-23, development runs on commit c267001's parent with the loads in place). The first fb edge still came within the bench's 20 ps check, so the run passed, but the preset was no longer the lock point that the model starts from.

Cause
-----

The run starts with ``uic`` and no operating point, because ngspice's operating point fails with the detector in the deck. Every device then starts with no charge and takes its charge in the first picoseconds. The V-to-I copy has its drain on vdd, and its gate charge comes out of vctrl, so vctrl rose from 0.30667 V to 0.31017 V within 100 ps at ss (3.5 mV, against 0.4 mV for the pump and bias alone). The fb source integrates the ring's frequency from vctrl, so the 20 ns quiet start moved the first fb edge by about 15 ps, and the charge stayed in the filter as a small frequency step.

Two remedies did not help. Starting the V-to-I source node at its operating point (0.160 V, from an ``.op`` of the loads alone) left the jump unchanged to 0.01 mV, and so did an ``.ic`` on vdd. Tying the copy's drain to its source removed the jump (0.37 mV, as without the load) but leaves the device in triode, which is not the load that the ring puts on vctrl.

Fix
---

The settling run first runs the same deck for 100 ps (``settling_kick``, well under a second of CPU) and reads the jump, then starts vctrl that much lower. In a 20 ns check at ss, vctrl then stayed within 0.07 mV of its start through the quiet time (0.30668 V at 100 ps, 0.30674 V at 19.9 ns, against 0.30704 V at 19.9 ns uncorrected), and in the full settling run the step came back to 204.2 ps. The bench prints the correction beside the settling run's figures. A jump over 20 mV stops the run, since that would be a broken start and not a load.
