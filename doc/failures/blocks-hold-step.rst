Hold run stalls with a weak pump
================================

The first whole ``.ci/run`` on 2026-12-22 ran the pump_mirror_half fault, which draws the pump DAC's unit sources with half their fins. At ff the model bench stopped in the hold run: ngspice reported "timestep too small" at 4.9 ns on ``xpump_low.trim_sink_sum`` while the trim amplifier started up, at the run's 2 ns maximum step with Gear integration. The fault was then not caught, because a crash is no catch.

The same deck runs clean at a 0.2 ns maximum step. ``hold_settle`` now runs once more at a tenth of the step when the first run fails, and fails only if both do. On the unfaulted design the first run passes as before. With the fault at ff the retry gives the same 440 ns of settling and costs about 30 s of CPU, and the model bench then reads a least bandwidth of 3.39 MHz, so the fault is caught (second ``.ci/run``, 2026-12-22).
