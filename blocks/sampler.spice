* Sampling switch of the fractional mode, with its hold capacitor
.subckt sampler in out ref frac hold clear vdd vss cs=0.6p

* hold capacitor on the pump's output
* Cs equals the filter's C2, so the switch sees the same capacitance on both sides and its channel charge splits evenly at opening.
Chold in vss {cs*cscale} $ t_off's 30 fC lifts in by 46 mV at ss, to 0.46 V with the lock 80 mV over vdd/2, under the UP source's limit of vdd - 0.2 V
Cw_in in vss {cwire}

* enable: frac high, hold and clear low
Nfrac_inv_n fracb frac vss vss nmos_lvt l=20n nfin=2 $ static control
Nfrac_inv_p fracb frac vdd vdd pmos_lvt l=20n nfin=2 $ static control
Nenable_frac enable fracb vss vss nmos_lvt l=20n nfin=2 $ static control
Nenable_hold enable hold vss vss nmos_lvt l=20n nfin=2 $ static control
Nenable_clear enable clear vss vss nmos_lvt l=20n nfin=2 $ static control
Nenable_pfrac enable_top fracb vdd vdd pmos_lvt l=20n nfin=3 $ static control, three in series
Nenable_phold enable_middle hold enable_top vdd pmos_lvt l=20n nfin=3 $ static control, three in series
Nenable_pclear enable clear enable_middle vdd pmos_lvt l=20n nfin=3 $ static control, three in series
Cw_fracb fracb vss {cwire}
Cw_enable enable vss {cwire}
Cw_enable_top enable_top vss {cwire}
Cw_enable_middle enable_middle vss {cwire}

* NMOS gate: high unless ref and enable are both high
* ref sits at the top of the stack, so the enable device has already pulled the stack node low when ref rises.
Ngate_n_ref gate_n ref gate_n_stack vss nmos_lvt l=20n nfin=8 $ opening edge of the NMOS half, two in series against 28 switch fins and the next stage
Ngate_n_enable gate_n_stack enable vss vss nmos_lvt l=20n nfin=8 $ static, sized with the ref device
Ngate_n_pref gate_n ref vdd vdd pmos_lvt l=20n nfin=4 $ closing edge, not timed against the pump
Ngate_n_penable gate_n enable vdd vdd pmos_lvt l=20n nfin=2 $ static control
Cw_gate_n gate_n vss {cwire}
Cw_gate_n_stack gate_n_stack vss {cwire}

* PMOS gate, one stage later
Ngate_p_n gate_p gate_n vss vss nmos_lvt l=20n nfin=4 $ closing edge, not timed against the pump
Ngate_p_p gate_p gate_n vdd vdd pmos_lvt l=20n nfin=8 $ opening edge, drives 36 switch and 14 dummy fins
Cw_gate_p gate_p vss {cwire}

* dummy PMOS gate, one stage after the PMOS half opens
* Each dummy turns on only after its own switch half is off and the other half too, so it takes its charge from the filter alone.
Ndummy_gate_n dummy_gate gate_p vss vss nmos_lvt l=20n nfin=3 $ drives 18 dummy fins
Ndummy_gate_p dummy_gate gate_p vdd vdd pmos_lvt l=20n nfin=3 $ drives 18 dummy fins
Cw_dummy_gate dummy_gate vss {cwire}

* transmission gate
Nswitch_n in gate_n out vss nmos_slvt l=20n nfin=28 $ with the PMOS about 260 ohm at vdd/2 at ss, so Cs and C2 share within 1e-4 in 1 ns
Nswitch_p in gate_p out vdd pmos_slvt l=20n nfin=36 $ wider than the NMOS by their mobility, so the gate stays near 290 ohm at vdd/2 + 80 mV
* Both halves of the dummy sit on the filter side. The hold side's share of the channel charge comes back when the switch closes, while the filter's share would stay on vctrl for the whole open phase.
Ndummy_n out gate_p out vss nmos_slvt l=20n nfin=14 $ half the switch, takes back the NMOS channel charge that goes to the filter
Ndummy_p out dummy_gate out vdd pmos_slvt l=20n nfin=18 $ half the switch, takes back the PMOS channel charge that goes to the filter
Cw_out out vss {cwire}

.ends sampler
