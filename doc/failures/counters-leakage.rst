Counters stop at ff and 125 C
=============================

The first counters used lvt devices. At the ff models, 125 C and 0.735 V with a 250 MHz clock they stopped counting: the dynamic node qb of a TSPC stage, held low through the 2 ns low phase, leaked up past the next inverter's threshold before the clock returned. All counter devices are now rvt. The rvt counters still count at 100 MHz there and fail at 40 MHz, so the clock into the counters must stay above about 100 MHz. The ring's 1 GHz floor divided by 4 gives 250 MHz.
