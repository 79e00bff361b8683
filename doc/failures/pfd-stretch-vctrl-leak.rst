Detector: the stretch path leaked from vctrl in integer mode
============================================================

In the clean-clone CI run of adb581b the integer spur read −80.6 dBc at ss on its worst seed, against −83.8 dBc before the DN stretch and the sampler (bba039e), and the nominal pump −83.7 against −89.0 dBc (one-seed spur bench runs at ss on both commits, 2026-12-25, schematic). The rows held with 45 dB to spare, but with ``frac`` low the detector was meant to be the detector of before.

Cause
-----

The replica V-to-I of the stretch takes vctrl through a transmission gate, and while the stretch is off a one-fin NMOS holds its gate (``vctrl_in``) at vss. The gate's NMOS half was a two-fin lvt device, so with vctrl at 0.28 V across it and its gate low it leaked 3.54 nA from vctrl at ss (an operating point of the detector alone, against 0.1 pA without that device). The pump puts that charge back in each UP pulse, and the leak takes it out evenly over the period, so the sawtooth on the filter has a 250 MHz component. In the spur bench's runs the filter's charge fell by 7.5 aC/ns between pulses against 4.0 aC/ns before, and with the detector's vctrl port tied to ground the nominal pump read −88.6 dBc again. Replacing the sampler's switch with 1 Ω moved the nominal by only 0.3 dB, so the switch was not the cause. In fractional mode the hold device leaked 1.8 nA from vctrl through the closed gate in the same way.

Fix
---

The NMOS pass device is one rvt fin and the hold device is rvt. The detector alone then draws 0.25 nA from vctrl at ss with the stretch off and with it on, and ``vctrl_in`` follows vctrl within 15 µV while the stretch runs. The PMOS half keeps two lvt fins, since it passes the upper part of vctrl and is held off with its gate at vdd.
