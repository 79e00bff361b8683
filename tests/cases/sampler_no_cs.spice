* Sampling switch with Cs left out of the defaults
.subckt sampler in out ref frac hold clear vdd vss
Chold in vss {cs*cscale}
.ends sampler
