* top of the state extraction cases: two kept blocks, one left out
.subckt top in out b0 vdd vss
xkeep in mid bias_net vdd vss keep
xfilter mid vss rc r=1k
+ c=2p
xother mid out vdd vss other
.ends top
