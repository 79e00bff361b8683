* top of the gate-load cases: two kept blocks and the blocks that load their nets
.subckt load_top ref out vdd vss
xkeep ref ctl bias vdd vss load_keep_drive
xfilter ctl vss rc
xosc ctl out vdd vss load_osc
xdiv out bias vdd vss load_div
.ends load_top
