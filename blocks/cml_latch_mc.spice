* Master latch of the second flip-flop, D = Q1 and (MC or not Q2), transparent while ckp is high
.subckt cml_latch_mc dp dn ckp ckn qp qn vbn mcp mcn q2p q2n vdd vss rl=6k

* loads, as in cml_latch
Rp vdd qp {rl*rload}
Rn vdd qn {rl*rload}

* The modulus term shares the loads with the Q1 pair instead of stacking under it. The Q1 pair
* runs at half current and the modulus branch at full current, so with mc low and Q2 high the
* branch pulls qp down harder than Q1 can pull qn, and D is 0 whatever Q1 is. With mc high or
* Q2 low the branch current goes to vdd and D follows Q1. While sampling, the swing is half the
* usual one; the hold pair at full current restores it before the slave samples.

* Q1 pair at half current
Ntails tails vbn vss vss nmos_rvt l=20n nfin=16 $ half of the cml_latch tail at the same density
Ncs samp ckp tails vss nmos_slvt l=20n nfin=4 $ half of the cml_latch clock switch
Nds vdd ckn tails vss nmos_slvt l=20n nfin=4 $ dumps the Q1 current while holding
Nsp qn dp samp vss nmos_sram l=20n nfin=12 $ 1.3 uA a fin at ss, pair offset sigma 8.2 mV against the half swing
Nsn qp dn samp vss nmos_sram l=20n nfin=12 $ matches Nsp

* hold pair at full current
Ntailh tailh vbn vss vss nmos_rvt l=20n nfin=32 $ as the cml_latch tail
Nch hold ckn tailh vss nmos_slvt l=20n nfin=8 $ as the cml_latch clock switch
Ndh vdd ckp tailh vss nmos_slvt l=20n nfin=8 $ dumps the hold current while sampling
Nhp qn qp hold vss nmos_sram l=20n nfin=20 $ as the cml_latch hold pair
Nhn qp qn hold vss nmos_sram l=20n nfin=20 $ matches Nhp
Nfs samp vss ckn vdd pmos_rvt l=40n nfin=1 $ clock feedback as in cml_latch
Nfh hold vss ckp vdd pmos_rvt l=40n nfin=1 $ matches Nfs

* modulus branch at full current
Ntailm tailm vbn vss vss nmos_rvt l=20n nfin=32 $ as the cml_latch tail; the least Vds margin, under two switches
Nmh vdd mcp tailm vss nmos_slvt l=20n nfin=12 $ rail-driven; two switches in series, so each is wider than a clock switch
Nml mcsw mcn tailm vss nmos_slvt l=20n nfin=12 $ matches Nmh
Ncm q2s ckp mcsw vss nmos_slvt l=20n nfin=12 $ second switch of the stack, same width
Ndm vdd ckn mcsw vss nmos_slvt l=20n nfin=12 $ dumps the branch while holding
Nqp qp q2p q2s vss nmos_sram l=20n nfin=20 $ same flavour and density as the latch pairs, pair offset sigma 6.3 mV
Nqn vdd q2n q2s vss nmos_sram l=20n nfin=20 $ matches Nqp

Cqp qp vss {cwire}
Cqn qn vss {cwire}
Csamp samp vss {cwire}
Chold hold vss {cwire}
Ctails tails vss {cwire}
Ctailh tailh vss {cwire}
Ctailm tailm vss {cwire}
Cmcsw mcsw vss {cwire}
Cq2s q2s vss {cwire}
.ends cml_latch_mc
