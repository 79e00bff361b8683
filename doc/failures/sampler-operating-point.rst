Sampler: singular matrix at the operating point
===============================================

The sampler deck's first runs printed "singular matrix" at the dummies' internal nodes (and once at the closed switch) before ngspice's gmin stepping found the operating point. Two things caused it. The deck set .ic on both ends of the zero-volt probe between the switch and the filter, which over-determines the operating point. And a plain Newton start meets a singular matrix at a compiled FinFET with no voltage across it, which is what a dummy is (drain and source on one node) and what the closed switch is. A small deck with a dummy alone between fixed nodes converged without it, so it depends on the starting guess.

Fix: the .ic sits on one end of the probe only, and the deck sets ``.options noopiter``, so the operating point starts with gmin stepping. A1 and the spurs moved by under 0.1%. Any bench that takes an operating point with the sampler in it will need the same option, because benches/ngspice.py stops a run whose log shows "singular matrix".
