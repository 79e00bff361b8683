* Feedback divider as in gismon up to the counters: splitter, prescaler, cml2cmos, bias and loads
* Included by divider_count.cir, divider_headroom.cir and the blocks bench, after the corner's
* header and cells. The including deck drives the net source and places the counters, so that
* it can put the ratio pins on its own nets. A mismatch seed's cells define prescaler and
* cml2cmos first, and ngspice keeps the first definition.

.include ../blocks/prescaler.spice
.include ../blocks/counters.spice

vdd vdd 0 pwl(0 0 100p {vdd})

* input behind 100 ohm, as from the ring
rin source ring_out 100
xsplitter ring_out ck ckb vdd 0 splitter

* input stage of the clock buffer, the other load on ck
Nbuffer_p buffer_mid ck vdd vdd pmos_slvt l=20n nfin=4 $ as the buffer's first stage
Nbuffer_n buffer_mid ck 0 0 nmos_slvt l=20n nfin=4 $ as the buffer's first stage
Cbuffer buffer_mid 0 {cwire}

xbias iref vbn vdd 0 bias
Npump iref iref 0 0 nmos_rvt l=40n nfin=16 $ as the pump's reference diode
Cpump iref 0 {0.2p*cscale}

xprescaler ck ckb mc pre_p pre_n vbn vdd 0 prescaler
xconverter pre_p pre_n pre_ck vdd 0 cml2cmos

* the phase detector's fb input stage
Npfd_n pfd_in fb 0 0 nmos_lvt l=20n nfin=4 $ as the phase detector's fb input
Npfd_p pfd_in fb vdd vdd pmos_lvt l=20n nfin=6 $ as the phase detector's fb input
Cpfd pfd_in 0 {cwire}
