* Rising-edge TSPC flip-flop, eleven transistors
.subckt tspc_dff d ck q qb vdd vss

* Regular-threshold devices throughout, because a, b and qb are dynamic. With lvt devices a
* held-low qb leaked past the output inverter's threshold within a 2 ns clock low phase at
* ff, 125 C (development run, schematic, 250 MHz clock).

* stage 1, clocked p-latch
Np1d s1 d vdd vdd pmos_rvt l=20n nfin=2 $ two PMOS in series, two fins each to match Nn1d
Np1c a ck s1 vdd pmos_rvt l=20n nfin=2 $ two PMOS in series, two fins each to match Nn1d
Nn1d a d vss vss nmos_rvt l=20n nfin=1 $ one fin, a drives only Nn2a

* stage 2, precharged n-stage
Np2c b ck vdd vdd pmos_rvt l=20n nfin=1 $ precharge has the whole low phase
Nn2a b a s2 vss nmos_rvt l=20n nfin=2 $ b must fall before qb dips far
Nn2c s2 ck vss vss nmos_rvt l=20n nfin=2 $ in series with Nn2a, same width

* stage 3, clocked n-latch. The clocked device sits at qb, so a held qb shares no charge
* with s3 during the low phase.
Np3b qb b vdd vdd pmos_rvt l=20n nfin=2 $ drives qb and the output inverter
Nn3c qb ck s3 vss nmos_rvt l=20n nfin=1 $ narrow to limit the dip on qb while b falls
Nn3b s3 b vss vss nmos_rvt l=20n nfin=1 $ in series with Nn3c, same width

* output
Np4 q qb vdd vdd pmos_rvt l=20n nfin=2 $ static q for up to five gate loads
Nn4 q qb vss vss nmos_rvt l=20n nfin=2 $ matched to Np4 for a mid-rail threshold

Ca a vss {cwire}
Cb b vss {cwire}
Cs1 s1 vss {cwire}
Cs2 s2 vss {cwire}
Cs3 s3 vss {cwire}
Cqb qb vss {cwire}
Cq q vss {cwire}
.ends tspc_dff
