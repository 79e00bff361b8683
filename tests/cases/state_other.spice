* block left out of the state
.subckt other a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
.ends other
