Gismon ring bench with its vctrl parameter left out
.include header.spice
.include cells.spice
.param band=7
vcontrol control 0 pwl(0 0.35)
xring control b0 b1 b2 b3 ring_out vdd 0 ring
.tran {maxstep} {stop} 0 {maxstep} uic
.end
