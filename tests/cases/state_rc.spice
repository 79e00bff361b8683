* second kept block, with parameters and a continuation line
.subckt rc in vss r=1k c=1p
Rzero in zero {r}
Czero zero vss
+ {c}
.ends rc
