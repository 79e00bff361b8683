* Second-order passive loop filter, values other than the design's
.subckt loop_filter in vss r=3.3k
+ c1=22p c2=0.9p
Rzero in zero {r*rscale}
Czero zero vss {c1*cscale}
Cpole in vss {c2*cscale}
.ends loop_filter
