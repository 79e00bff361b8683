* Reference current for the pump and tail bias for the CML latches
.subckt bias iref vbn vdd vss rl=6k

* reference string: vsr = 0.643 vdd sets the swing, vr = 0.571 vdd the reference current
Ra vdd vsr {50k*rscale}
Rb vsr vr {10k*rscale}
Rc vr vss {80k*rscale}

* Iref = vr / Rref, 8 uA at tt; Rref has the loop filter's spread, so Icp*R does not follow it
Rref x vss {50k*rscale}
Np1 x pg vdd vdd pmos_lvt l=100n nfin=24 $ low density and long channel keep Vdsat and output conductance low
Np2 iref pg vdd vdd pmos_lvt l=100n nfin=24 $ matches Np1; within 4% of 8 uA from 0.15 V to vdd - 0.2 V at tt
Np3 nb pg vdd vdd pmos_lvt l=100n nfin=48 $ twice Np1, bias for both amplifiers and the start-up sense
Nn1 nb nb vss vss nmos_lvt l=20n nfin=4 $ 16 uA diode for the amplifier tails
Cpg pg vdd {200f*cscale}

* amplifier holding x at vr
Na1 ax x at vss nmos_slvt l=20n nfin=4 $ low threshold, since the inputs sit near 0.4 V
Na2 pg vr at vss nmos_slvt l=20n nfin=4 $ matches Na1
Npa1 ax ax vdd vdd pmos_lvt l=40n nfin=4 $ mirror load, longer for gain
Npa2 pg ax vdd vdd pmos_lvt l=40n nfin=4 $ matches Npa1
Nat at nb vss vss nmos_lvt l=20n nfin=4 $ mirrors Nn1, 16 uA

* start-up: with no current nb is low, su rises and pulls pg down
Npsu su vss vdd vdd pmos_rvt l=100n nfin=1 $ weak pull-up, far below the 16 uA of Nsd once running
Nsd su nb vss vss nmos_lvt l=20n nfin=4 $ mirrors Nn1 and holds su low once the reference runs
Nsu pg su vss vss nmos_lvt l=20n nfin=2 $ pulls pg from vdd to below 0.4 V within 2 ns at ss

* replica of one latch, conducting side, with its ideal load of the same kind; every device
* is the latch device it stands for, fin for fin, or the replica asks for a different swing
Rrep vdd rep {rl*rload}
Nrd rep vdd rs vss nmos_sram l=20n nfin=20 $ as one cml_latch sample device, gate at the CML high level
Nrc rs vdd rt vss nmos_slvt l=20n nfin=8 $ as the cml_latch clock switch, gate at the rail
Nrt rt vbn vss vss nmos_rvt l=20n nfin=32 $ as the cml_latch tail

* amplifier holding the replica output at vsr, so the swing is 0.357 vdd at any rload
Nb1 bx rep bt vss nmos_lvt l=20n nfin=4 $ inputs near vdd - 0.25 V
Nb2 vbn vsr bt vss nmos_lvt l=20n nfin=4 $ matches Nb1
Npb1 bx bx vdd vdd pmos_lvt l=40n nfin=4 $ mirror load, longer for gain
Npb2 vbn bx vdd vdd pmos_lvt l=40n nfin=4 $ matches Npb1
Nbt bt nb vss vss nmos_lvt l=20n nfin=4 $ mirrors Nn1, 16 uA
Cvbn vbn vss {100f*cscale}
Cvbnw vbn vss {cwire}

Cvsr vsr vss {cwire}
Cvr vr vss {cwire}
Cpgw pg vss {cwire}
Cx x vss {cwire}
Cnb nb vss {cwire}
Cax ax vss {cwire}
Cat at vss {cwire}
Csu su vss {cwire}
Crep rep vss {cwire}
Crs rs vss {cwire}
Crt rt vss {cwire}
Cbx bx vss {cwire}
Cbt bt vss {cwire}
Ciref iref vss {cwire}
.ends bias
