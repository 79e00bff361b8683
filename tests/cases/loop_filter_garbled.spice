* Second-order passive loop filter with a unit typed where the value goes
.subckt loop_filter in vss r=4.5kohm c1=30p c2=1.2p
Rzero in zero {r*rscale}
Czero zero vss {c1*cscale}
Cpole in vss {c2*cscale}
.ends loop_filter
