* latch with a PMOS and an NMOS tail on the bias net
.subckt load_latch d q bias vdd vss
Ntail tail bias vss vss nmos_lvt l=20n nfin=16
Nptail ptail bias vdd vdd pmos_lvt l=20n nfin=4
Nsw q d tail vss nmos_lvt l=20n nfin=8
Rq vdd q 6k
.ends load_latch
