# Logic flow

The control logic (rtl/, top gismon_logic) is placed and routed by the kit's stock OpenROAD-flow-scripts (ORFS) at `$FLOW_HOME`, platform asap7. We give ORFS only `config.mk` and `constraint.sdc`, and nothing under `$FLOW_HOME` is changed. `flow.py` runs the whole flow into a run folder, then times the routed design with our own `timing.tcl`, reads the detailed router's violation count and measures the die with `area.py`.

## Running it

`make flow` runs the bench as sign-off does (`signoff sim signoff/gismon.toml flow --corner tt`), with its run folder in build/signoff/flow. Outside signoff, `python3 flow/flow.py --out build/flow_run` does the same, and `--cores 2` gives ORFS two threads. `make flow-plot` draws doc/plots/logic_routed.png from the GDS of the last `make flow` (`--plot` does it in the same run).

One run with the fractional mode cost 15.5 minutes of CPU (932 s) and 9.5 minutes of wall time on two cores (`signoff sim`, 2026-12-23), and the detailed router took 348 s of its 520 s of flow time. ORFS writes about 160 MB into the run folder, which stays under build/.

## Floorplan

Synthesis maps to the slow (WC) libraries with ABC's area script, because the clocks are slow for asap7. Adders are left to Yosys (`ADDER_MAP_FILE` is empty) instead of the kit's full-adder cells, whose ripple chains put the modulator's three cascaded 24-bit sums at 2.26 ns on the slow libraries, over the 2 ns fb cycle (doc/failures/flow-modulator-adders.rst). The core is square at 30% utilisation with a 2 um margin, which gives a die of about 53.8 um by 53.8 um for the 5,868 cells of synthesis (2,892 um^2 in the flow bench of 2026-12-23, with the fractional mode). Cells are padded by one site each side in detailed placement (two in global placement). Without the padding the router's first pass left about 460 violations and pin access took 40 s, against about 410 and 13 s with it.

The flow repairs setup and hold at both ends of the kit (`CORNERS = slow fast`, with the WC and BC NLDM libraries) with a 20 ps hold margin.

## Constraints

The SDC is in ps and fF, as the asap7 Liberty is. It names flat register instances (for example `fb_sync.stage[3]$_DFF_PN0_`), because the flow flattens the design and sign-off reads it flat.

| Object | Constraint |
|---|---|
| ref_clk | 4000 ps |
| fb_clk | 2000 ps (fastest feedback the band search reaches, 10 GHz / 20), falling 300 ps after the rise (one prescaler cycle at 10 GHz) |
| Uncertainty | 20 ps setup, 10 ps hold |
| Derate | 0.95 early, 1.05 late |
| reg_addr, reg_wdata, reg_we | input delay 1600 ps max, 100 ps min on ref_clk, driven by BUFx2 |
| All outputs, frac among them | output delay 1600 ps max, 0 ps min on ref_clk, 2 fF load |
| Crossings into each synchroniser's first stage | `set_max_delay 1000 -ignore_clock_latency`, no hold check |
| feedback.lost to lock, lor, hold and clear | as a crossing, 1000 ps to the pin |
| The fractional word's bundle into modulation.word_set, step, spread_on, dither, running and renew | as a crossing, 1000 ps, no hold check |
| fb's fall to p and s | `set_max_delay 500` from the fb_clk pin, plus the output delay, no hold check |
| rst_n | `set_max_delay 1000`, no hold check |

The two clocks are not declared asynchronous. A clock group would drop every path between them, including the skew between the bits of the two Gray counts, so we bound each crossing instead. Half the fb period keeps every bit of a sampled count within one step. The lost flag reaches ports and reset pins in the ref domain directly, and it is bounded in the same way. The fractional mode's bundle is held still while its request is in flight and is taken two fb cycles after the request reaches its synchroniser, so the crossing bound is far more than it needs, and we keep it for the same style. The p and s ports are driven from fb's falling edge in fractional mode. The counters take them at the next reload, at least 1.3 ns later at 10 GHz, so the launch is bounded at 500 ps from the fall at the fb_clk pin, with the clock tree counted in.

Note that OpenSTA takes a port's output delay off a `set_max_delay` bound that ends on that port, so the bound to the four status outputs is written as the crossing bound plus 1600 ps (doc/failures/flow-port-max-delay.rst).

## Figures

| Figure | What it is |
|---|---|
| setup_slack_slow_ns, setup_slack_fast_ns | worst setup, recovery and max_delay slack at one corner |
| hold_slack_slow_ns, hold_slack_fast_ns | worst hold and removal slack at one corner |
| setup_slack_ns, hold_slack_ns | the worse of the two corners |
| violations | `detailedroute__route__drc_errors` from the route step's metrics (logs/.../5_2_route.json) |
| slew_violations_slow, slew_violations_fast, slew_violations | pins over their Liberty max_transition at one corner, and the sum of both |
| capacitance_violations_slow, capacitance_violations_fast, capacitance_violations | nets over a driver's Liberty max_capacitance at one corner, and the sum of both |
| area_um2 | the die box, read as the boundary layer (235/0) of 6_final.gds |
| flow_wall_s, cpu_s | the flow's wall time, and the CPU of every child process of the bench |

`timing.tcl` loads 6_final.odb with 6_final.spef and one corner's libraries at a time (slow = WC, fast = BC), reads the committed SDC with propagated clocks and prints each slack with its unit. It also prints OpenSTA's counts of max-slew and max-capacitance violations on lines of their own, ahead of the `report_check_types` listing kept in the log. flow.py stops when either count is missing or is not a whole number at a corner, and on a pattern in the SDC that matches nothing (STA-0363), since OpenSTA drops such a constraint with only a warning. The asap7 libraries and our SDC set no fanout limit, so no fanout count is taken.

## What is not done

The flow's `make lvs` fails as installed, so the logic has no LVS. We don't run the flow's KLayout DRC either, and the routing figure is the detailed router's own count. The flow's final report (6_finish.rpt) is not read: its slacks come from a session with both corners loaded, and `timing.tcl` times one corner at a time instead.
