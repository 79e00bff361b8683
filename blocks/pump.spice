* Current-steering charge pump with a replica trim and a 4-bit current DAC
.subckt pump up upb dn dnb c0 c1 c2 c3 hold iref out vdd vss

* reference and tail bias
Nref iref iref vss vss nmos_rvt l=40n nfin=16 $ 8 uA at 0.5 uA a fin, vdssat 115 mV at ss
Nbias_sink tail_bias iref vss vss nmos_rvt l=40n nfin=16 $ one unit, 8 uA for the PMOS tails
Nbias_diode tail_bias tail_bias vdd vdd pmos_lvt l=40n nfin=16 $ 0.5 uA a fin, as the NMOS side
Cref iref vss {0.2p*cscale}
Cw_tail_bias tail_bias vss {cwire}

* code and hold
Nhold_inv_n holdb hold vss vss nmos_lvt l=20n nfin=2 $ static control
Nhold_inv_p holdb hold vdd vdd pmos_lvt l=20n nfin=2 $ static control
Cw_holdb holdb vss {cwire}
Nc0_inv_n c0b c0 vss vss nmos_lvt l=20n nfin=2 $ static control
Nc0_inv_p c0b c0 vdd vdd pmos_lvt l=20n nfin=2 $ static control
Nenable0_code enable0 c0b vss vss nmos_lvt l=20n nfin=2 $ static control
Nenable0_hold enable0 hold vss vss nmos_lvt l=20n nfin=2 $ static control
Nenable0_phold enable0_stack hold vdd vdd pmos_lvt l=20n nfin=2 $ static control
Nenable0_pcode enable0 c0b enable0_stack vdd pmos_lvt l=20n nfin=2 $ static control
Ndisable0_n disable0 enable0 vss vss nmos_lvt l=20n nfin=2 $ static control
Ndisable0_p disable0 enable0 vdd vdd pmos_lvt l=20n nfin=2 $ static control
Cw_c0b c0b vss {cwire}
Cw_enable0 enable0 vss {cwire}
Cw_enable0_stack enable0_stack vss {cwire}
Cw_disable0 disable0 vss {cwire}
Nc1_inv_n c1b c1 vss vss nmos_lvt l=20n nfin=2 $ static control
Nc1_inv_p c1b c1 vdd vdd pmos_lvt l=20n nfin=2 $ static control
Nenable1_code enable1 c1b vss vss nmos_lvt l=20n nfin=2 $ static control
Nenable1_hold enable1 hold vss vss nmos_lvt l=20n nfin=2 $ static control
Nenable1_phold enable1_stack hold vdd vdd pmos_lvt l=20n nfin=2 $ static control
Nenable1_pcode enable1 c1b enable1_stack vdd pmos_lvt l=20n nfin=2 $ static control
Ndisable1_n disable1 enable1 vss vss nmos_lvt l=20n nfin=2 $ static control
Ndisable1_p disable1 enable1 vdd vdd pmos_lvt l=20n nfin=2 $ static control
Cw_c1b c1b vss {cwire}
Cw_enable1 enable1 vss {cwire}
Cw_enable1_stack enable1_stack vss {cwire}
Cw_disable1 disable1 vss {cwire}
Nc2_inv_n c2b c2 vss vss nmos_lvt l=20n nfin=2 $ static control
Nc2_inv_p c2b c2 vdd vdd pmos_lvt l=20n nfin=2 $ static control
Nenable2_code enable2 c2b vss vss nmos_lvt l=20n nfin=2 $ static control
Nenable2_hold enable2 hold vss vss nmos_lvt l=20n nfin=2 $ static control
Nenable2_phold enable2_stack hold vdd vdd pmos_lvt l=20n nfin=2 $ static control
Nenable2_pcode enable2 c2b enable2_stack vdd pmos_lvt l=20n nfin=2 $ static control
Ndisable2_n disable2 enable2 vss vss nmos_lvt l=20n nfin=2 $ static control
Ndisable2_p disable2 enable2 vdd vdd pmos_lvt l=20n nfin=2 $ static control
Cw_c2b c2b vss {cwire}
Cw_enable2 enable2 vss {cwire}
Cw_enable2_stack enable2_stack vss {cwire}
Cw_disable2 disable2 vss {cwire}
Nc3_inv_n c3b c3 vss vss nmos_lvt l=20n nfin=2 $ static control
Nc3_inv_p c3b c3 vdd vdd pmos_lvt l=20n nfin=2 $ static control
Nenable3_code enable3 c3b vss vss nmos_lvt l=20n nfin=2 $ static control
Nenable3_hold enable3 hold vss vss nmos_lvt l=20n nfin=2 $ static control
Nenable3_phold enable3_stack hold vdd vdd pmos_lvt l=20n nfin=2 $ static control
Nenable3_pcode enable3 c3b enable3_stack vdd pmos_lvt l=20n nfin=2 $ static control
Ndisable3_n disable3 enable3 vss vss nmos_lvt l=20n nfin=2 $ static control
Ndisable3_p disable3 enable3 vdd vdd pmos_lvt l=20n nfin=2 $ static control
Cw_c3b c3b vss {cwire}
Cw_enable3 enable3 vss {cwire}
Cw_enable3_stack enable3_stack vss {cwire}
Cw_disable3 disable3 vss {cwire}

* unit sources, gated by the code
* A bit is turned off at the gates of its sources, so no third device is stacked under out at 0.2 V.
Nsink0_on sink0_gate enable0 iref vss nmos_slvt l=20n nfin=2 $ passes the sink bias, DC only
Nsink0_off sink0_gate disable0 vss vss nmos_lvt l=20n nfin=2 $ holds an unused sink off
Nsource0_on source0_gate disable0 trim vdd pmos_slvt l=20n nfin=2 $ passes the trimmed bias, DC only
Nsource0_off source0_gate enable0 vdd vdd pmos_lvt l=20n nfin=2 $ holds an unused source off
Nsink0 sink sink0_gate vss vss nmos_rvt l=40n nfin=16 $ 1 unit of 8 uA at the reference density; rvt keeps unused bits from leaking at 125 C
Nsource0 source source0_gate vdd vdd pmos_rvt l=40n nfin=16 $ 1 unit of 8 uA at the replica density; rvt keeps unused bits from leaking at 125 C
Cw_sink0_gate sink0_gate vss {cwire}
Cw_source0_gate source0_gate vss {cwire}
Nsink1_on sink1_gate enable1 iref vss nmos_slvt l=20n nfin=2 $ passes the sink bias, DC only
Nsink1_off sink1_gate disable1 vss vss nmos_lvt l=20n nfin=2 $ holds an unused sink off
Nsource1_on source1_gate disable1 trim vdd pmos_slvt l=20n nfin=2 $ passes the trimmed bias, DC only
Nsource1_off source1_gate enable1 vdd vdd pmos_lvt l=20n nfin=2 $ holds an unused source off
Nsink1 sink sink1_gate vss vss nmos_rvt l=40n nfin=32 $ 2 units of 8 uA at the reference density; rvt keeps unused bits from leaking at 125 C
Nsource1 source source1_gate vdd vdd pmos_rvt l=40n nfin=32 $ 2 units of 8 uA at the replica density; rvt keeps unused bits from leaking at 125 C
Cw_sink1_gate sink1_gate vss {cwire}
Cw_source1_gate source1_gate vss {cwire}
Nsink2_on sink2_gate enable2 iref vss nmos_slvt l=20n nfin=2 $ passes the sink bias, DC only
Nsink2_off sink2_gate disable2 vss vss nmos_lvt l=20n nfin=2 $ holds an unused sink off
Nsource2_on source2_gate disable2 trim vdd pmos_slvt l=20n nfin=2 $ passes the trimmed bias, DC only
Nsource2_off source2_gate enable2 vdd vdd pmos_lvt l=20n nfin=2 $ holds an unused source off
Nsink2 sink sink2_gate vss vss nmos_rvt l=40n nfin=64 $ 4 units of 8 uA at the reference density; rvt keeps unused bits from leaking at 125 C
Nsource2 source source2_gate vdd vdd pmos_rvt l=40n nfin=64 $ 4 units of 8 uA at the replica density; rvt keeps unused bits from leaking at 125 C
Cw_sink2_gate sink2_gate vss {cwire}
Cw_source2_gate source2_gate vss {cwire}
Nsink3_on sink3_gate enable3 iref vss nmos_slvt l=20n nfin=2 $ passes the sink bias, DC only
Nsink3_off sink3_gate disable3 vss vss nmos_lvt l=20n nfin=2 $ holds an unused sink off
Nsource3_on source3_gate disable3 trim vdd pmos_slvt l=20n nfin=2 $ passes the trimmed bias, DC only
Nsource3_off source3_gate enable3 vdd vdd pmos_lvt l=20n nfin=2 $ holds an unused source off
Nsink3 sink sink3_gate vss vss nmos_rvt l=40n nfin=128 $ 8 units of 8 uA at the reference density; rvt keeps unused bits from leaking at 125 C
Nsource3 source source3_gate vdd vdd pmos_rvt l=40n nfin=128 $ 8 units of 8 uA at the replica density; rvt keeps unused bits from leaking at 125 C
Cw_sink3_gate sink3_gate vss {cwire}
Cw_source3_gate source3_gate vss {cwire}

* steering switches
Ndn_out out dn sink vss nmos_lvt l=20n nfin=45 $ 21 mV at code 15 at ss; a larger switch injects more charge each cycle
Ndn_dummy dummy dnb sink vss nmos_lvt l=20n nfin=45 $ equal to the out switch
Nup_out out upb source vdd pmos_lvt l=20n nfin=45 $ 36 mV at code 15 at ss, leaves the sources 20 mV over vdssat at vdd - 0.2 V
Nup_dummy dummy up source vdd pmos_lvt l=20n nfin=45 $ equal to the out switch
Cw_sink sink vss {cwire}
Cw_source source vss {cwire}

* replica branch, always on
Nreplica_sink replica_sink iref vss vss nmos_rvt l=40n nfin=128 $ eight units, fins for matching to the bits
Nreplica_dn replica vdd replica_sink vss nmos_lvt l=20n nfin=45 $ same as the out switch, drops equal at code 8
Nreplica_up replica vss replica_source vdd pmos_lvt l=20n nfin=45 $ same as the out switch, drops equal at code 8
Nreplica_source replica_source trim vdd vdd pmos_rvt l=40n nfin=128 $ eight units, fins for matching to the bits
Cw_replica_sink replica_sink vss {cwire}
Cw_replica replica vss {cwire}
Cw_replica_source replica_source vss {cwire}

* trim amplifier
* Both input pairs fold into one output branch, so the output range does not follow out across the window.
Ntrim_ntail trim_ntail iref vss vss nmos_rvt l=40n nfin=8 $ 4 uA tail
Ntrim_nplus trim_source_sum replica trim_ntail vss nmos_slvt l=20n nfin=32 $ input pair, 5 mV offset sigma
Ntrim_nminus trim_nminus out trim_ntail vss nmos_slvt l=20n nfin=32 $ input pair, 5 mV offset sigma
Ntrim_ptail trim_ptail tail_bias vdd vdd pmos_lvt l=40n nfin=8 $ 4 uA tail
Ntrim_pplus trim_sink_sum replica trim_ptail vdd pmos_slvt l=20n nfin=32 $ input pair, 5 mV offset sigma
Ntrim_pminus trim_pminus out trim_ptail vdd pmos_slvt l=20n nfin=32 $ input pair, 5 mV offset sigma
Ntrim_nminus_diode trim_nminus trim_nminus vdd vdd pmos_lvt l=40n nfin=16 $ fold mirror, fins to match the pair offset
Ntrim_nminus_copy trim_sink_sum trim_nminus vdd vdd pmos_lvt l=40n nfin=16 $ fold mirror, fins to match the pair offset
Ntrim_pminus_diode trim_pminus trim_pminus vss vss nmos_lvt l=40n nfin=16 $ fold mirror, fins to match the pair offset
Ntrim_pminus_copy trim_source_sum trim_pminus vss vss nmos_lvt l=40n nfin=16 $ fold mirror, fins to match the pair offset
Ntrim_source_diode trim_source_sum trim_source_sum vdd vdd pmos_lvt l=40n nfin=16 $ output mirror, 1:1
Ntrim_sink_diode trim_sink_sum trim_sink_sum vss vss nmos_lvt l=40n nfin=16 $ output mirror, 1:1
Ntrim_up trim trim_source_sum vdd vdd pmos_lvt l=40n nfin=16 $ output mirror, 1:1
Ntrim_down trim trim_sink_sum vss vss nmos_lvt l=40n nfin=16 $ output mirror, 1:1
* Miller capacitor across the replica source splits the poles of trim and replica, both high impedance.
Ccompensation replica trim {200f*cscale}
Cw_trim_ntail trim_ntail vss {cwire}
Cw_trim_ptail trim_ptail vss {cwire}
Cw_trim_nminus trim_nminus vss {cwire}
Cw_trim_pminus trim_pminus vss {cwire}
Cw_trim_source_sum trim_source_sum vss {cwire}
Cw_trim_sink_sum trim_sink_sum vss {cwire}
Cw_trim trim vss {cwire}

* dummy buffer
Nbuffer_ntail buffer_ntail iref vss vss nmos_rvt l=40n nfin=96 $ 48 uA tail, covers the 56 uA of code 7 with the other half
Nbuffer_nplus buffer_nmirror out buffer_ntail vss nmos_slvt l=20n nfin=32 $ input pair
Nbuffer_nminus dummy dummy buffer_ntail vss nmos_slvt l=20n nfin=32 $ input pair
Nbuffer_nmirror buffer_nmirror buffer_nmirror vdd vdd pmos_lvt l=40n nfin=48 $ mirror load at 0.5 uA a fin
Nbuffer_nload dummy buffer_nmirror vdd vdd pmos_lvt l=40n nfin=48 $ mirror load at 0.5 uA a fin
Nbuffer_ptail buffer_ptail tail_bias vdd vdd pmos_lvt l=40n nfin=96 $ 48 uA tail
Nbuffer_pplus buffer_pmirror out buffer_ptail vdd pmos_slvt l=20n nfin=32 $ input pair
Nbuffer_pminus dummy dummy buffer_ptail vdd pmos_slvt l=20n nfin=32 $ input pair
Nbuffer_pmirror buffer_pmirror buffer_pmirror vss vss nmos_lvt l=40n nfin=48 $ mirror load at 0.5 uA a fin
Nbuffer_pload dummy buffer_pmirror vss vss nmos_lvt l=40n nfin=48 $ mirror load at 0.5 uA a fin
Cdummy dummy vss {1p*cscale}
Cw_buffer_ntail buffer_ntail vss {cwire}
Cw_buffer_nmirror buffer_nmirror vss {cwire}
Cw_buffer_ptail buffer_ptail vss {cwire}
Cw_buffer_pmirror buffer_pmirror vss {cwire}
Cw_dummy dummy vss {cwire}

* hold divider
* Each rail switch is a stack of two rvt devices, which keeps their leakage into out near 10 nA at 125 C.
Nhold_top_outer hold_top_stack holdb vdd vdd pmos_rvt l=40n nfin=96 $ about 190 ohm at ss, small against 2 kohm
Nhold_top_inner hold_top holdb hold_top_stack vdd pmos_rvt l=40n nfin=96 $ about 190 ohm at ss, small against 2 kohm
Nhold_bottom_inner hold_bottom hold hold_bottom_stack vss nmos_rvt l=40n nfin=64 $ about 180 ohm at ss, near the PMOS
Nhold_bottom_outer hold_bottom_stack hold vss vss nmos_rvt l=40n nfin=64 $ about 180 ohm at ss, near the PMOS
Rhold_top hold_top out {2k*rscale}
Rhold_bottom out hold_bottom {2k*rscale}
Cw_hold_top_stack hold_top_stack vss {cwire}
Cw_hold_top hold_top vss {cwire}
Cw_hold_bottom hold_bottom vss {cwire}
Cw_hold_bottom_stack hold_bottom_stack vss {cwire}
Cw_out out vss {cwire}

.ends pump
