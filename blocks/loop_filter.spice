* Second-order passive loop filter
.subckt loop_filter in vss r=4.5k c1=30p c2=1.2p
Rzero in zero {r*rscale}
Czero zero vss {c1*cscale}
Cpole in vss {c2*cscale}
Cw_zero zero vss {cwire}
.ends loop_filter
