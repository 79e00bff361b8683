* Tri-state phase-frequency detector with a delayed reset
.subckt pfd ref fb clear up upb dn dnb vdd vss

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
Ndn_arm_reset dn_arm reset vss vss nmos_lvt l=20n nfin=2 $ reset pull-down, alone in its branch
Ndn_arm_clock dn_arm dn_clock dn_arm_stack vss nmos_lvt l=20n nfin=2 $ keeper stack, not in a timed path
Ndn_arm_keep dn_arm_stack dn_armb vss vss nmos_lvt l=20n nfin=2 $ keeper stack, not in a timed path
Ndn_arm_preset dn_arm_top reset vdd vdd pmos_lvt l=20n nfin=3 $ series pull-up, off during reset
Ndn_arm_pclock dn_arm dn_clock dn_arm_top vdd pmos_lvt l=20n nfin=3 $ re-arms while the clock is low
Ndn_arm_pkeep dn_arm dn_armb dn_arm_top vdd pmos_lvt l=20n nfin=3 $ keeps the arm high through the rising edge
Ndn_armb_n dn_armb dn_arm vss vss nmos_lvt l=20n nfin=2 $ feedback inverter, two gates of load
Ndn_armb_p dn_armb dn_arm vdd vdd pmos_lvt l=20n nfin=3 $ feedback inverter, two gates of load
Cw_dn_arm dn_arm vss {cwire}
Cw_dn_armb dn_armb vss {cwire}
Cw_dn_arm_stack dn_arm_stack vss {cwire}
Cw_dn_arm_top dn_arm_top vss {cwire}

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

.ends pfd
