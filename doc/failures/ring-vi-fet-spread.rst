Ring: the FinFET V-to-I spreads further than the resistor it replaced
=====================================================================

The ring's V-to-I resistor (1.7 kOhm) and its standing-current resistor (6 kOhm) were
replaced by triode FinFETs with their gates at vdd, so that Kvco no longer follows the
resistor spread. A triode device's conductance does not spread like the resistor, though.
At Vds = 0.1 V a 10-fin slvt device at 100 nm conducts 0.64 times its tt current at ss
(125 C, 0.665 V) and 1.47 times at ff (-40 C, 0.735 V), where the ideal resistor moved by
1/1.2 and 1/0.8 (DC runs, schematic, 2026-12-23). Most of that is temperature and supply:
at ss process and -40 C it reads 0.91, and at ff process, 125 C and 0.665 V it reads 0.97.
Every slope of the ring is therefore lower at ss than before and higher at ff.

A triode device alone, 8 fins at 40 nm, also bent the V-to-I over. Its Vds reaches 0.3 V
of its 0.5 V overdrive at the top of the window, and a DC sweep at tt gave half the slope
at the top that it gave at the bottom. A diode-connected device beside it, which conducts
only near its threshold, straightened the slope, and the attempts below keep that pair.

Each attempt was judged by a ring transient of bands 0, 1 and 15 at the window's five points
(the ring bench's own deck and measurement, schematic, 2026-12-23). The least overlap is
between bands 0 and 1, and the largest Kvco is in band 0. Sizes are slvt fins and lengths.

.. list-table::
   :header-rows: 1

   * - Triode, diode, standing degeneration
     - ss: fmax, overlap 0/1
     - ff: fmin, largest Kvco
   * - 6 at 100 nm, 4 at 40 nm, 2 at 40 nm
     - 8.93 GHz, 5.24%
     - 4.76 GHz, 6.12 GHz/V
   * - 6 at 100 nm, 4 at 40 nm, 2 at 100 nm
     - 8.67 GHz, 5.82%
     - 4.59 GHz, 6.19 GHz/V
   * - 8 at 100 nm, 6 at 40 nm, 2 at 100 nm
     - 9.11 GHz, 10.16%
     - 4.62 GHz, 8.07 GHz/V
   * - 7 at 100 nm, 10 at 100 nm, 2 at 100 nm
     - 8.90 GHz, 8.05%
     - 4.61 GHz, 7.14 GHz/V
   * - 7 at 100 nm, 6 at 100 nm, 2 at 100 nm
     - 8.80 GHz, 6.70%
     - 4.61 GHz, 7.14 GHz/V

The overlap at ss and the Kvco at ff pull the sizes in opposite directions. The first two
rows leave too little overlap at ss, and the third exceeds the plan's 7 GHz/V at ff. The
diode device only widens the top of the window, while the steepest segment at ff is at its
bottom, so a smaller diode device left 7.14 GHz/V in place and only cost overlap at ss.

The fix lengthens the triode device to 110 nm at 7 fins, with the diode device at 9 fins at
100 nm, about 70% of the way from the second row to the fourth. The ring bench then gives
8.80 GHz and 7.03% at ss and 4.60 GHz and 6.77 GHz/V at ff, with every ring row met at tt,
ss and ff. The design notes (Resistor spread) have the whole runs.
