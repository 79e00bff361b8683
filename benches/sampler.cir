Gismon sampler: injection, settling, pump swing and the 250 MHz ripple on vctrl
* Run it in a signoff run folder, which holds the corner's header.spice and .spiceinit:
*   cd build/signoff/.../spec/BENCH/CORNER && ngspice -b /path/to/benches/sampler.cir

.include header.spice
.include ../blocks/sampler.spice
.include ../blocks/loop_filter.spice
.include ../blocks/pfd.spice
.include ../blocks/pump.spice
.include ../blocks/bias.spice

* what a run varies
* t_off is three periods at 5 GHz, the largest offset charge. tup and treset are replaced by the
* detector's own ref to UP delay and reset before the pump runs.
.param detector=0
.param frac=1
.param duty=0.5
.param toff=600p
.param tup=40p
.param treset=84p
.param icp=50u
.param extra=200p
.param vlock={vdd/2}
.param fref=250meg
.param first=1n

vsupply vdd 0 {vdd}
vfrac frac 0 {frac*vdd}

* reference behind its source impedance, 50 ps edges
vref ref_source 0 pulse(0 {vdd} {first-25p} 50p 50p {duty/fref-50p} {1/fref})
rref ref_source ref 100
cw_ref ref 0 {cwire}

xsampler in out ref frac 0 0 vdd 0 sampler
vprobe out vctrl 0
xfilter vctrl 0 loop_filter
* the ring's V-to-I gate, 256 fins at 40 nm, with wire
cring vctrl 0 20f

.if (detector == 1)

* detector and pump at code 6, for the ref to UP delay and the reset; the pump's output is held
vfb fb_source 0 pulse(0 {vdd} {first+toff-6p} 12p 12p {0.5/fref-12p} {1/fref})
rfb fb_source fb 100
cw_fb fb 0 {cwire}
xbias iref vbn vdd 0 bias
* integer mode: frac low, so the stretch is off and its vctrl and band pins are idle
xpfd ref fb 0 0 0 0 0 0 0 up upb dn dnb vdd 0 pfd
xpump up upb dn dnb 0 vdd vdd 0 0 iref pump_out vdd 0 pump
vpump_out pump_out 0 {vlock}
* the prescaler's tail gates on vbn
ctails vbn 0 20f

.else

* pump: UP for t_off and the reset, DN from t_off later for as long, so no net charge
iup 0 in pulse(0 {icp} {first+tup-5p} 10p 10p {toff+treset-10p} {1/fref})
idn in 0 pulse(0 {icp} {first+tup+toff-5p} 10p 10p {toff+treset-10p} {1/fref})
* one longer UP in the last cycle, for the settling residue
iextra 0 in pulse(0 {icp} {first+5/fref+tup-5p} 10p 10p {extra-10p} 1)

* products for the fundamental of vctrl
bcosine cosine 0 v=(v(vctrl)-vlock)*cos(2*pi*fref*time)
bsine sine 0 v=(v(vctrl)-vlock)*sin(2*pi*fref*time)

.endif

.ic v(in)={vlock} v(vctrl)={vlock} v(xfilter.zero)={vlock}
.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-17
* The operating point starts with gmin stepping. A plain Newton start meets a singular matrix at the
* dummies and the closed switch, which have no voltage across them, and ngspice warns before it falls back.
.options noopiter

.control
set wr_singlescale
set wr_vecnames
* assumed for the spur, a mid-range band
let kvco = 2.5e9

* detector timing
* ngspice finds no operating point for the detector's latches, so this run starts from uic.
alterparam detector=1
reset
tran 1p 13n 0 2p uic
let half = mean(v(vdd)) / 2
meas tran ref_rise when v(ref)=$&half rise=3
let early = ref_rise - 50e-12
meas tran ref_fall when v(ref)=$&half fall=1 td=$&ref_rise
meas tran up_on when v(upb)=$&half fall=1 td=$&early
meas tran up_off when v(upb)=$&half rise=1 td=$&up_on
meas tran fb_rise when v(fb)=$&half rise=1 td=$&ref_rise
meas tran gate_n_fall when v(xsampler.gate_n)=$&half fall=1 td=$&early
meas tran gate_p_rise when v(xsampler.gate_p)=$&half rise=1 td=$&early
let late = ref_fall - 50e-12
meas tran gate_n_rise when v(xsampler.gate_n)=$&half rise=1 td=$&late
meas tran gate_p_fall when v(xsampler.gate_p)=$&half fall=1 td=$&late
let up_delay_ps = (up_on - ref_rise) * 1e12
let reset_ps = (up_off - fb_rise) * 1e12
let open_delay_ps = (max(gate_n_fall, gate_p_rise) - ref_rise) * 1e12
let close_delay_ps = (min(gate_n_rise, gate_p_fall) - ref_fall) * 1e12
let open_margin_ps = up_delay_ps - open_delay_ps
print up_delay_ps reset_ps open_delay_ps close_delay_ps open_margin_ps
wrdata sampler_timing.dat v(ref) v(fb) v(upb) v(xsampler.gate_n) v(xsampler.gate_p)

* the pump's pulses start and end as the detector's do
let tup = up_on - ref_rise
let treset = up_off - fb_rise
alterparam detector=0
alterparam tup=$&tup
alterparam treset=$&treset

* frac high at 50% and 45% duty, then frac low
set index = 0
foreach case d50 d45 unsampled
  if $index = 0
    alterparam frac=1
    alterparam duty=0.5
  end
  if $index = 1
    alterparam duty=0.45
  end
  if $index = 2
    alterparam frac=0
    alterparam duty=0.5
  end
  reset
  tran 1p 25n 0 5p
  let half = mean(v(vdd)) / 2
  meas tran rise4 when v(ref)=$&half rise=5
  meas tran rise5 when v(ref)=$&half rise=6
  meas tran fall4 when v(ref)=$&half fall=5
  let open_from = rise4 - 50e-12
  let open_to = fall4 - 50e-12
  let close_to = fall4 + 1e-9
  let window_from = rise4 - 1e-9
  let window_to = rise5 - 1e-9
  meas tran swing pp v(in) from=$&rise4 to=$&open_to
  meas tran cosine_part integ v(cosine) from=$&window_from to=$&window_to
  meas tran sine_part integ v(sine) from=$&window_from to=$&window_to
  let period = rise5 - rise4
  let a1 = 2 * sqrt(cosine_part^2 + sine_part^2) / period
  let a1_{$case}_mv = a1 * 1e3
  let spur_{$case}_dbc = 20 * log10(kvco * a1 * period / 2)
  let swing_{$case}_mv = swing * 1e3
  if $index < 2
    meas tran q_open integ i(vprobe) from=$&open_from to=$&open_to
    meas tran q_close integ i(vprobe) from=$&open_to to=$&close_to
    let q_open_{$case}_fc = q_open * 1e15
    let q_close_{$case}_fc = q_close * 1e15
    print q_open_{$case}_fc q_close_{$case}_fc
  end
  print swing_{$case}_mv a1_{$case}_mv spur_{$case}_dbc
  wrdata sampler_{$case}.dat v(ref) v(in) v(vctrl) i(vprobe)
  let next = $index + 1
  set index = "$&next"
end

* settling residue, with the filter's R opened so that Cs and C2 alone share the last cycle's charge
alterparam frac=1
alterparam loop_filter r=1e12
reset
tran 1p 25n 0 5p
let half = mean(v(vdd)) / 2
meas tran fall4 when v(ref)=$&half fall=5
meas tran fall5 when v(ref)=$&half fall=6
let before4 = fall4 - 30e-12
let before5 = fall5 - 30e-12
let after4 = fall4 + 1e-9
let after5 = fall5 + 1e-9
let across = v(in) - v(out)
meas tran across_before4 find across at=$&before4
meas tran across_before5 find across at=$&before5
meas tran across_after4 find across at=$&after4
meas tran across_after5 find across at=$&after5
let residue = abs((across_after5 - across_after4) / (across_before5 - across_before4))
print residue
wrdata sampler_residue.dat v(ref) v(in) v(out)

* ngspice has no CPU clock of its own, so its user and system ticks are read from /proc
shell cut -d" " -f4 /proc/self/stat | xargs -I P cut -d" " -f4 /proc/P/stat | xargs -I P cut -d" " -f14,15 /proc/P/stat | sed "s/ / + /" | xargs expr | numfmt --to-unit=100 --format=%.2f | xargs echo cpu_s "="
.endc

.end
