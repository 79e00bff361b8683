Gismon divider count: every N from 20 to 32, then the modulator's sequence, with P and S stepped from fb
* Run it in a signoff run folder of the divider bench, which holds the corner's header.spice,
* cells.spice and .spiceinit and the sequence that benches/divider.py wrote:
*   cd RUN/spec/divider/ss && ngspice -b /path/to/benches/divider_count.cir
* The parameters below are those of the ss run, and ngspice -D name=value replaces them. The
* run writes divider_count.dat, from which benches/divider.py counts each fb period.

.include header.spice
.include cells.spice
* splitter, prescaler, cml2cmos and bias with their loads, and the counters
.include divider_chain.spice
xcounters pre_ck p0 p1 p2 p3 s0 s1 mc fb vdd 0 counters

* what a run varies
* launch is the routed logic's fb to P and S delay, 355 ps at ss and 180 ps at ff (doc/logic.rst)
.param frequency=8.8g
.param launch=355p
* input cycles in the run at 8.8 GHz: 66 to the first load, 1503 in the sequence and 8 more
.param cycles=1577

.param period={1/frequency}
.param bias_settle=5n
.param pin_edge=20p
* fb's fall through the sense bridge's threshold, that bridge and the inverter
.param sense_delay=4p
.csparam stop={cycles*period}

* input with 30% edges
vin source 0 pulse(0 {vdd} 0 {0.3*period} {0.3*period} {0.2*period} {period})

* P and S step on fb falling, after the counters' second read of s1 and long before the next reload
vreset reset_level 0 pwl(0 {vdd} {bias_settle} {vdd} {bias_settle+20p} 0)
asense [fb reset_level] [fb_event reset_event] sense
.model sense adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1e-12 fall_delay=1e-12)
afall fb_event fb_fall fall
.model fall d_inverter(rise_delay=1e-12 fall_delay=1e-12)
* one state a feedback period, and a seventh bit that marks the fractional sequence
aseq [reset_event] fb_fall reset_event [p0_event p1_event p2_event p3_event s0_event s1_event frac_event] steps
.model steps d_state(clk_delay={launch-sense_delay-pin_edge/2} reset_delay=1e-12 state_file="divider_count_sequence.txt" reset_state=0)
adrive [p0_event p1_event p2_event p3_event s0_event s1_event frac_event] [p0_level p1_level p2_level p3_level s0_level s1_level frac_level] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise={pin_edge} t_fall={pin_edge})

* register outputs behind 1 kOhm
rp0 p0_level p0 1k
rp1 p1_level p1 1k
rp2 p2_level p2 1k
rp3 p3_level p3 1k
rs0 s0_level s0 1k
rs1 s1_level s1 1k

.options method=trap reltol=1e-4

.control
if $?frequency
  alterparam frequency = $frequency
end
if $?launch
  alterparam launch = $launch
end
if $?cycles
  alterparam cycles = $cycles
end
reset

set wr_singlescale
set wr_vecnames
* A 2 ps longest step counts every ratio and every period of the sequence as 1 ps does at ss
* (8.8 GHz) and ff (10 GHz), in about a third less CPU.
save v(source) v(fb) v(frac_level) v(p0) v(p1) v(p2) v(p3) v(s0) v(s1)
tran 1p $&stop 0 2p uic
wrdata divider_count.dat v(source) v(fb) v(frac_level) v(p0) v(p1) v(p2) v(p3) v(s0) v(s1)
rusage totiter trantime
.endc
.end
