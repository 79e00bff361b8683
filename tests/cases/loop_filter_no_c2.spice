* Second-order passive loop filter with C2 left out of the defaults
.subckt loop_filter in vss r=4.5k c1=30p
Rzero in zero {r*rscale}
Czero zero vss {c1*cscale}
Cpole in vss {c2*cscale}
.ends loop_filter
