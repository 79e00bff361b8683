* Clock-feedback CML latch, transparent while ckp is high
.subckt cml_latch dp dn ckp ckn qp qn vbn vdd vss rl=6k

* loads; rl has the same default in cml_latch_mc and bias, whose replica sets the tail current
Rp vdd qp {rl*rload}
Rn vdd qn {rl*rload}

* Sizing at ss, 31 uA from a 0.24 V swing on 7.8 kOhm (42 uA at tt), checked with the delay
* analysis of "Current Mode Logic Latch and Prescaler Design Optimization in 0.18 um CMOS
* Technology", Section 4.3. With Co near 0.6 fF the stable delay
* Co*dV/(2*Is) is 2.3 ps. For 27 ps clock edges at 11 GHz the metastable window runs from
* T_DC(min) = 5.7 ps to T_DC(stable) = 16 ps, well inside the 45 ps half period, so the
* current is set by headroom and matching rather than by speed. These delays are for five-fin
* pairs. The twenty-fin pairs add drain and gate capacitance on qp and qn, and the divider
* still counts every ratio at 10 GHz at ff with seeded mismatch.

* The pairs are the kit's highest-threshold flavour (sram). A conducting pair device has its
* gate at vdd and its drain one swing below, so its Vds is its Vgs less the swing, and at ss
* the rvt pairs sat at Vdsat. The higher threshold gives that Vgs back, and the tail is twice
* as wide so that it still has room below the pair when low loads at ss call for 57 uA.

* sample and hold pairs
Nsp qn dp samp vss nmos_sram l=20n nfin=20 $ 1.6 uA a fin at ss, pair offset sigma 6.3 mV against the 0.24 V swing
Nsn qp dn samp vss nmos_sram l=20n nfin=20 $ matches Nsp
Nhp qn qp hold vss nmos_sram l=20n nfin=20 $ same density and 6.3 mV sigma as the sample pair
Nhn qp qn hold vss nmos_sram l=20n nfin=20 $ matches Nhp

* clock pair, switches driven rail to rail, with the cross-coupled feedback PMOS
Ncp samp ckp tail vss nmos_slvt l=20n nfin=8 $ 4 uA a fin keeps the switch drop near 34 mV at ss
Ncn hold ckn tail vss nmos_slvt l=20n nfin=8 $ matches Ncp
Nfp samp vss ckn vdd pmos_rvt l=40n nfin=1 $ one fin at twice minimum length limits the charge the clock drives into samp
Nfn hold vss ckp vdd pmos_rvt l=40n nfin=1 $ matches Nfp

* tail
Ntail tail vbn vss vss nmos_rvt l=20n nfin=32 $ 1 uA a fin at ss, Vdsat 105 mV; rvt puts vbn near the bias amplifier's mirror node

Cqp qp vss {cwire}
Cqn qn vss {cwire}
Csamp samp vss {cwire}
Chold hold vss {cwire}
Ctail tail vss {cwire}
.ends cml_latch
