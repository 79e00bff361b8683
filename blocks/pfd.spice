* Tri-state phase-frequency detector with a delayed reset and a DN stretch for the fractional mode
.subckt pfd ref fb clear frac vctrl b0 b1 b2 b3 up upb dn dnb vdd vss

* reference side
Nup_in_n up_inb ref vss vss nmos_lvt l=20n nfin=4 $ large against its load, so a 50 ps edge costs only about 2 ps more than a 20 ps one
Nup_in_p up_inb ref vdd vdd pmos_lvt l=20n nfin=6 $ 3:2 over the NMOS puts the threshold near vdd/2
Nup_clock_n up_clock up_inb vss vss nmos_lvt l=20n nfin=2 $ drives four gates
Nup_clock_p up_clock up_inb vdd vdd pmos_lvt l=20n nfin=3 $ drives four gates
Cw_up_inb up_inb vss {cwire}
Cw_up_clock up_clock vss {cwire}

* up arm: set while the clock is low, cleared by reset, kept while the clock is high
Nup_arm_reset up_arm reset vss vss nmos_lvt l=20n nfin=2 $ reset pull-down, alone in its branch
Nup_arm_clock up_arm up_clock up_arm_stack vss nmos_lvt l=20n nfin=2 $ keeper stack, not in a timed path
Nup_arm_keep up_arm_stack up_armb vss vss nmos_lvt l=20n nfin=2 $ keeper stack, not in a timed path
Nup_arm_preset up_arm_top reset vdd vdd pmos_lvt l=20n nfin=3 $ series pull-up, off during reset
Nup_arm_pclock up_arm up_clock up_arm_top vdd pmos_lvt l=20n nfin=3 $ re-arms while the clock is low
Nup_arm_pkeep up_arm up_armb up_arm_top vdd pmos_lvt l=20n nfin=3 $ keeps the arm high through the rising edge
Nup_armb_n up_armb up_arm vss vss nmos_lvt l=20n nfin=2 $ feedback inverter, two gates of load
Nup_armb_p up_armb up_arm vdd vdd pmos_lvt l=20n nfin=3 $ feedback inverter, two gates of load
Cw_up_arm up_arm vss {cwire}
Cw_up_armb up_armb vss {cwire}
Cw_up_arm_stack up_arm_stack vss {cwire}
Cw_up_arm_top up_arm_top vss {cwire}

* up state: set by the rising edge while armed, kept by its own output
Nup_set_clock up_stateb up_clock up_set_stack vss nmos_lvt l=20n nfin=3 $ edge-to-output path, three fins for a fast set
Nup_set_keep up_stateb up_state up_set_stack vss nmos_lvt l=20n nfin=2 $ keeps the state set after the clock falls
Nup_set_arm up_set_stack up_arm vss vss nmos_lvt l=20n nfin=3 $ in series with the set path, sized with it
Nup_clear_p up_stateb up_arm vdd vdd pmos_lvt l=20n nfin=3 $ clears the state when the arm falls, in the reset loop
Nup_rest_clock up_rest up_clock vdd vdd pmos_lvt l=20n nfin=2 $ static pull-up while idle, not in a timed path
Nup_rest_keep up_stateb up_state up_rest vdd pmos_lvt l=20n nfin=2 $ static pull-up while idle, not in a timed path
Nup_state_n up_state up_stateb vss vss nmos_lvt l=20n nfin=2 $ drives the output stage and the keeper
Nup_state_p up_state up_stateb vdd vdd pmos_lvt l=20n nfin=3 $ drives the output stage and the keeper
Cw_up_stateb up_stateb vss {cwire}
Cw_up_state up_state vss {cwire}
Cw_up_set_stack up_set_stack vss {cwire}
Cw_up_rest up_rest vss {cwire}

* up true and complement, aligned
Nup_true_n up_true up_state vss vss nmos_lvt l=20n nfin=2 $ inverting half of the split
Nup_true_p up_true up_state vdd vdd pmos_lvt l=20n nfin=3 $ inverting half of the split
Nup_pass_n up_pass vdd up_state vss nmos_lvt l=20n nfin=2 $ always-on pass gate, about one inverter delay
Nup_pass_p up_pass vss up_state vdd pmos_lvt l=20n nfin=3 $ always-on pass gate, about one inverter delay
Nup_align_n up_pass up_true vss vss nmos_lvt l=20n nfin=1 $ weak cross-coupled pair pulls the two crossings together
Nup_align_p up_pass up_true vdd vdd pmos_lvt l=20n nfin=1 $ weak cross-coupled pair pulls the two crossings together
Nup_alignb_n up_true up_pass vss vss nmos_lvt l=20n nfin=1 $ weak cross-coupled pair pulls the two crossings together
Nup_alignb_p up_true up_pass vdd vdd pmos_lvt l=20n nfin=1 $ weak cross-coupled pair pulls the two crossings together
Cw_up_true up_true vss {cwire}
Cw_up_pass up_pass vss {cwire}

* up switch drivers
* Strong pull-down, weak pull-up: the PMOS steering pair turns on fast and off slowly, so it makes before it breaks.
Nup_out_n up up_true vss vss nmos_lvt l=20n nfin=9 $ fast fall, drives 45 PMOS switch fins and wire
Nup_out_p up up_true vdd vdd pmos_lvt l=20n nfin=4 $ slow rise for make-before-break
Nup_outb_n upb up_pass vss vss nmos_lvt l=20n nfin=9 $ fast fall, drives 45 PMOS switch fins and wire
Nup_outb_p upb up_pass vdd vdd pmos_lvt l=20n nfin=4 $ slow rise for make-before-break
Cw_up up vss {cwire}
Cw_upb upb vss {cwire}

* feedback side
Ndn_in_n dn_inb fb vss vss nmos_lvt l=20n nfin=4 $ large against its load, so a 50 ps edge costs only about 2 ps more than a 20 ps one
Ndn_in_p dn_inb fb vdd vdd pmos_lvt l=20n nfin=6 $ 3:2 over the NMOS puts the threshold near vdd/2
Ndn_clock_n dn_clock dn_inb vss vss nmos_lvt l=20n nfin=2 $ drives four gates
Ndn_clock_p dn_clock dn_inb vdd vdd pmos_lvt l=20n nfin=3 $ drives four gates
Cw_dn_inb dn_inb vss {cwire}
Cw_dn_clock dn_clock vss {cwire}

* dn arm: set while the clock is low, cleared by reset, kept while the clock is high
Ndn_arm_reset dn_arm reset dn_arm_foot vss nmos_lvt l=20n nfin=3 $ reset pull-down; three fins over the foot's five keep today's DN timing
Ndn_arm_foot dn_arm_foot stretch_off vss vss nmos_lvt l=20n nfin=5 $ on unless the stretch runs, so the reset leaves a stretched DN alone
Ndn_arm_stretch dn_arm dn_clear vss vss nmos_lvt l=20n nfin=3 $ ends a stretched DN, stronger than the re-arm pull-up if fb has already fallen
Ndn_arm_clock dn_arm dn_clock dn_arm_stack vss nmos_lvt l=20n nfin=2 $ keeper stack, not in a timed path
Ndn_arm_keep dn_arm_stack dn_armb vss vss nmos_lvt l=20n nfin=2 $ keeper stack, not in a timed path
Ndn_arm_preset dn_arm_top reset vdd vdd pmos_lvt l=20n nfin=2 $ series pull-up, off during reset; two fins, to take back some of the load the stretch adds to reset
Ndn_arm_pclock dn_arm dn_clock dn_arm_top vdd pmos_lvt l=20n nfin=3 $ re-arms while the clock is low
Ndn_arm_pkeep dn_arm dn_armb dn_arm_top vdd pmos_lvt l=20n nfin=3 $ keeps the arm high through the rising edge
Ndn_armb_n dn_armb dn_arm vss vss nmos_lvt l=20n nfin=2 $ feedback inverter, two gates of load
Ndn_armb_p dn_armb dn_arm vdd vdd pmos_lvt l=20n nfin=3 $ feedback inverter, two gates of load
Cw_dn_arm dn_arm vss {cwire}
Cw_dn_armb dn_armb vss {cwire}
Cw_dn_arm_stack dn_arm_stack vss {cwire}
Cw_dn_arm_top dn_arm_top vss {cwire}
Cw_dn_arm_foot dn_arm_foot vss {cwire}

* dn state: set by the rising edge while armed, kept by its own output
Ndn_set_clock dn_stateb dn_clock dn_set_stack vss nmos_lvt l=20n nfin=3 $ edge-to-output path, three fins for a fast set
Ndn_set_keep dn_stateb dn_state dn_set_stack vss nmos_lvt l=20n nfin=2 $ keeps the state set after the clock falls
Ndn_set_arm dn_set_stack dn_arm vss vss nmos_lvt l=20n nfin=3 $ in series with the set path, sized with it
Ndn_clear_p dn_stateb dn_arm vdd vdd pmos_lvt l=20n nfin=3 $ clears the state when the arm falls, in the reset loop
Ndn_rest_clock dn_rest dn_clock vdd vdd pmos_lvt l=20n nfin=2 $ static pull-up while idle, not in a timed path
Ndn_rest_keep dn_stateb dn_state dn_rest vdd pmos_lvt l=20n nfin=2 $ static pull-up while idle, not in a timed path
Ndn_state_n dn_state dn_stateb vss vss nmos_lvt l=20n nfin=2 $ drives the output stage and the keeper
Ndn_state_p dn_state dn_stateb vdd vdd pmos_lvt l=20n nfin=3 $ drives the output stage and the keeper
Cw_dn_stateb dn_stateb vss {cwire}
Cw_dn_state dn_state vss {cwire}
Cw_dn_set_stack dn_set_stack vss {cwire}
Cw_dn_rest dn_rest vss {cwire}

* dn true and complement, aligned
Ndn_true_n dn_true dn_state vss vss nmos_lvt l=20n nfin=2 $ inverting half of the split
Ndn_true_p dn_true dn_state vdd vdd pmos_lvt l=20n nfin=3 $ inverting half of the split
Ndn_pass_n dn_pass vdd dn_state vss nmos_lvt l=20n nfin=2 $ always-on pass gate, about one inverter delay
Ndn_pass_p dn_pass vss dn_state vdd pmos_lvt l=20n nfin=3 $ always-on pass gate, about one inverter delay
Ndn_align_n dn_pass dn_true vss vss nmos_lvt l=20n nfin=1 $ weak cross-coupled pair pulls the two crossings together
Ndn_align_p dn_pass dn_true vdd vdd pmos_lvt l=20n nfin=1 $ weak cross-coupled pair pulls the two crossings together
Ndn_alignb_n dn_true dn_pass vss vss nmos_lvt l=20n nfin=1 $ weak cross-coupled pair pulls the two crossings together
Ndn_alignb_p dn_true dn_pass vdd vdd pmos_lvt l=20n nfin=1 $ weak cross-coupled pair pulls the two crossings together
Cw_dn_true dn_true vss {cwire}
Cw_dn_pass dn_pass vss {cwire}

* dn switch drivers
* Strong pull-up, weak pull-down: the NMOS steering pair turns on fast and off slowly.
Ndn_out_n dn dn_true vss vss nmos_lvt l=20n nfin=3 $ slow fall for make-before-break
Ndn_out_p dn dn_true vdd vdd pmos_lvt l=20n nfin=12 $ fast rise, drives 45 NMOS switch fins and wire
Ndn_outb_n dnb dn_pass vss vss nmos_lvt l=20n nfin=3 $ slow fall for make-before-break
Ndn_outb_p dnb dn_pass vdd vdd pmos_lvt l=20n nfin=12 $ fast rise, drives 45 NMOS switch fins and wire
Cw_dn dn vss {cwire}
Cw_dnb dnb vss {cwire}

* reset when both states are set
N_both_up both up_stateb vss vss nmos_lvt l=20n nfin=2 $ NOR of the two state complements
N_both_dn both dn_stateb vss vss nmos_lvt l=20n nfin=2 $ NOR of the two state complements
N_both_pup both_stack up_stateb vdd vdd pmos_lvt l=20n nfin=4 $ series pair, doubled against the NMOS
N_both_pdn both dn_stateb both_stack vdd pmos_lvt l=20n nfin=4 $ series pair, doubled against the NMOS
Cw_both both vss {cwire}
Cw_both_stack both_stack vss {cwire}

* reset delay
* Four stages make the loop from both states set to both cleared about 37 ps at tt, so both pump currents settle before they stop.
N_delay1_n delay1 both vss vss nmos_lvt l=20n nfin=2 $ delay stage
N_delay1_p delay1 both vdd vdd pmos_lvt l=20n nfin=3 $ delay stage
N_delay2_n delay2 delay1 vss vss nmos_lvt l=20n nfin=2 $ delay stage
N_delay2_p delay2 delay1 vdd vdd pmos_lvt l=20n nfin=3 $ delay stage
* The last delay stage is a NOR with clear, so clear holds reset high and both arms low whatever the clocks do.
N_delay3_n delay3 delay2 vss vss nmos_lvt l=20n nfin=2 $ delay stage, its fall sets the reset edge
N_delay3_clear delay3 clear vss vss nmos_lvt l=20n nfin=2 $ static input, as the delay stage
N_delay3_pclear delay3_stack clear vdd vdd pmos_lvt l=20n nfin=3 $ as the delay stage, so delay2 keeps its load; on the rail side, as it stays on in operation
N_delay3_p delay3 delay2 delay3_stack vdd pmos_lvt l=20n nfin=3 $ as before, so delay2 keeps its load; the stack only slows the release, which is not timed
N_reset_n reset delay3 vss vss nmos_lvt l=20n nfin=3 $ drives both arm gates
N_reset_p reset delay3 vdd vdd pmos_lvt l=20n nfin=4 $ drives both arm gates
Cw_delay1 delay1 vss {cwire}
Cw_delay2 delay2 vss {cwire}
Cw_delay3 delay3 vss {cwire}
Cw_delay3_stack delay3_stack vss {cwire}
Cw_reset reset vss {cwire}

* DN stretch for the fractional mode
* With frac high every DN pulse is held for t_off, three output periods, after the reset, so the
* loop locks with fb late by t_off and only the UP side of the pump's curve is used. A latch set
* by the reset launches an edge down four ring-replica stages, and the edge's arrival clears the
* DN arm. The line carries one edge, not the reset pulse, because a 66 to 110 ps pulse would
* shrink through the starved stages.
* Two ceilings bound t_off from above, and benches/pfd_stretch.cir shows both at ss:
* (a) DN ends at fb + reset + t_off with fb up to t_off + 2 output periods late, which at 5 GHz is
*     8 periods and the reset after ref rises, 1.71 ns; it must end before ref falls at 45% duty
*     (1.8 ns after the rising edge).
* (b) over a slip a slow oscillator's mean pump drive is about Icp (T/2 - reset - 2 t_off) / T with
*     T the reference period, and it must stay near 15% of Icp or more for acquisition.

* enable: the stretch runs with frac high and clear low
Nfrac_n fracb frac vss vss nmos_lvt l=20n nfin=1 $ static input
Nfrac_p fracb frac vdd vdd pmos_lvt l=20n nfin=1 $ static input
Non_n1 stretch_on fracb vss vss nmos_lvt l=20n nfin=1 $ NOR of fracb and clear, static
Non_n2 stretch_on clear vss vss nmos_lvt l=20n nfin=1 $ NOR of fracb and clear, static
Non_p1 on_stack fracb vdd vdd pmos_lvt l=20n nfin=1 $ NOR of fracb and clear, static
Non_p2 stretch_on clear on_stack vdd pmos_lvt l=20n nfin=1 $ NOR of fracb and clear, static
Noff_n stretch_off stretch_on vss vss nmos_lvt l=20n nfin=1 $ static, drives the header and the foot
Noff_p stretch_off stretch_on vdd vdd pmos_lvt l=20n nfin=1 $ static, drives the header and the foot
Cw_fracb fracb vss {cwire}
Cw_stretch_on stretch_on vss {cwire}
Cw_on_stack on_stack vss {cwire}
Cw_stretch_off stretch_off vss {cwire}

* gated supply for the latch, the gates around the line and the dummy loads
Nheader vstretch stretch_off vdd vdd pmos_lvt l=20n nfin=16 $ carries only the switching current of the logic and the dummy loads
Cw_vstretch vstretch vss {cwire}

* replica V-to-I, as the ring's, fin for fin, on the main supply
* It is switched at its inputs rather than by the header, so its bias and tails see the ring's
* own rail and no header drop on its few hundred uA.
* The NMOS pass device and the hold are rvt: off, an lvt pair leaked 3.5 nA from vctrl at ss
* in integer mode and 1.8 nA in fractional mode, which raised the integer reference spur by 5 dB.
Nvctrl_n vctrl_in stretch_on vctrl vss nmos_rvt l=20n nfin=1 $ passes low vctrl while the stretch runs, no DC current; 0.25 nA off at ss
Nvctrl_p vctrl_in stretch_off vctrl vdd pmos_lvt l=20n nfin=2 $ passes high vctrl while the stretch runs, no DC current
Nvctrl_off vctrl_in stretch_off vss vss nmos_rvt l=20n nfin=1 $ holds Nvi off while the stretch is off; 0.25 nA from vctrl through the pass gate while it runs
Nvi pbias vctrl_in vi vss nmos_slvt l=40n nfin=256 $ as the ring
Ndeg vi vdd vss vss nmos_slvt l=110n nfin=7 $ as the ring
Ndio vi vi vss vss nmos_slvt l=100n nfin=9 $ as the ring
Npdiode pbias pbias vdd vdd pmos_slvt l=40n nfin=64 $ as the ring; the replica tails take 16:64, one twentieth of the ring's
Npmirror nbias pbias vdd vdd pmos_slvt l=40n nfin=64 $ as the ring
Nndiode nbias nbias vss vss nmos_slvt l=40n nfin=64 $ as the ring
Nstand pbias stretch_on vstand vss nmos_slvt l=40n nfin=16 $ as the ring, its gate at vdd only while the stretch runs
Nsdeg vstand vdd vss vss nmos_slvt l=100n nfin=2 $ as the ring
Npbias_off pbias stretch_on vdd vdd pmos_lvt l=20n nfin=1 $ turns the replica tails fully off
Nnbias_off nbias stretch_off vss vss nmos_lvt l=20n nfin=1 $ turns the replica tails fully off
Cw_vctrl_in vctrl_in vss {cwire}
Cw_vstand vstand vss {cwire}
Cw_pbias pbias vss {cwire}
Cw_nbias nbias vss {cwire}
Cw_vi vi vss {cwire}

* latch: set by reset, cleared by the line's end
* Neither side is ratioed: each pull-up in the way of a set or a clear is cut by that same
* signal, since with one-fin devices a ratioed latch failed to set on a mismatch draw.
Nhold_set holdb reset vss vss nmos_lvt l=20n nfin=1 $ one fin, with the cut-off below the only load the stretch puts on reset
Nhold_cut holdb_top reset vstretch vstretch pmos_lvt l=20n nfin=1 $ cuts the keeper while reset sets the latch
Nhold_keep_n holdb hold vss vss nmos_lvt l=20n nfin=1 $ keeper
Nhold_keep_p holdb hold holdb_top vstretch pmos_lvt l=20n nfin=1 $ keeper
Nhold_n hold holdb vss vss nmos_lvt l=20n nfin=1 $ keeper
Nhold_clear_cut hold_top late4 vstretch vstretch pmos_lvt l=20n nfin=1 $ cuts the pull-up while the line's end clears the latch
Nhold_p hold holdb hold_top vstretch pmos_lvt l=20n nfin=1 $ keeper
Nhold_clear hold late4 vss vss nmos_lvt l=20n nfin=3 $ clears the latch once the pulse below has run
Cw_holdb holdb vss {cwire}
Cw_holdb_top holdb_top vss {cwire}
Cw_hold hold vss {cwire}
Cw_hold_top hold_top vss {cwire}

* line input
Nlaunch_n line0 holdb vss vss nmos_lvt l=20n nfin=4 $ drives the first stage's 64 gate fins
Nlaunch_p line0 holdb vstretch vstretch pmos_lvt l=20n nfin=6 $ drives the first stage's 64 gate fins
Cw_line0 line0 vss {cwire}

* replica stage 1, ring devices at one twentieth behind a dummy load
Nptail1 lvp1 pbias vdd vdd pmos_slvt l=40n nfin=16 $ ring's 320 over 20
Npfloor1 lvp1 stretch_off vdd vdd pmos_slvt l=40n nfin=5 $ ring's 100 over 20, gated by its gate
Npinv1 line1 line0 lvp1 vdd pmos_slvt l=40n nfin=32 $ ring's 640 over 20
Nninv1 line1 line0 lvn1 vss nmos_slvt l=40n nfin=32 $ ring's 640 over 20
Nnfloor1 lvn1 stretch_on vss vss nmos_slvt l=40n nfin=5 $ ring's 100 over 20, gated by its gate
Nntail1 lvn1 nbias vss vss nmos_slvt l=40n nfin=16 $ ring's 320 over 20
Nload1_p lload1 line1 vstretch vstretch pmos_slvt l=40n nfin=84 $ dummy gate load; with the bank it makes a stage about four ring stages slow
Nload1_n lload1 line1 vss vss nmos_slvt l=40n nfin=84 $ dummy gate load
Cb10 line1 lx10 {3.9f*cscale}
Nsw10 lx10 b0 vss vss nmos_rvt l=20n nfin=1 $ a third of the ring's fins per fF, so the switch keeps its share of a stage three times as slow
Cb11 line1 lx11 {7.8f*cscale}
Nsw11 lx11 b1 vss vss nmos_rvt l=20n nfin=3 $ as bit 0
Cb12 line1 lx12 {15.6f*cscale}
Nsw12 lx12 b2 vss vss nmos_rvt l=20n nfin=5 $ as bit 0
Cb13 line1 lx13 {31.2f*cscale}
Nsw13 lx13 b3 vss vss nmos_rvt l=20n nfin=10 $ as bit 0
Cw_lvp1 lvp1 vss {cwire}
Cw_lvn1 lvn1 vss {cwire}
Cw_line1 line1 vss {cwire}
Cw_lload1 lload1 vss {cwire}
Cw_lx10 lx10 vss {cwire}
Cw_lx11 lx11 vss {cwire}
Cw_lx12 lx12 vss {cwire}
Cw_lx13 lx13 vss {cwire}

* replica stage 2
Nptail2 lvp2 pbias vdd vdd pmos_slvt l=40n nfin=16 $ as stage 1
Npfloor2 lvp2 stretch_off vdd vdd pmos_slvt l=40n nfin=5 $ as stage 1
Npinv2 line2 line1 lvp2 vdd pmos_slvt l=40n nfin=32 $ as stage 1
Nninv2 line2 line1 lvn2 vss nmos_slvt l=40n nfin=32 $ as stage 1
Nnfloor2 lvn2 stretch_on vss vss nmos_slvt l=40n nfin=5 $ as stage 1
Nntail2 lvn2 nbias vss vss nmos_slvt l=40n nfin=16 $ as stage 1
Nload2_p lload2 line2 vstretch vstretch pmos_slvt l=40n nfin=84 $ as stage 1
Nload2_n lload2 line2 vss vss nmos_slvt l=40n nfin=84 $ as stage 1
Cb20 line2 lx20 {3.9f*cscale}
Nsw20 lx20 b0 vss vss nmos_rvt l=20n nfin=1 $ as stage 1
Cb21 line2 lx21 {7.8f*cscale}
Nsw21 lx21 b1 vss vss nmos_rvt l=20n nfin=3 $ as stage 1
Cb22 line2 lx22 {15.6f*cscale}
Nsw22 lx22 b2 vss vss nmos_rvt l=20n nfin=5 $ as stage 1
Cb23 line2 lx23 {31.2f*cscale}
Nsw23 lx23 b3 vss vss nmos_rvt l=20n nfin=10 $ as stage 1
Cw_lvp2 lvp2 vss {cwire}
Cw_lvn2 lvn2 vss {cwire}
Cw_line2 line2 vss {cwire}
Cw_lload2 lload2 vss {cwire}
Cw_lx20 lx20 vss {cwire}
Cw_lx21 lx21 vss {cwire}
Cw_lx22 lx22 vss {cwire}
Cw_lx23 lx23 vss {cwire}

* replica stage 3
Nptail3 lvp3 pbias vdd vdd pmos_slvt l=40n nfin=16 $ as stage 1
Npfloor3 lvp3 stretch_off vdd vdd pmos_slvt l=40n nfin=5 $ as stage 1
Npinv3 line3 line2 lvp3 vdd pmos_slvt l=40n nfin=32 $ as stage 1
Nninv3 line3 line2 lvn3 vss nmos_slvt l=40n nfin=32 $ as stage 1
Nnfloor3 lvn3 stretch_on vss vss nmos_slvt l=40n nfin=5 $ as stage 1
Nntail3 lvn3 nbias vss vss nmos_slvt l=40n nfin=16 $ as stage 1
Nload3_p lload3 line3 vstretch vstretch pmos_slvt l=40n nfin=84 $ as stage 1
Nload3_n lload3 line3 vss vss nmos_slvt l=40n nfin=84 $ as stage 1
Cb30 line3 lx30 {3.9f*cscale}
Nsw30 lx30 b0 vss vss nmos_rvt l=20n nfin=1 $ as stage 1
Cb31 line3 lx31 {7.8f*cscale}
Nsw31 lx31 b1 vss vss nmos_rvt l=20n nfin=3 $ as stage 1
Cb32 line3 lx32 {15.6f*cscale}
Nsw32 lx32 b2 vss vss nmos_rvt l=20n nfin=5 $ as stage 1
Cb33 line3 lx33 {31.2f*cscale}
Nsw33 lx33 b3 vss vss nmos_rvt l=20n nfin=10 $ as stage 1
Cw_lvp3 lvp3 vss {cwire}
Cw_lvn3 lvn3 vss {cwire}
Cw_line3 line3 vss {cwire}
Cw_lload3 lload3 vss {cwire}
Cw_lx30 lx30 vss {cwire}
Cw_lx31 lx31 vss {cwire}
Cw_lx32 lx32 vss {cwire}
Cw_lx33 lx33 vss {cwire}

* replica stage 4
Nptail4 lvp4 pbias vdd vdd pmos_slvt l=40n nfin=16 $ as stage 1
Npfloor4 lvp4 stretch_off vdd vdd pmos_slvt l=40n nfin=5 $ as stage 1
Npinv4 line4 line3 lvp4 vdd pmos_slvt l=40n nfin=32 $ as stage 1
Nninv4 line4 line3 lvn4 vss nmos_slvt l=40n nfin=32 $ as stage 1
Nnfloor4 lvn4 stretch_on vss vss nmos_slvt l=40n nfin=5 $ as stage 1
Nntail4 lvn4 nbias vss vss nmos_slvt l=40n nfin=16 $ as stage 1
Nload4_p lload4 line4 vstretch vstretch pmos_slvt l=40n nfin=84 $ as stage 1
Nload4_n lload4 line4 vss vss nmos_slvt l=40n nfin=84 $ as stage 1
Cb40 line4 lx40 {3.9f*cscale}
Nsw40 lx40 b0 vss vss nmos_rvt l=20n nfin=1 $ as stage 1
Cb41 line4 lx41 {7.8f*cscale}
Nsw41 lx41 b1 vss vss nmos_rvt l=20n nfin=3 $ as stage 1
Cb42 line4 lx42 {15.6f*cscale}
Nsw42 lx42 b2 vss vss nmos_rvt l=20n nfin=5 $ as stage 1
Cb43 line4 lx43 {31.2f*cscale}
Nsw43 lx43 b3 vss vss nmos_rvt l=20n nfin=10 $ as stage 1
Cw_lvp4 lvp4 vss {cwire}
Cw_lvn4 lvn4 vss {cwire}
Cw_line4 line4 vss {cwire}
Cw_lload4 lload4 vss {cwire}
Cw_lx40 lx40 vss {cwire}
Cw_lx41 lx41 vss {cwire}
Cw_lx42 lx42 vss {cwire}
Cw_lx43 lx43 vss {cwire}

* line end, and the pulse that clears the DN arm: from the line's arrival until the latch clears
Nend1_n end1 line4 vss vss nmos_lvt l=20n nfin=1 $ small, on the last stage
Nend1_p end1 line4 vstretch vstretch pmos_lvt l=20n nfin=1 $ small, on the last stage
Nend2_n line_end end1 vss vss nmos_lvt l=20n nfin=2 $ drives the pulse gate and the delay
Nend2_p line_end end1 vstretch vstretch pmos_lvt l=20n nfin=3 $ drives the pulse gate and the delay
Nlate1_n late1 line_end vss vss nmos_lvt l=20n nfin=1 $ four stages set the pulse width, 37 ps at tt and 55 ps at ss
Nlate1_p late1 line_end vstretch vstretch pmos_lvt l=20n nfin=1 $ as the first
Nlate2_n late2 late1 vss vss nmos_lvt l=20n nfin=1 $ as the first
Nlate2_p late2 late1 vstretch vstretch pmos_lvt l=20n nfin=1 $ as the first
Nlate3_n late3 late2 vss vss nmos_lvt l=20n nfin=1 $ as the first
Nlate3_p late3 late2 vstretch vstretch pmos_lvt l=20n nfin=1 $ as the first
Nlate4_n late4 late3 vss vss nmos_lvt l=20n nfin=1 $ as the first
Nlate4_p late4 late3 vstretch vstretch pmos_lvt l=20n nfin=1 $ as the first
Npulse_n1 pulseb line_end pulse_stack vss nmos_lvt l=20n nfin=2 $ NAND of the line's end and the latch
Npulse_n2 pulse_stack hold vss vss nmos_lvt l=20n nfin=2 $ NAND of the line's end and the latch
Npulse_p1 pulseb line_end vstretch vstretch pmos_lvt l=20n nfin=1 $ NAND of the line's end and the latch
Npulse_p2 pulseb hold vstretch vstretch pmos_lvt l=20n nfin=1 $ NAND of the line's end and the latch
* The last gate is on the main supply, so the arm's pull-down gate is held low while the stretch is off.
Nclear_n1 dn_clear pulseb vss vss nmos_lvt l=20n nfin=1 $ NOR of the pulse and stretch_off
Nclear_n2 dn_clear stretch_off vss vss nmos_lvt l=20n nfin=1 $ NOR of the pulse and stretch_off
Nclear_p1 clear_stack stretch_off vdd vdd pmos_lvt l=20n nfin=4 $ series pair, drives the arm pull-down
Nclear_p2 dn_clear pulseb clear_stack vdd pmos_lvt l=20n nfin=4 $ series pair, drives the arm pull-down
Cw_end1 end1 vss {cwire}
Cw_line_end line_end vss {cwire}
Cw_late1 late1 vss {cwire}
Cw_late2 late2 vss {cwire}
Cw_late3 late3 vss {cwire}
Cw_late4 late4 vss {cwire}
Cw_pulseb pulseb vss {cwire}
Cw_pulse_stack pulse_stack vss {cwire}
Cw_dn_clear dn_clear vss {cwire}
Cw_clear_stack clear_stack vss {cwire}

.ends pfd
