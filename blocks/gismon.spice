* Gismon synthesizer, every analog block as transistors
.subckt gismon ref clkout b0 b1 b2 b3 c0 c1 c2 c3 p0 p1 p2 p3 s0 s1 hold clear frac vdd vss

* bias and phase detection
xbias iref vbn vdd vss bias
xpfd ref fb clear frac vctrl b0 b1 b2 b3 up upb dn dnb vdd vss pfd
xpump up upb dn dnb c0 c1 c2 c3 hold iref pump_out vdd vss pump
xsampler pump_out vctrl ref frac hold clear vdd vss sampler
xfilter vctrl vss loop_filter

* oscillator and output
xring vctrl b0 b1 b2 b3 ring_out vdd vss ring
xsplitter ring_out ck ckb vdd vss splitter
xbuffer ck clkout vdd vss buffer

* feedback divider
xprescaler ck ckb mc pre_p pre_n vbn vdd vss prescaler
xconverter pre_p pre_n pre_ck vdd vss cml2cmos
xcounters pre_ck p0 p1 p2 p3 s0 s1 mc fb vdd vss counters

.ends gismon
