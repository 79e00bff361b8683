* Two-stage tapered clock buffer
.subckt buffer in out vdd vss
Npin mid in vdd vdd pmos_slvt l=20n nfin=4 $ light load on the splitter
Nnin mid in vss vss nmos_slvt l=20n nfin=4 $ light load on the splitter
Npout out mid vdd vdd pmos_slvt l=20n nfin=16 $ fanout of four into the serializer input and 10 fF
Nnout out mid vss vss nmos_slvt l=20n nfin=16 $ fanout of four into the serializer input and 10 fF
Cmid mid vss {cwire}
Cout out vss {cwire}
.ends buffer
