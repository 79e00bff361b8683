* Sampling switch with a unit typed where the value goes
.subckt sampler in out ref frac hold clear vdd vss cs=0.6pF
Chold in vss {cs*cscale}
.ends sampler
