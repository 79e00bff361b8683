* kept block that drives the control and bias nets
.subckt load_keep_drive in ctl bias vdd vss
Nd ctl in vss vss nmos_lvt l=20n nfin=2
Rb vdd bias 10k
Nb bias bias vss vss nmos_lvt l=20n nfin=4
.ends load_keep_drive
