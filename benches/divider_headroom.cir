Gismon divider headroom: least Vds - Vdsat of the prescaler's steering devices with the clock held
* Run it in a signoff run folder of the divider bench, which holds the corner's header.spice,
* cells.spice and .spiceinit and the one-state sequence that benches/divider.py wrote:
*   cd RUN/spec/divider/ss && ngspice -b /path/to/benches/divider_headroom.cir
* The parameters below are those of the ss run, and ngspice -D name=value replaces them.
* With S = 0 the modulus branch always steers into the Q2 pair, and three slow clock cycles hold
* each state of the divide-by-3 cycle in both clock phases. The run prints headroom_mv, the held
* state (0 to 5, clock high first) and the device that sets it.

.include header.spice
.include cells.spice
* splitter, prescaler, cml2cmos and bias with their loads, and the counters
.include divider_chain.spice
xcounters pre_ck p0 p1 p2 p3 s0 s1 mc fb vdd 0 counters

* what a run varies
.param frequency=8.8g
.param launch=355p
* input cycles before the hold, the whole ones in the first 4 ns
.param cycles=35

.param period={1/frequency}
.param hold=300p
.param bias_settle=5n
.param pin_edge=20p
.param sense_delay=4p
.csparam running={cycles*period}
.csparam hold={hold}
.csparam period={period}

* input with 30% edges, then held high and low for 300 ps, three times
vclock clock 0 pulse(0 {vdd} 0 {0.3*period} {0.3*period} {0.2*period} {period} {cycles})
vhold source clock pulse(0 {vdd} {cycles*period} {0.3*period} {0.3*period} {hold-0.3*period} {2*hold} 3)

* P and S as in divider_count.cir, from a sequence of one state
vreset reset_level 0 pwl(0 {vdd} {bias_settle} {vdd} {bias_settle+20p} 0)
asense [fb reset_level] [fb_event reset_event] sense
.model sense adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1e-12 fall_delay=1e-12)
afall fb_event fb_fall fall
.model fall d_inverter(rise_delay=1e-12 fall_delay=1e-12)
aseq [reset_event] fb_fall reset_event [p0_event p1_event p2_event p3_event s0_event s1_event frac_event] steps
.model steps d_state(clk_delay={launch-sense_delay-pin_edge/2} reset_delay=1e-12 state_file="divider_headroom_sequence.txt" reset_state=0)
adrive [p0_event p1_event p2_event p3_event s0_event s1_event frac_event] [p0_level p1_level p2_level p3_level s0_level s1_level frac_level] drive
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise={pin_edge} t_fall={pin_edge})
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

* steering devices of the four latches, with the nets across them
save @n.xprescaler.xm1.nsp[ids] @n.xprescaler.xm1.nsp[vdssat] v(xprescaler.m1n) v(xprescaler.xm1.samp) @n.xprescaler.xm1.nsn[ids] @n.xprescaler.xm1.nsn[vdssat] v(xprescaler.m1p) @n.xprescaler.xm1.nhp[ids] @n.xprescaler.xm1.nhp[vdssat] v(xprescaler.xm1.hold) @n.xprescaler.xm1.nhn[ids] @n.xprescaler.xm1.nhn[vdssat] @n.xprescaler.xm1.ntail[ids] @n.xprescaler.xm1.ntail[vdssat] v(xprescaler.xm1.tail)
save @n.xprescaler.xs1.nsp[ids] @n.xprescaler.xs1.nsp[vdssat] v(pre_p) v(xprescaler.xs1.samp) @n.xprescaler.xs1.nsn[ids] @n.xprescaler.xs1.nsn[vdssat] v(pre_n) @n.xprescaler.xs1.nhp[ids] @n.xprescaler.xs1.nhp[vdssat] v(xprescaler.xs1.hold) @n.xprescaler.xs1.nhn[ids] @n.xprescaler.xs1.nhn[vdssat] @n.xprescaler.xs1.ntail[ids] @n.xprescaler.xs1.ntail[vdssat] v(xprescaler.xs1.tail)
save @n.xprescaler.xm2.nsp[ids] @n.xprescaler.xm2.nsp[vdssat] v(xprescaler.m2n) v(xprescaler.xm2.samp) @n.xprescaler.xm2.nsn[ids] @n.xprescaler.xm2.nsn[vdssat] v(xprescaler.m2p) @n.xprescaler.xm2.nhp[ids] @n.xprescaler.xm2.nhp[vdssat] v(xprescaler.xm2.hold) @n.xprescaler.xm2.nhn[ids] @n.xprescaler.xm2.nhn[vdssat] @n.xprescaler.xm2.nqp[ids] @n.xprescaler.xm2.nqp[vdssat] v(xprescaler.xm2.q2s) @n.xprescaler.xm2.nqn[ids] @n.xprescaler.xm2.nqn[vdssat] v(vdd) @n.xprescaler.xm2.ntails[ids] @n.xprescaler.xm2.ntails[vdssat] v(xprescaler.xm2.tails) @n.xprescaler.xm2.ntailh[ids] @n.xprescaler.xm2.ntailh[vdssat] v(xprescaler.xm2.tailh) @n.xprescaler.xm2.ntailm[ids] @n.xprescaler.xm2.ntailm[vdssat] v(xprescaler.xm2.tailm)
save @n.xprescaler.xs2.nsp[ids] @n.xprescaler.xs2.nsp[vdssat] v(xprescaler.q2n) v(xprescaler.xs2.samp) @n.xprescaler.xs2.nsn[ids] @n.xprescaler.xs2.nsn[vdssat] v(xprescaler.q2p) @n.xprescaler.xs2.nhp[ids] @n.xprescaler.xs2.nhp[vdssat] v(xprescaler.xs2.hold) @n.xprescaler.xs2.nhn[ids] @n.xprescaler.xs2.nhn[vdssat] @n.xprescaler.xs2.ntail[ids] @n.xprescaler.xs2.ntail[vdssat] v(xprescaler.xs2.tail)
let start = running - period
let stop = running + 6*hold
tran 1p $&stop $&start 1p uic

* Vds - Vdsat and the current of each device
let m_xm1_nsp = v(xprescaler.m1n) - v(xprescaler.xm1.samp) - @n.xprescaler.xm1.nsp[vdssat]
let i_xm1_nsp = @n.xprescaler.xm1.nsp[ids]
let m_xm1_nsn = v(xprescaler.m1p) - v(xprescaler.xm1.samp) - @n.xprescaler.xm1.nsn[vdssat]
let i_xm1_nsn = @n.xprescaler.xm1.nsn[ids]
let m_xm1_nhp = v(xprescaler.m1n) - v(xprescaler.xm1.hold) - @n.xprescaler.xm1.nhp[vdssat]
let i_xm1_nhp = @n.xprescaler.xm1.nhp[ids]
let m_xm1_nhn = v(xprescaler.m1p) - v(xprescaler.xm1.hold) - @n.xprescaler.xm1.nhn[vdssat]
let i_xm1_nhn = @n.xprescaler.xm1.nhn[ids]
let m_xm1_ntail = v(xprescaler.xm1.tail) - @n.xprescaler.xm1.ntail[vdssat]
let i_xm1_ntail = @n.xprescaler.xm1.ntail[ids]

let m_xs1_nsp = v(pre_p) - v(xprescaler.xs1.samp) - @n.xprescaler.xs1.nsp[vdssat]
let i_xs1_nsp = @n.xprescaler.xs1.nsp[ids]
let m_xs1_nsn = v(pre_n) - v(xprescaler.xs1.samp) - @n.xprescaler.xs1.nsn[vdssat]
let i_xs1_nsn = @n.xprescaler.xs1.nsn[ids]
let m_xs1_nhp = v(pre_p) - v(xprescaler.xs1.hold) - @n.xprescaler.xs1.nhp[vdssat]
let i_xs1_nhp = @n.xprescaler.xs1.nhp[ids]
let m_xs1_nhn = v(pre_n) - v(xprescaler.xs1.hold) - @n.xprescaler.xs1.nhn[vdssat]
let i_xs1_nhn = @n.xprescaler.xs1.nhn[ids]
let m_xs1_ntail = v(xprescaler.xs1.tail) - @n.xprescaler.xs1.ntail[vdssat]
let i_xs1_ntail = @n.xprescaler.xs1.ntail[ids]

let m_xm2_nsp = v(xprescaler.m2n) - v(xprescaler.xm2.samp) - @n.xprescaler.xm2.nsp[vdssat]
let i_xm2_nsp = @n.xprescaler.xm2.nsp[ids]
let m_xm2_nsn = v(xprescaler.m2p) - v(xprescaler.xm2.samp) - @n.xprescaler.xm2.nsn[vdssat]
let i_xm2_nsn = @n.xprescaler.xm2.nsn[ids]
let m_xm2_nhp = v(xprescaler.m2n) - v(xprescaler.xm2.hold) - @n.xprescaler.xm2.nhp[vdssat]
let i_xm2_nhp = @n.xprescaler.xm2.nhp[ids]
let m_xm2_nhn = v(xprescaler.m2p) - v(xprescaler.xm2.hold) - @n.xprescaler.xm2.nhn[vdssat]
let i_xm2_nhn = @n.xprescaler.xm2.nhn[ids]
let m_xm2_nqp = v(xprescaler.m2p) - v(xprescaler.xm2.q2s) - @n.xprescaler.xm2.nqp[vdssat]
let i_xm2_nqp = @n.xprescaler.xm2.nqp[ids]
let m_xm2_nqn = v(vdd) - v(xprescaler.xm2.q2s) - @n.xprescaler.xm2.nqn[vdssat]
let i_xm2_nqn = @n.xprescaler.xm2.nqn[ids]
let m_xm2_ntails = v(xprescaler.xm2.tails) - @n.xprescaler.xm2.ntails[vdssat]
let i_xm2_ntails = @n.xprescaler.xm2.ntails[ids]
let m_xm2_ntailh = v(xprescaler.xm2.tailh) - @n.xprescaler.xm2.ntailh[vdssat]
let i_xm2_ntailh = @n.xprescaler.xm2.ntailh[ids]
let m_xm2_ntailm = v(xprescaler.xm2.tailm) - @n.xprescaler.xm2.ntailm[vdssat]
let i_xm2_ntailm = @n.xprescaler.xm2.ntailm[ids]

let m_xs2_nsp = v(xprescaler.q2n) - v(xprescaler.xs2.samp) - @n.xprescaler.xs2.nsp[vdssat]
let i_xs2_nsp = @n.xprescaler.xs2.nsp[ids]
let m_xs2_nsn = v(xprescaler.q2p) - v(xprescaler.xs2.samp) - @n.xprescaler.xs2.nsn[vdssat]
let i_xs2_nsn = @n.xprescaler.xs2.nsn[ids]
let m_xs2_nhp = v(xprescaler.q2n) - v(xprescaler.xs2.hold) - @n.xprescaler.xs2.nhp[vdssat]
let i_xs2_nhp = @n.xprescaler.xs2.nhp[ids]
let m_xs2_nhn = v(xprescaler.q2p) - v(xprescaler.xs2.hold) - @n.xprescaler.xs2.nhn[vdssat]
let i_xs2_nhn = @n.xprescaler.xs2.nhn[ids]
let m_xs2_ntail = v(xprescaler.xs2.tail) - @n.xprescaler.xs2.ntail[vdssat]
let i_xs2_ntail = @n.xprescaler.xs2.ntail[ids]

* Each state is read at the first time point from 5 ps before its hold ends, and a device that
* carries under 5 uA there steers nothing.
let least = 1e3
let least_state = -1
set least_device = none
foreach state 0 1 2 3 4 5
  let read_at = running + ($state + 1)*hold - 5e-12
  let at = floor(length(time)*mean(time lt read_at) + 0.5)
  foreach device xm1_nsp xm1_nsn xm1_nhp xm1_nhn xm1_ntail xs1_nsp xs1_nsn xs1_nhp xs1_nhn xs1_ntail xm2_nsp xm2_nsn xm2_nhp xm2_nhn xm2_nqp xm2_nqn xm2_ntails xm2_ntailh xm2_ntailm xs2_nsp xs2_nsn xs2_nhp xs2_nhn xs2_ntail
    let current = i_$device
    let margin = m_$device
    if current[at] ge 5e-6
      if margin[at] lt least
        let least = margin[at]
        let least_state = $state
        set least_device = $device
      end
    end
  end
end
if least_state ge 0
  let headroom_mv = 1e3*least
  let headroom_state = least_state
  print headroom_mv headroom_state
  echo headroom device $least_device
end
rusage totiter trantime
.endc
.end
