* Inverter splitter, two and three stages with cross-coupled keepers
.subckt splitter in outp outn vdd vss

* true path
Npa1 a1 in vdd vdd pmos_slvt l=20n nfin=4 $ small, so that two stages take about as long as three
Nna1 a1 in vss vss nmos_slvt l=20n nfin=4 $ small, so that two stages take about as long as three
Npa2 outp a1 vdd vdd pmos_slvt l=20n nfin=8 $ drives 3 fF, the buffer and a keeper
Nna2 outp a1 vss vss nmos_slvt l=20n nfin=8 $ drives 3 fF, the buffer and a keeper

* complement path
Npb1 b1 in vdd vdd pmos_slvt l=20n nfin=2 $ light input load on the ring
Nnb1 b1 in vss vss nmos_slvt l=20n nfin=2 $ light input load on the ring
Npb2 b2 b1 vdd vdd pmos_slvt l=20n nfin=4 $ fanout of two
Nnb2 b2 b1 vss vss nmos_slvt l=20n nfin=4 $ fanout of two
Npb3 outn b2 vdd vdd pmos_slvt l=20n nfin=8 $ matches the true output stage
Nnb3 outn b2 vss vss nmos_slvt l=20n nfin=8 $ matches the true output stage

* keepers
Npk1 outn outp vdd vdd pmos_slvt l=20n nfin=2 $ a quarter of the output stage, pulls the edges together
Nnk1 outn outp vss vss nmos_slvt l=20n nfin=2 $ a quarter of the output stage, pulls the edges together
Npk2 outp outn vdd vdd pmos_slvt l=20n nfin=2 $ a quarter of the output stage, pulls the edges together
Nnk2 outp outn vss vss nmos_slvt l=20n nfin=2 $ a quarter of the output stage, pulls the edges together
Npk3 b2 a1 vdd vdd pmos_slvt l=20n nfin=1 $ inner keeper, weak
Nnk3 b2 a1 vss vss nmos_slvt l=20n nfin=1 $ inner keeper, weak
Npk4 a1 b2 vdd vdd pmos_slvt l=20n nfin=1 $ inner keeper, weak
Nnk4 a1 b2 vss vss nmos_slvt l=20n nfin=1 $ inner keeper, weak

Ca1 a1 vss {cwire}
Cb1 b1 vss {cwire}
Cb2 b2 vss {cwire}
Coutp outp vss {cwire}
Coutn outn vss {cwire}
.ends splitter
