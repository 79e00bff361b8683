* two levels of subcircuit for the mismatch writer
.subckt inverter in out vdd vss
Nn out in vss vss nmos_lvt l=20n nfin=4 $ four fins
Np out in vdd vdd pmos_lvt l=20n
+ nfin=16 $ continued line
Cw out vss {cwire}
.ends inverter

.subckt pair a b vdd vss
xfirst a mid vdd vss inverter
xsecond mid b vdd vss inverter
Nload b b vss vss nmos_lvt l=20n nfin=1
.ends pair
