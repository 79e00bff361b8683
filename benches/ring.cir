Gismon ring bench: output frequency, supply current and clock skew over band and vctrl
* Run it in a folder that holds a corner's header.spice, cells.spice and .spiceinit, as a
* signoff sim run folder does:
*   cd RUN/spec/ring/tt && ngspice -b /path/to/benches/ring.cir
* It runs one band at one vctrl (-D band=12 -D vctrl=0.3 for others) and prints that point's
* figures. benches/ring.py runs it with -D schedule=FILE, an ngspice script in the run's folder
* that steps the sources through many bands and vctrl points in one transient, and judges each
* step from the wrdata file.

.include header.spice
.include cells.spice
.include ../blocks/prescaler.spice

* what a run varies
.param band=7
.param vctrl=0.35
* counted from the bias start-up and two of band 7's periods at the slow corner, for long
* enough that band 15 at vctrl = 0 shows four rising edges
.param first=2.75n
.param stop=4.8n
.param maxstep=2p

vring vdd 0 {vdd}
vbuffer buffer_vdd 0 {vdd}
vdivider divider_vdd 0 {vdd}
vserial serial_vdd 0 {vdd}

* vctrl through a source resistance onto the loop filter's high-frequency capacitor
* The five stepped sources are PWL, so that a schedule can give them its points with alter.
vcontrol control 0 pwl(0 {vctrl})
rcontrol control vctrl 25
cfilter vctrl 0 {1.2p*cscale}

* band bits as from the logic's register outputs
vband0 band0 0 pwl(0 {vdd*(band-2*floor(band/2))})
vband1 band1 0 pwl(0 {vdd*(floor(band/2)-2*floor(band/4))})
vband2 band2 0 pwl(0 {vdd*(floor(band/4)-2*floor(band/8))})
vband3 band3 0 pwl(0 {vdd*(floor(band/8)-2*floor(band/16))})
rband0 band0 b0 100
rband1 band1 b1 100
rband2 band2 b2 100
rband3 band3 b3 100

xring vctrl b0 b1 b2 b3 ring_out vdd 0 ring
xsplitter ring_out clkp clkn vdd 0 splitter
xbuffer clkp clkout buffer_vdd 0 buffer

* prescaler on its own supply, dividing by 3, with its bias and converter
xbias iref vbn divider_vdd 0 bias
Npump iref iref 0 0 nmos_rvt l=40n nfin=16 $ as the pump's reference diode
Cpump iref 0 {0.2p*cscale}
vmodulus modulus 0 0
rmodulus modulus mc 1k
xprescaler clkp clkn mc pre_p pre_n vbn divider_vdd 0 prescaler
xconverter pre_p pre_n pre_ck divider_vdd 0 cml2cmos
Ncounter_n counter_in pre_ck 0 0 nmos_lvt l=20n nfin=4 $ as the counters' clock input
Ncounter_p counter_in pre_ck divider_vdd divider_vdd pmos_lvt l=20n nfin=4 $ as the counters' clock input
Ccounter pre_ck 0 5f

* serializer input on its own supply
Nserial_n serial_in clkout 0 0 nmos_rvt l=20n nfin=16
Nserial_p serial_in clkout serial_vdd serial_vdd pmos_rvt l=20n nfin=16
cserial_wire clkout 0 10f
cserial_out serial_in 0 1f

* ngspice holds one maximum step for a whole transient, so the truncation error control sets
* the step in each band, with chgtol lowered from 1e-14 for 55 to 70 steps a cycle in the fast
* bands. The step is capped at 2 ps, since with longer steps trap rang on the converter's small
* internal nodes until ngspice stopped with "timestep too small" (2.6 ps failed at ff).
.options method=trap reltol=1e-4 chgtol=1e-15 klu
.tran {maxstep} {stop} 0 {maxstep} uic

* for the last step's figures in the control block
.csparam first={first}
.csparam supply={vdd}

.control
set wr_singlescale
set wr_vecnames
set data = ring.dat
if $?band
  alterparam band = $band
  reset
end
if $?vctrl
  alterparam vctrl = $vctrl
  reset
end
if $?schedule
  source $schedule
end
save v(clkout) v(clkp) v(clkn) i(vring) i(vbuffer)
run

* the last step: frequency and power over its first three counted cycles
let half = supply/2
meas tran edge_first when v(clkout)=$&half rise=1 td=$&first
meas tran edge_last when v(clkout)=$&half rise=4 td=$&first
meas tran ring_current avg i(vring) from=$&edge_first to=$&edge_last
meas tran buffer_current avg i(vbuffer) from=$&edge_first to=$&edge_last
let fout_ghz = 3e-9/(edge_last-edge_first)
let ring_power_mw = -1e3*supply*ring_current
let buffer_power_mw = -1e3*supply*buffer_current
print fout_ghz ring_power_mw buffer_power_mw

wrdata $data v(clkout) v(clkp) v(clkn) i(vring) i(vbuffer)
rusage totiter trantime
* the benches take this line as the end of the run
echo gismon_run_complete
.endc
.end
