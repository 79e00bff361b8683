* block kept in the state
.subckt keep a y iref vdd vss
Nn1 inner a vss vss nmos_lvt l=20n nfin=2 $ inverter
Np1 inner a vdd vdd pmos_lvt l=20n nfin=3 $ inverter
Rbias iref vss 10k
Cw inner vss {cwire}
Nn2 y inner vss vss nmos_lvt l=20n nfin=2
Np2 y inner vdd vdd pmos_lvt l=20n nfin=3
.ends keep
