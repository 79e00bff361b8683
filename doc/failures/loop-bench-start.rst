Loop bench: a false first edge slipped the loop by a cycle
==========================================================

The counters start from an arbitrary state, and fb rose 3 ps after time zero. The first loop bench took that edge as the first feedback edge and placed the reference 205 ps after it. The real first edge came at 6.79 ns, so the detector saw the reference lead by about 2.6 ns, drove vctrl from 0.41 V to 0.57 V, slipped a cycle and was still 318 ps off after 260 ns (loop bench, schematic, tt, 1851 s of CPU).

A second version cleared the detector with a lone reference pulse at 1 ns, assuming that the early fb edge had set DN. In that run the detector had not registered the edge, so the pulse set UP, which held until the first real fb edge and left the reference counted one cycle ahead (20 ns diagnostic run, schematic, tt).

The bench now reads the detector itself. A 1 ns run with the reference low shows whether DN is set, and only then is the clearing pulse sent. Feedback edges before the pulse are ignored, and the bench stops with an error unless UP and DN are both low just before the first counted fb edge.
