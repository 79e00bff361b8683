Ring flicker cancelled in the jitter estimate
=============================================

The first noise estimate summed the noise current of every device of a ring stage and weighted the flicker part by one cycle mean of Γ times the summed flicker amplitude. The PMOS devices of a stage carry current while its output rises and the NMOS devices while it falls, where Γ has the opposite sign, so the two sides cancelled in that mean. A stage with Γ = sin 2πx and flicker only on the first half of the cycle for one side and only on the second half for the other gives nothing but the white floor that way, although each side alone upconverts its flicker. On the model bench's own sources the summed mean let through 1/73 of the flicker power at tt and 1/45 at ss that the devices give when they are taken one by one (commit 7731977, 2026-12-23). The ring's share barely moved with it, so the statement that the ring's flicker did not show rested on the cancellation.

The stage's `.noise` runs now keep their summary, and the estimate reads each FinFET's own flicker at the stage output from it. Each device gets its own effective Γ_dc, and the devices add in power. The known-answer case above is in tests/test_noise.py with a missing side, garbled groups and both orders, and doc/noise.rst has the figures.
