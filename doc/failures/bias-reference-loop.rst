Bias: reference loop rang after start-up
========================================

The first cut of the bias block compensated the loop that holds ``x`` at ``vr`` with
0.5 pF on ``x``. In a supply ramp from 0 V the reference current rang at about 1 GHz and
was still 10% off after 10 ns at tt (development run, schematic). The pole at ``pg``, the
amplifier's high-impedance output on three PMOS gates, sat below the loop's unity-gain
frequency, so the loop had little phase margin.

The fix moves the dominant pole to ``pg`` with 200 fF to ``vdd`` and leaves ``x`` with its
wire and device load only, which puts its pole at several GHz. The same ramp now settles
without overshoot in about 3 ns at tt and 6 ns at ss.
