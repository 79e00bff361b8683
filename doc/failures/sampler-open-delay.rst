Sampler: the switch opened too close to the pump's current
==========================================================

The first sampler drove its switch through three stages: a NAND of ref and the enable, an aligned true and complement pair (an inverter and an always-on pass gate with a weak cross-coupled pair, as at the detector's outputs), and one driver for each switch gate. At tt it opened 30.1 ps after ref's half-swing crossing, while the detector turns the pump's UP switch on 37.7 ps after it, so only 7.6 ps were left before the UP current reached the switch (benches/sampler.cir, schematic, tt). At ff both paths are faster, and any UP charge that passes before the switch opens goes straight to vctrl.

Fix: the NAND drives the NMOS half directly and an inverter drives the PMOS half one stage later. The dummies then cannot follow the switch gates exactly, so the PMOS dummy has its own inverter one stage after the PMOS half, and each dummy turns on only after both halves are off. The switch now opens 15.4 ps after ref at tt, 19.0 ps at ss and 12.5 ps at ff, 22.3, 30.9 and 16.6 ps ahead of the detector, and the charge into the filter at opening stays under 0.001 fC.
