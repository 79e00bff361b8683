Gismon DN stretch: t_off against the ring's period, and the two ceilings
* Run it from a folder that holds a corner header.spice written by signoff sim, with the
* project on ngspice's sourcepath, as benches/pfd_stretch.py does. band and vctrl can be given
* as ngspice -b -D band=7 -D vctrl=0.35, and -D quick leaves out the two ceiling runs.

.include header.spice
.include blocks/ring.spice
.include blocks/splitter.spice
.include blocks/pfd.spice
.include blocks/pump.spice
.include blocks/bias.spice

.param band=15
.param vctrl=0.3
* fb after ref; the ceiling run sets it to t_off + 2 periods
.param fb_late=400p
* fb high for less than three output periods, so fb has fallen when the stretch ends
.param fb_high=350p
.param fb_period=4n
* frac falls here in the first run, so the stretch's current is read on and off
.param frac_low_at=10n
.param ring_on=1

* supplies, control voltage and band code
vdd vdd 0 {vdd}
vring ring_vdd 0 {vdd*ring_on}
vcontrol vctrl 0 {vctrl}
vb0 b0 0 {vdd*(band-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vout out 0 {vdd/2}

* ref at 250 MHz and 45% duty, fb behind it, both with 50 ps edges behind 100 Ohm
vref ref_source 0 pulse(0 {vdd} 4n 50p 50p 1.75n 4n)
vfb fb_source 0 pulse(0 {vdd} {4n+fb_late} 50p 50p {fb_high} {fb_period})
vfrac frac 0 pwl(0 {vdd} {frac_low_at} {vdd} {frac_low_at+50p} 0)
rref ref_source ref 100
rfb fb_source fb 100
vclear clear 0 0

* the ring with its splitter as load
xring vctrl b0 b1 b2 b3 ring_out ring_vdd 0 ring
xsplitter ring_out ck ckb ring_vdd 0 splitter

* detector and pump as in the synthesizer, pump code 8
xbias iref vbn vdd 0 bias
xpfd ref fb clear frac vctrl b0 b1 b2 b3 up upb dn dnb vdd 0 pfd
xpump up upb dn dnb 0 0 0 vdd 0 iref out vdd 0 pump

.options method=trap reltol=1e-4 chgtol=1e-15

.control
if $?band
  alterparam band = $band
end
if $?vctrl
  alterparam vctrl = $vctrl
end
reset

* t_off: the second reference cycle, fb 400 ps late
save v(vdd) v(ring_out) v(ref) v(fb) v(up) v(dn) @n.xpfd.nheader[ids] @n.xpfd.npdiode[ids] @n.xpfd.npmirror[ids]
tran 1p 13n 0 2p uic
* vectors of one run are gone in the next, so what the later runs need is kept in variables
let vdd_level = v(vdd)[0]
let half = vdd_level/2
set half = "$&half"
set vdd_level = "$&vdd_level"
meas tran ring_first when v(ring_out)=$half rise=1 td=5n
meas tran ring_last when v(ring_out)=$half rise=11 td=5n
meas tran ref_rise when v(ref)=$half rise=1 td=7.5n
meas tran fb_rise when v(fb)=$half rise=1 td=7.5n
meas tran up_fall when v(up)=$half fall=1 td=7.5n
meas tran dn_fall when v(dn)=$half fall=1 td=7.5n
* the stretch draws from vdd through its header and the replica V-to-I's two PMOS diodes,
* read after the first stretch and its line have settled even in the slowest band
let stretch_i = @n.xpfd.nheader[ids] + @n.xpfd.npdiode[ids] + @n.xpfd.npmirror[ids]
meas tran stretch_on_a avg stretch_i from=7.3n to=7.9n
meas tran stretch_off_a avg stretch_i from=12.5n to=13n
let period_ps = 1e12*(ring_last - ring_first)/10
let fout_ghz = 1e3/period_ps
let t_off_ps = 1e12*(dn_fall - up_fall)
let t_off_periods = t_off_ps/period_ps
let reset_ps = 1e12*(up_fall - fb_rise)
let stretch_on_ua = 1e6*abs(stretch_on_a)
let stretch_off_na = 1e9*abs(stretch_off_a)
print fout_ghz period_ps t_off_ps t_off_periods reset_ps stretch_on_ua stretch_off_na
set period_ps = "$&period_ps"
set t_off_ps = "$&t_off_ps"
set reset_ps = "$&reset_ps"

if $?quick
  rusage time
  quit
end

* ceiling (a): fb late by t_off + 2 periods, the stretched DN must end before ref falls
let late = 1e-12*($t_off_ps + 2*$period_ps)
alterparam fb_late = $&late
alterparam frac_low_at = 1
reset
tran 1p 10n 0 2p uic
meas tran ref_rise2 when v(ref)=$half rise=1 td=7.5n
meas tran ref_fall2 when v(ref)=$half fall=1 td=7.5n
meas tran dn_fall2 when v(dn)=$half fall=1 td=7.5n
let dn_end_ns = 1e9*(dn_fall2 - ref_rise2)
let ref_fall_ns = 1e9*(ref_fall2 - ref_rise2)
let dn_margin_ps = 1e3*(ref_fall_ns - dn_end_ns)
print dn_end_ns ref_fall_ns dn_margin_ps

* ceiling (b): fb slower by 1/16, so 16 reference cycles are one slip; the ring is stopped
alterparam fb_late = 0
alterparam fb_period = 4.25n
alterparam ring_on = 0
reset
tran 1p 72.1n 0 5p uic
meas tran up_mean avg v(up) from=8n to=72n
meas tran dn_mean avg v(dn) from=8n to=72n
let slip_drive_pct = 100*(up_mean - dn_mean)/$vdd_level
let slip_estimate_pct = 100*(2000 - $reset_ps - 2*$t_off_ps)/4000
print slip_drive_pct slip_estimate_pct
rusage time
.endc
.end
