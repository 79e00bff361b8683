* CML to rail-to-rail CMOS converter
.subckt cml2cmos inp inn out vdd vss

* tail bias from a resistor, since no bias pin reaches the converter
Rbias vdd nb {20k*rscale}
Nbias nb nb vss vss nmos_lvt l=20n nfin=4 $ about 17 uA from 20 kOhm at tt
Ntail tail nb vss vss nmos_lvt l=20n nfin=8 $ twice the diode, 33 uA at tt and 26 uA at ss

* differential stage with mirror load, o1 follows inp
Nip ax inp tail vss nmos_lvt l=20n nfin=8 $ pair offset sigma 10 mV, a tenth of the swing it must steer at ss
Nin o1 inn tail vss nmos_lvt l=20n nfin=8 $ matches Nip
Npa ax ax vdd vdd pmos_lvt l=20n nfin=8 $ mirror diode, 10 mV pair offset sigma with Npo
Npo o1 ax vdd vdd pmos_lvt l=20n nfin=8 $ mirror output, same fins as the diode

* output inverters
Nn1 o2 o1 vss vss nmos_lvt l=20n nfin=2 $ light load on o1
Np1 o2 o1 vdd vdd pmos_lvt l=20n nfin=2 $ matches Nn1 for a mid-rail threshold
Nn2 out o2 vss vss nmos_lvt l=20n nfin=4 $ drives the counters' clock tree
Np2 out o2 vdd vdd pmos_lvt l=20n nfin=4 $ matches Nn2

Cnb nb vss {cwire}
Ctail tail vss {cwire}
Cax ax vss {cwire}
Co1 o1 vss {cwire}
Co2 o2 vss {cwire}
Cout out vss {cwire}
.ends cml2cmos
