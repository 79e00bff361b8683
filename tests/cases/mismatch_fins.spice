* one-fin and four-fin pairs under a latch, for the mismatch writer's records
.subckt halves a b tail vss
Nwide a b tail vss nmos_rvt l=20n nfin=4 $ four fins
Nnarrow b a tail vss nmos_rvt l=20n nfin=1 $ one fin
.ends halves

.subckt latch a b vss
xhalf a b tail vss halves
Ntail tail vss vss vss nmos_lvt l=20n nfin=16
R1 a 0 6k
.ends latch
