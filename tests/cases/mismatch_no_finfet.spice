* passives only, under one level of hierarchy
.subckt load a vss
R1 a vss {6k*rload}
C1 a vss {cwire}
.ends load

.subckt top a vss
xload a vss load
.ends top
