* Sampling switch with a hold capacitor other than the design's, on a continuation line
.subckt sampler in out ref frac hold clear vdd vss
+ cs=0.3p
Chold in vss {cs*cscale}
.ends sampler
