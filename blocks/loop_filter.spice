* Second-order passive loop filter
* C2 is 1.2 pF less the sampler's hold capacitor (cs=0.6p), which the closed switch puts back in parallel.
.subckt loop_filter in vss r=4.5k c1=30p c2=0.6p
Rzero in zero {r*rscale}
Czero zero vss {c1*cscale}
Cpole in vss {c2*cscale}
Cw_zero zero vss {cwire}
.ends loop_filter
