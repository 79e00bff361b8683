* tt cwire=3e-16
.include /pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7
.param cwire=3e-16
