* Program and swallow counters, TSPC, fb retimed by ck
.subckt counters ck p0 p1 p2 p3 s0 s1 mc fb vdd vss

* Regular-threshold devices, as in tspc_dff. In development runs (schematic) the counters
* still count at 7 GHz at ss against the 2.93 GHz they must reach, so speed is not short.

* program counter, q3..q0 counts P down to 1 and reloads P. A count of 0 wraps to 15,
* so any power-up state reaches the loop within 16 edges.
X0 d0 ck q0 qb0 vdd vss tspc_dff
X1 d1 ck q1 qb1 vdd vss tspc_dff
X2 d2 ck q2 qb2 vdd vss tspc_dff
X3 d3 ck q3 qb3 vdd vss tspc_dff

* low zero flags, y01 = not (q0 or q1), y012 = not (q0 or q1 or q2)
Ny01p0 y01m q0 vdd vdd pmos_rvt l=20n nfin=1 $ NOR2 pull-up, one gate load
Ny01p1 y01 q1 y01m vdd pmos_rvt l=20n nfin=1 $ NOR2 pull-up, one gate load
Ny01n0 y01 q0 vss vss nmos_rvt l=20n nfin=1 $ NOR2 pull-down, one gate load
Ny01n1 y01 q1 vss vss nmos_rvt l=20n nfin=1 $ NOR2 pull-down, one gate load
Ny012p0 y012m0 q0 vdd vdd pmos_rvt l=20n nfin=1 $ NOR3 pull-up, slow side has a whole period
Ny012p1 y012m1 q1 y012m0 vdd pmos_rvt l=20n nfin=1 $ NOR3 pull-up, slow side has a whole period
Ny012p2 y012 q2 y012m1 vdd pmos_rvt l=20n nfin=1 $ NOR3 pull-up, slow side has a whole period
Ny012n0 y012 q0 vss vss nmos_rvt l=20n nfin=1 $ NOR3 pull-down, one gate load
Ny012n1 y012 q1 vss vss nmos_rvt l=20n nfin=1 $ NOR3 pull-down, one gate load
Ny012n2 y012 q2 vss vss nmos_rvt l=20n nfin=1 $ NOR3 pull-down, one gate load

* decrement, x1 = q1 xor q0, x2 = q2 xnor y01, x3 = q3 xnor y012
Nx1p0 x1m q1 vdd vdd pmos_rvt l=20n nfin=1 $ AOI21 pull-up, parallel pair
Nx1p1 x1m q0 vdd vdd pmos_rvt l=20n nfin=1 $ AOI21 pull-up, parallel pair
Nx1p2 x1 y01 x1m vdd pmos_rvt l=20n nfin=1 $ AOI21 pull-up, series device
Nx1n0 x1 q1 x1s vss nmos_rvt l=20n nfin=1 $ AOI21 pull-down, series pair
Nx1n1 x1s q0 vss vss nmos_rvt l=20n nfin=1 $ AOI21 pull-down, series pair
Nx1n2 x1 y01 vss vss nmos_rvt l=20n nfin=1 $ AOI21 pull-down, parallel device

Na2p0 a2 q2 vdd vdd pmos_rvt l=20n nfin=1 $ NAND2 pull-up, one gate load
Na2p1 a2 y01 vdd vdd pmos_rvt l=20n nfin=1 $ NAND2 pull-up, one gate load
Na2n0 a2 q2 a2s vss nmos_rvt l=20n nfin=1 $ NAND2 pull-down, series pair
Na2n1 a2s y01 vss vss nmos_rvt l=20n nfin=1 $ NAND2 pull-down, series pair
Nx2p0 x2m q2 vdd vdd pmos_rvt l=20n nfin=1 $ OAI21 pull-up, series pair
Nx2p1 x2 y01 x2m vdd pmos_rvt l=20n nfin=1 $ OAI21 pull-up, series pair
Nx2p2 x2 a2 vdd vdd pmos_rvt l=20n nfin=1 $ OAI21 pull-up, parallel device
Nx2n0 x2s q2 vss vss nmos_rvt l=20n nfin=1 $ OAI21 pull-down, parallel pair
Nx2n1 x2s y01 vss vss nmos_rvt l=20n nfin=1 $ OAI21 pull-down, parallel pair
Nx2n2 x2 a2 x2s vss nmos_rvt l=20n nfin=1 $ OAI21 pull-down, series device

Na3p0 a3 q3 vdd vdd pmos_rvt l=20n nfin=1 $ NAND2 pull-up, one gate load
Na3p1 a3 y012 vdd vdd pmos_rvt l=20n nfin=1 $ NAND2 pull-up, one gate load
Na3n0 a3 q3 a3s vss nmos_rvt l=20n nfin=1 $ NAND2 pull-down, series pair
Na3n1 a3s y012 vss vss nmos_rvt l=20n nfin=1 $ NAND2 pull-down, series pair
Nx3p0 x3m q3 vdd vdd pmos_rvt l=20n nfin=1 $ OAI21 pull-up, series pair
Nx3p1 x3 y012 x3m vdd pmos_rvt l=20n nfin=1 $ OAI21 pull-up, series pair
Nx3p2 x3 a3 vdd vdd pmos_rvt l=20n nfin=1 $ OAI21 pull-up, parallel device
Nx3n0 x3s q3 vss vss nmos_rvt l=20n nfin=1 $ OAI21 pull-down, parallel pair
Nx3n1 x3s y012 vss vss nmos_rvt l=20n nfin=1 $ OAI21 pull-down, parallel pair
Nx3n2 x3 a3 x3s vss nmos_rvt l=20n nfin=1 $ OAI21 pull-down, series device

* terminal count, tc = q0 and not (q1 or q2 or q3), that is a count of 1
Nzp1 zm1 q1 vdd vdd pmos_rvt l=20n nfin=1 $ NOR3 pull-up, slow side has a whole period
Nzp2 zm2 q2 zm1 vdd pmos_rvt l=20n nfin=1 $ NOR3 pull-up, slow side has a whole period
Nzp3 z q3 zm2 vdd pmos_rvt l=20n nfin=1 $ NOR3 pull-up, slow side has a whole period
Nzn1 z q1 vss vss nmos_rvt l=20n nfin=1 $ NOR3 pull-down, one gate load
Nzn2 z q2 vss vss nmos_rvt l=20n nfin=1 $ NOR3 pull-down, one gate load
Nzn3 z q3 vss vss nmos_rvt l=20n nfin=1 $ NOR3 pull-down, one gate load
Ntcbp0 tcb q0 vdd vdd pmos_rvt l=20n nfin=1 $ NAND2 pull-up, drives the inverter and a flip-flop
Ntcbp1 tcb z vdd vdd pmos_rvt l=20n nfin=1 $ NAND2 pull-up, drives the inverter and a flip-flop
Ntcbn0 tcb q0 tcbs vss nmos_rvt l=20n nfin=1 $ NAND2 pull-down, series pair
Ntcbn1 tcbs z vss vss nmos_rvt l=20n nfin=1 $ NAND2 pull-down, series pair
Ntcp tc tcb vdd vdd pmos_rvt l=20n nfin=2 $ fans out to five gates
Ntcn tc tcb vss vss nmos_rvt l=20n nfin=2 $ fans out to five gates

* reload, l = not (tc and p), d = not (x and l). The decrement of a count of 1 is all
* zeros, so loading P is an OR onto it.
Nl0p0 l0 tc vdd vdd pmos_rvt l=20n nfin=1 $ NAND2 pull-up, one gate load
Nl0p1 l0 p0 vdd vdd pmos_rvt l=20n nfin=1 $ NAND2 pull-up, static input
Nl0n0 l0 tc l0s vss nmos_rvt l=20n nfin=1 $ NAND2 pull-down, series pair
Nl0n1 l0s p0 vss vss nmos_rvt l=20n nfin=1 $ NAND2 pull-down, series pair
Nl1p0 l1 tc vdd vdd pmos_rvt l=20n nfin=1 $ NAND2 pull-up, one gate load
Nl1p1 l1 p1 vdd vdd pmos_rvt l=20n nfin=1 $ NAND2 pull-up, static input
Nl1n0 l1 tc l1s vss nmos_rvt l=20n nfin=1 $ NAND2 pull-down, series pair
Nl1n1 l1s p1 vss vss nmos_rvt l=20n nfin=1 $ NAND2 pull-down, series pair
Nl2p0 l2 tc vdd vdd pmos_rvt l=20n nfin=1 $ NAND2 pull-up, one gate load
Nl2p1 l2 p2 vdd vdd pmos_rvt l=20n nfin=1 $ NAND2 pull-up, static input
Nl2n0 l2 tc l2s vss nmos_rvt l=20n nfin=1 $ NAND2 pull-down, series pair
Nl2n1 l2s p2 vss vss nmos_rvt l=20n nfin=1 $ NAND2 pull-down, series pair
Nl3p0 l3 tc vdd vdd pmos_rvt l=20n nfin=1 $ NAND2 pull-up, one gate load
Nl3p1 l3 p3 vdd vdd pmos_rvt l=20n nfin=1 $ NAND2 pull-up, static input
Nl3n0 l3 tc l3s vss nmos_rvt l=20n nfin=1 $ NAND2 pull-down, series pair
Nl3n1 l3s p3 vss vss nmos_rvt l=20n nfin=1 $ NAND2 pull-down, series pair

Nd0p0 d0 q0 vdd vdd pmos_rvt l=20n nfin=1 $ NAND2 pull-up, drives one flip-flop
Nd0p1 d0 l0 vdd vdd pmos_rvt l=20n nfin=1 $ NAND2 pull-up, drives one flip-flop
Nd0n0 d0 q0 d0s vss nmos_rvt l=20n nfin=1 $ NAND2 pull-down, series pair
Nd0n1 d0s l0 vss vss nmos_rvt l=20n nfin=1 $ NAND2 pull-down, series pair
Nd1p0 d1 x1 vdd vdd pmos_rvt l=20n nfin=1 $ NAND2 pull-up, drives one flip-flop
Nd1p1 d1 l1 vdd vdd pmos_rvt l=20n nfin=1 $ NAND2 pull-up, drives one flip-flop
Nd1n0 d1 x1 d1s vss nmos_rvt l=20n nfin=1 $ NAND2 pull-down, series pair
Nd1n1 d1s l1 vss vss nmos_rvt l=20n nfin=1 $ NAND2 pull-down, series pair
Nd2p0 d2 x2 vdd vdd pmos_rvt l=20n nfin=1 $ NAND2 pull-up, drives one flip-flop
Nd2p1 d2 l2 vdd vdd pmos_rvt l=20n nfin=1 $ NAND2 pull-up, drives one flip-flop
Nd2n0 d2 x2 d2s vss nmos_rvt l=20n nfin=1 $ NAND2 pull-down, series pair
Nd2n1 d2s l2 vss vss nmos_rvt l=20n nfin=1 $ NAND2 pull-down, series pair
Nd3p0 d3 x3 vdd vdd pmos_rvt l=20n nfin=1 $ NAND2 pull-up, drives one flip-flop
Nd3p1 d3 l3 vdd vdd pmos_rvt l=20n nfin=1 $ NAND2 pull-up, drives one flip-flop
Nd3n0 d3 x3 d3s vss nmos_rvt l=20n nfin=1 $ NAND2 pull-down, series pair
Nd3n1 d3s l3 vss vss nmos_rvt l=20n nfin=1 $ NAND2 pull-down, series pair

* fb, retimed by ck. The flip-flop stores not tc, so its qb sits low between pulses, where
* a TSPC output cannot dip at the clock edge.
Xfb tcb ck fq fqb vdd vss tspc_dff
Nfbp fb fq vdd vdd pmos_rvt l=20n nfin=3 $ drives the phase detector input and its wire
Nfbn fb fq vss vss nmos_rvt l=20n nfin=3 $ drives the phase detector input and its wire

* swallow, mc high in the first S cycles, md = not (tc and s0 or s1 and (tc or fb)).
* With s1 = s0 = 1 it swallows two cycles, as for S = 2.
Nmdp0 mdm tc vdd vdd pmos_rvt l=20n nfin=1 $ complex gate pull-up, first group
Nmdp1 mdm s0 vdd vdd pmos_rvt l=20n nfin=1 $ complex gate pull-up, first group, static input
Nmdp2 md s1 mdm vdd pmos_rvt l=20n nfin=1 $ complex gate pull-up, second group, static input
Nmdp3 mdf tc mdm vdd pmos_rvt l=20n nfin=1 $ complex gate pull-up, second group, series pair
Nmdp4 md fb mdf vdd pmos_rvt l=20n nfin=1 $ complex gate pull-up, second group, series pair
Nmdn0 md tc mds0 vss nmos_rvt l=20n nfin=1 $ complex gate pull-down, tc and s0
Nmdn1 mds0 s0 vss vss nmos_rvt l=20n nfin=1 $ complex gate pull-down, tc and s0, static input
Nmdn2 md s1 mds1 vss nmos_rvt l=20n nfin=1 $ complex gate pull-down, s1 in series, static input
Nmdn3 mds1 tc vss vss nmos_rvt l=20n nfin=1 $ complex gate pull-down, tc or fb
Nmdn4 mds1 fb vss vss nmos_rvt l=20n nfin=1 $ complex gate pull-down, tc or fb
Xmc md ck mq mqb vdd vss tspc_dff
Nmcp mc mq vdd vdd pmos_rvt l=20n nfin=3 $ drives the prescaler modulus input and its wire
Nmcn mc mq vss vss nmos_rvt l=20n nfin=3 $ drives the prescaler modulus input and its wire

* wire load
Cd0 d0 vss {cwire}
Cd1 d1 vss {cwire}
Cd2 d2 vss {cwire}
Cd3 d3 vss {cwire}
Cy01 y01 vss {cwire}
Cy01m y01m vss {cwire}
Cy012 y012 vss {cwire}
Cy012m0 y012m0 vss {cwire}
Cy012m1 y012m1 vss {cwire}
Cx1 x1 vss {cwire}
Cx1m x1m vss {cwire}
Cx1s x1s vss {cwire}
Ca2 a2 vss {cwire}
Ca2s a2s vss {cwire}
Cx2 x2 vss {cwire}
Cx2m x2m vss {cwire}
Cx2s x2s vss {cwire}
Ca3 a3 vss {cwire}
Ca3s a3s vss {cwire}
Cx3 x3 vss {cwire}
Cx3m x3m vss {cwire}
Cx3s x3s vss {cwire}
Cz z vss {cwire}
Czm1 zm1 vss {cwire}
Czm2 zm2 vss {cwire}
Ctcb tcb vss {cwire}
Ctcbs tcbs vss {cwire}
Ctc tc vss {cwire}
Cl0 l0 vss {cwire}
Cl0s l0s vss {cwire}
Cl1 l1 vss {cwire}
Cl1s l1s vss {cwire}
Cl2 l2 vss {cwire}
Cl2s l2s vss {cwire}
Cl3 l3 vss {cwire}
Cl3s l3s vss {cwire}
Cd0s d0s vss {cwire}
Cd1s d1s vss {cwire}
Cd2s d2s vss {cwire}
Cd3s d3s vss {cwire}
Cfb fb vss {cwire}
Cmd md vss {cwire}
Cmdm mdm vss {cwire}
Cmdf mdf vss {cwire}
Cmds0 mds0 vss {cwire}
Cmds1 mds1 vss {cwire}
Cmc mc vss {cwire}
.ends counters
