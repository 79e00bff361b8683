* ss
.include /opt/pdk/asap7/models/ngspice/7nm_SS.pm
.option seed=1 
.temp 125
.param rscale=1.2
.param cscale=1.1
.param cwire=1.5e-16
