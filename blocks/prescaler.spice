* Synchronous 3/4 prescaler, mc high divides by 4
.subckt prescaler ckp ckn mc outp outn vbn vdd vss

* Timing of mc. The decision is the ckp rising edge that ends the state Q1 = Q2 = 1, and outp
* (not Q1) rises just after it, so outp rising is the counters' clock edge. The next decision
* comes three or four input periods later and mc must be settled one input period before it:
* the counters get one outp period less one input period, less the prescaler's clock-to-output
* delay, from outp rising to mc settled at this pin.

* modulus control to complementary rail levels for the modulus switches
Nmcbn mcb mc vss vss nmos_lvt l=20n nfin=2 $ drives 12 switch fins and the next inverter in about 10 ps
Nmcbp mcb mc vdd vdd pmos_lvt l=20n nfin=2 $ matches Nmcbn
Nmcpn mcp mcb vss vss nmos_lvt l=20n nfin=2 $ drives 12 switch fins
Nmcpp mcp mcb vdd vdd pmos_lvt l=20n nfin=2 $ matches Nmcpn

* first flip-flop, D1 = not Q2; Q1 is on outn
Xm1 q2n q2p ckn ckp m1p m1n vbn vdd vss cml_latch
Xs1 m1p m1n ckp ckn outn outp vbn vdd vss cml_latch

* second flip-flop, D2 = Q1 and (MC or not Q2)
Xm2 outn outp ckn ckp m2p m2n vbn mcp mcb q2p q2n vdd vss cml_latch_mc
Xs2 m2p m2n ckp ckn q2p q2n vbn vdd vss cml_latch

* latch outputs carry their wire load inside the latches
Cmcb mcb vss {cwire}
Cmcp mcp vss {cwire}
.ends prescaler
