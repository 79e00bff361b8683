Loop bench: the fractional run's first count ran on P = 0
=========================================================

In the first fractional transistor run at tt (development run, schematic, N = 31 + 0.5 + 2^-9 from the N = 32 settled state), frac_count_error read 48. The first counted period held 48 clkout edges where the logic's record said 0, and the nine periods after it matched their N[k] exactly. The bench's first d_cosim adapter launched P and S on every falling fb edge after its reset. fb starts high and falls once before its first rise, so that falling edge launched the modulator's reset count n = 0 before the modulator had been clocked, and the counters' first count ran on P = 0 and S = 0, which their wrap to 15 turns into a long count.

Fix: the adapter now wraps rtl/fractional.sv and takes it through its own handshake on a short clock of the adapter's own (16 cycles of 20 ps) before the transistor fb takes over, so the word has been captured and the modulator is past its three cleared edges when the counters start. Until the fb domain's modulating flag is set, the pins carry the register values, as gismon_logic selects them. The same run then read 0 (315 clkout edges against the sum 315 of the N[k], 210 s of CPU).

Reading rtl/fractional.sv shows a related start-up case, which no run here has met. When the first bundle after reset is already modulating, rtl/fractional.sv sets modulating on the falling edge after the capture while its word register still holds the reset word 0, so p and s read 0 for the two counts that follow. After an integer bundle the word register holds that integer N instead, so this is met only when the fractional mode is set before the first handshake.
