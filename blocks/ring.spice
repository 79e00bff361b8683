* Current-starved three-stage ring with a binary capacitor bank
.subckt ring vctrl b0 b1 b2 b3 out vdd vss

* V-to-I and tail bias
* No resistor: the pump's reference current is V/R, so a V-to-I resistor of the same kind
* made the loop bandwidth follow R. The triode device bends over as vi rises and the diode
* device only starts near its threshold, so together they keep the slope even.
Nvi pbias vctrl vi vss nmos_slvt l=40n nfin=256 $ wide, so that the degeneration sets the slope
Ndeg vi vdd vss vss nmos_slvt l=110n nfin=7 $ triode at full gate drive, about 1.7 kOhm at tt; long for flicker
Ndio vi vi vss vss nmos_slvt l=100n nfin=9 $ diode, takes over as the triode device bends; long for flicker
Npdiode pbias pbias vdd vdd pmos_slvt l=40n nfin=64 $ PMOS tails mirror this at 320:64, wide to leave Nvi headroom at ss
Npmirror nbias pbias vdd vdd pmos_slvt l=40n nfin=64 $ copies the V-to-I current to the NMOS side
Nndiode nbias nbias vss vss nmos_slvt l=40n nfin=64 $ NMOS tails mirror this at 320:64
Nstand pbias vdd vstand vss nmos_slvt l=40n nfin=16 $ standing current, keeps the mirrors out of subthreshold at the bottom of the window
Nsdeg vstand vdd vss vss nmos_slvt l=100n nfin=2 $ triode like Ndeg, so the standing share holds over corners; 45 uA at tt
Cvstand vstand vss {cwire}
Cpbias pbias vss {cwire}
Cnbias nbias vss {cwire}
Cvi vi vss {cwire}

* stage 0
Nptail0 vp0 pbias vdd vdd pmos_slvt l=40n nfin=320 $ controlled leg, half the inverter so that the tails set the current and the slope stays even
Npfloor0 vp0 vss vdd vdd pmos_slvt l=40n nfin=100 $ fixed leg, runs the ring at vctrl = 0
Npinv0 s0 out vp0 vdd pmos_slvt l=40n nfin=640 $ twice the minimum length for flicker, width for about 2.5 mW
Nninv0 s0 out vn0 vss nmos_slvt l=40n nfin=640 $ twice the minimum length for flicker, width for about 2.5 mW
Nnfloor0 vn0 vdd vss vss nmos_slvt l=40n nfin=100 $ fixed leg, runs the ring at vctrl = 0
Nntail0 vn0 nbias vss vss nmos_slvt l=40n nfin=320 $ controlled leg, half the inverter so that the tails set the current and the slope stays even
Cvp0 vp0 vss {cwire}
Cvn0 vn0 vss {cwire}
Cs0 s0 vss {cwire}

* stage 1
Nptail1 vp1 pbias vdd vdd pmos_slvt l=40n nfin=320 $ as stage 0
Npfloor1 vp1 vss vdd vdd pmos_slvt l=40n nfin=100 $ as stage 0
Npinv1 s1 s0 vp1 vdd pmos_slvt l=40n nfin=640 $ as stage 0
Nninv1 s1 s0 vn1 vss nmos_slvt l=40n nfin=640 $ as stage 0
Nnfloor1 vn1 vdd vss vss nmos_slvt l=40n nfin=100 $ as stage 0
Nntail1 vn1 nbias vss vss nmos_slvt l=40n nfin=320 $ as stage 0
Cvp1 vp1 vss {cwire}
Cvn1 vn1 vss {cwire}
Cs1 s1 vss {cwire}

* stage 2, drives out
Nptail2 vp2 pbias vdd vdd pmos_slvt l=40n nfin=320 $ as stage 0
Npfloor2 vp2 vss vdd vdd pmos_slvt l=40n nfin=100 $ as stage 0
Npinv2 out s1 vp2 vdd pmos_slvt l=40n nfin=640 $ as stage 0
Nninv2 out s1 vn2 vss nmos_slvt l=40n nfin=640 $ as stage 0
Nnfloor2 vn2 vdd vss vss nmos_slvt l=40n nfin=100 $ as stage 0
Nntail2 vn2 nbias vss vss nmos_slvt l=40n nfin=320 $ as stage 0
Cvp2 vp2 vss {cwire}
Cvn2 vn2 vss {cwire}
Cout out vss {cwire}

* capacitor bank, 1 2 4 8 units on every stage node
* The switches carry one fin per fF. With fewer fins their resistance hides part of each
* unit while the edges are fast, which bends the curves of the middle bands at ss.
Cb00 s0 x00 {19f*cscale}
Nsw00 x00 b0 vss vss nmos_rvt l=20n nfin=19 $ one fin per fF, see bank note
Cx00 x00 vss {cwire}
Cb01 s0 x01 {38f*cscale}
Nsw01 x01 b1 vss vss nmos_rvt l=20n nfin=38 $ two units
Cx01 x01 vss {cwire}
Cb02 s0 x02 {76f*cscale}
Nsw02 x02 b2 vss vss nmos_rvt l=20n nfin=76 $ four units
Cx02 x02 vss {cwire}
Cb03 s0 x03 {152f*cscale}
Nsw03 x03 b3 vss vss nmos_rvt l=20n nfin=152 $ eight units
Cx03 x03 vss {cwire}
Cb10 s1 x10 {19f*cscale}
Nsw10 x10 b0 vss vss nmos_rvt l=20n nfin=19 $ one fin per fF, see bank note
Cx10 x10 vss {cwire}
Cb11 s1 x11 {38f*cscale}
Nsw11 x11 b1 vss vss nmos_rvt l=20n nfin=38 $ two units
Cx11 x11 vss {cwire}
Cb12 s1 x12 {76f*cscale}
Nsw12 x12 b2 vss vss nmos_rvt l=20n nfin=76 $ four units
Cx12 x12 vss {cwire}
Cb13 s1 x13 {152f*cscale}
Nsw13 x13 b3 vss vss nmos_rvt l=20n nfin=152 $ eight units
Cx13 x13 vss {cwire}
Cb20 out x20 {19f*cscale}
Nsw20 x20 b0 vss vss nmos_rvt l=20n nfin=19 $ one fin per fF, see bank note
Cx20 x20 vss {cwire}
Cb21 out x21 {38f*cscale}
Nsw21 x21 b1 vss vss nmos_rvt l=20n nfin=38 $ two units
Cx21 x21 vss {cwire}
Cb22 out x22 {76f*cscale}
Nsw22 x22 b2 vss vss nmos_rvt l=20n nfin=76 $ four units
Cx22 x22 vss {cwire}
Cb23 out x23 {152f*cscale}
Nsw23 x23 b3 vss vss nmos_rvt l=20n nfin=152 $ eight units
Cx23 x23 vss {cwire}
.ends ring
