Ring bench: first vctrl step read fast
======================================

Each transient of the ring bench starts the ring from rest, and its first cycles are short.
At ss in band 8 the first periods were 88, 131, 200 and 231 ps before the ring settled at
235 ps (development run, schematic). The first vctrl step was counted from 0.3 ns on, so it
read up to 6% fast, which distorted the first segment of every curve (kvco_ratio read 1.42
at ss in that run).

The bench now leaves out five periods after start-up before it counts the first step.
