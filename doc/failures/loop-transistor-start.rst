Loop bench: the transistor run's first fb edge set DN
=====================================================

In the first transistor run at tt, the detector, pump, bias and filter started from the settling run's state, taken with ref and fb low, while the counters started from rest. The counters' output rose 0.8 ps after time zero and DN rose at 41 ps. With the reference held low, DN then stayed on until the first reference edge, and the bench took that early edge as the first counted one (development run, schematic, tt).

Starting fb high with ``.ic`` kept the counters' edge away, but the detector's input stage had been taken with fb low, so the start itself was a rising fb edge and DN rose at 43 ps (9 ns opening run, tt).

Fix: the settling run ends 1.5 ns after its last reference edge, with ref and fb both high and the detector idle. The transistor run starts from that state with fb high, so both of the detector's clocks can only fall as the run begins, and a falling clock only re-arms the detector. The bench stops with an error if UP or DN rises at any time before the first counted fb edge.
