Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked from the requirements and the plan alone, by reading and hand calculation. Each finding below names its failing case, how severe it is, what changed in the plan, and the bench or run that covers it. Findings 10 to 12 come from a second reading of the plan against the specification, also without simulation. Every finding of that first reading now has its covering bench or case.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A binary bank makes the period linear in the code, so band steps are uneven (about 11.8% at the fast end of a 3.8 to 10.5 GHz range, 4.4% at the slow end). With 15% spans, bands 0 and 1 overlap by only 3.7%, and those carry 8 GHz at ss.
     - band_overlap fails at every corner
     - Each band spans the largest step plus 8% (about 17%). The range at tt is set from the measured corner spread. Kvco may reach 7 GHz/V. The bank stays 4 bits.
     - Ring bench at tt, ss and ff: band_overlap, coverage_low, coverage_high and each pair's overlap (overlap_pct_K).
   * - 2
     - One 64-cycle count resolves 1.6%. At tt, N = 31, the search keeps the 7.14 GHz band for about a quarter of start phases, and that band cannot reach 7.75 GHz. At ss, N = 26 and 29 end on band 0, 9.4% away.
     - No lock at that channel and corner
     - Counts of 128 cycles (0.8%). A fifth step compares the kept band with its neighbour on the target's side. Acquisition retries one band over and fails only after both neighbours miss.
     - Logic bench cases ``search_n31_phases`` (tt blocks, eight divider phases), ``search_ss_n26_n29`` and ``calibration_impossible``, and the model bench's cold_start row at tt, ss and ff.
   * - 3
     - A count-based lock detector declares lock on a loop railed 1% low (63.4 counts in 64 reads 63 or 64), and loss of lock never fires while the monitor counts 10 off.
     - Wrong status, monitor_quiet fails
     - A cycle-slip counter: lock when the running reference less feedback count stays within 1 for 256 cycles, loss of lock when it moves by 2 from its value at lock.
     - Logic bench cases ``offset_one_percent_after_lock``, ``offset_small_after_lock`` (0.3%) and ``offset_one_percent_from_acquire``.
   * - 4
     - With the reference gone, DN stays set, vctrl falls to vss within about 0.3 us, a fully starved ring stops, and the feedback-domain detector never counts its 16 cycles.
     - Loss of reference undetected
     - A minimum-current leg in each ring tail. Detection in the feedback domain forces hold and resets the PFD directly. The model's tuning curves are fitted down to vctrl = 0.
     - Ring bench floor_ghz of at least 1 GHz at every corner (row ring_floor). Logic bench cases ``reference_loss_100ns`` and ``reference_loss_1us`` on blocks whose curves reach down to 0 V, so the model runs at the measured floor while vctrl falls.
   * - 5
     - The monitor's first 4.1 us window from reset holds the band search's counts (about 12 short), so it flags about 1 us after lock.
     - False flag while locked
     - The monitor's first window starts on entering locked.
     - Model bench, cold start then 64 locked windows at tt, ss and ff (monitor_quiet, monitor_windows).
   * - 6
     - At 4.5 kOhm, 30 pF, 1.2 pF, 64 uA and N = 32 the closed-loop bandwidth with the PFD's sampling delay is 8.6 MHz, not 7.5, and 12 MHz is reached at 5.3 GHz/V.
     - bandwidth_high fails at ss
     - 7.5 MHz nominal including the sampling delay (56 uA at 4 GHz/V). Local Kvco within 20% of the band's mean. The pump table is filled from measured Kvco, and the model uses each channel's local Kvco.
     - Ring bench kvco_ratio at every corner (row kvco_even). The model's bandwidth rows are not built yet.
   * - 7
     - The embedded modulus latch does not fit in 0.665 V. The load drop leaves 415 mV at ss, a saturated level at 125 C needs at least 153 mV, and stacking Q1 over an MC pair needs about 500 mV.
     - Divider fails at ss
     - Headroom rule by device role (the rail-driven clock pair is a switch). The modulus term is embedded in one level by current summing.
     - Divider bench at ss with loads at +30%: the divider row and headroom_mv.
   * - 8
     - Searching for 8 GHz at ff visits band 4 at about 9.2 GHz, above the 8.8 GHz that the divider is specified for, and a miscount sends the search the wrong way.
     - Wrong band kept
     - The divider must count correctly at ff with a 10 GHz input.
     - Divider bench at ff, 10 GHz (row divider_fast).
   * - 9
     - 0.4 us of loop at ss is about 6 x 10^5 time points, so 25 minutes holds only if one BSIM-CMG evaluation costs under about 3 us.
     - CI time
     - The first loop measures its CPU time at tt, and a corner over 30 minutes takes the two-run form.
     - Loop bench loop_cpu_s at every corner, recorded in doc/design_notes.rst.
   * - 10
     - The loop is locked and the reference stops. The feedback domain forces hold after 16 cycles and the output moves up to about 5%, but the lock detector counts in the stopped reference domain, so lock stays high and lol low, and the lor flag reaches the status register only when the reference returns. Nothing says what releases hold and the PFD reset afterwards.
     - The serializer is told that a bad clock is good
     - The lor pin is driven, and the lock pin forced low, directly from the feedback-domain detector. When reference edges return, hold and the PFD reset are released and the sequencer restarts at the band search.
     - Logic bench cases ``reference_loss_100ns`` and ``reference_loss_1us`` (lock low and lor high on every edge from detection, restart and a fresh lock afterwards).
   * - 11
     - At ss with N = 32, band 0 at vdd/2 runs near 7.6 GHz, so trials 8, 4, 2 and 1 are all rejected and band 0 itself is never counted. The fifth step then compares band 1 with a count that does not exist and can keep band 1, which needs vctrl outside the pump's compliance.
     - Lock outside the tuning window, spur and bandwidth off
     - When every bit is rejected, the fifth step counts band 0 and compares it with band 1's count. Neighbour steps saturate at bands 0 and 15.
     - Logic bench case ``search_every_bit_rejected``. The ring as built puts 8 GHz at ss in band 1, so the case scales the ss curves by 0.92 to reach it, and checks that band 0 is counted in the fifth step, kept and locked.
   * - 12
     - A 0.5% error trips loss of lock after about 400 reference cycles (1.6 us), before the monitor's 1024-cycle window ends. If the sequencer restarts the search on loss of lock, the monitor's window is lost and the error is never flagged, and a window that spans the relock can flag while locked.
     - monitor_detect or monitor_quiet fails
     - Loss of lock is a report only: the sequencer stays in locked and the monitor keeps counting. Any restart aborts the window, and each entry to locked begins a new one.
     - Model bench monitor_detect at tt, ss and ff with loss-of-lock detection active, and the logic bench case ``restart_mid_window``.

Review of the changes after the first loop
------------------------------------------

The first loop measured the whole transistor loop at 2443 to 2603 s of CPU a corner, so CI moved to the specification's two-run form and gained the spur bench's method and a CPU budget. One reviewer who had no part in the changes read the changed plan and the first loop's netlists, benches and notes, again by hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - With ``uic`` and only vctrl and the zero node set, the pump's trim node slews from 0 V and iref and the dummy node take 7 to 9 ns to charge, so the up sources are unregulated for the first five or six of the ten transistor cycles. One overlap pulse then moves about 7 fC, against 0.4 fC a cycle for a 10 ps offset, and an offset of -5 ps at tt sits on the loop's own static offset. A straight-line fit for the deterministic jitter also picks up the correction.
     - The sign check can fail a good loop or pass a swapped one, and dj_pp_ps reads ten times high
     - Every node of the detector, pump, bias and filter starts from the settling run's final state. The first counted fb edge is reached with the reference held low, and the reference then sits at the settled static offset plus 25 ps. The sign is judged on the zero node. dj_pp_ps comes only from the whole run of ``make loop``.
     - Loop bench rows loop_count and loop_sign at tt, ss and ff. Once outside CI, a copy with the pump's up and dn swapped fails loop_sign (doc/design_notes.rst).
   * - 14
     - The settling run as first planned keeps the runner's 1 ps maximum step, and the behavioural trial cost 2.6 s of CPU a nanosecond, so the loop bench would take about 25 minutes a corner.
     - CI time
     - One behavioural source integrates the oscillator's phase and emits only fb edges, the settling run's maximum step is well above 1 ps, and the preset comes from one ring transient through the search's bands. The bench prints the CPU of each of its runs.
     - Loop bench CPU figures at tt, ss and ff, in the README.
   * - 15
     - Each spur seed settled in closed loop needs 60 to 200 ns at 2.6 s/ns, so twenty seeds take 53 to 176 minutes at one corner.
     - spur and spur_samples cannot be produced in CI
     - The loop's gain at 250 MHz is about 0.03, so each seed is measured with the loop open from ``.op``. The net charge at two trial offsets gives the static offset, and two cycles there give the fundamental of vctrl.
     - Spur bench at tt, ss and ff, printing each seed's offset, fundamental and CPU. Once outside CI, one seed against a closed-loop settle (doc/design_notes.rst).
   * - 16
     - The plan's CPU column summed to 116 minutes before the faults, which rerun their benches at every corner, so 175 minutes against 150, and about 370 with the measured figures.
     - CI does not finish on a 2-core machine
     - A budget of 126 minutes with the faults included, the ring bench brought to about 3 minutes a corner, and a lean model bench.
     - Each bench prints its CPU time. The README's CPU table and the wall time of ``.ci/run``.
   * - 17
     - At tt with N = 32 and the loop locked, the reference stops. After 16 fb cycles the feedback domain forces hold, lor high and lock low, while the reference domain stays frozen in locked. When the reference returns, the feedback domain sees it within 4 to 12 ns and drops its force, but the reference domain acts on its sticky flag only at about its third edge, so lock can read high for up to a reference cycle with the output 4% off, and a monitor window that ends then counts the outage and flags beside lock.
     - Wrong status, as in finding 10
     - The loss-of-reference condition clears the reference domain's lock flag, lock detector and monitor window asynchronously, with a release synchronised to ref_clk. The feedback domain releases hold, the detector reset and its force on lock only after an acknowledgement from the reference domain has crossed back.
     - Logic bench cases ``reference_loss_100ns``, ``reference_loss_1us`` (the return swept over four phases of a reference period) and ``reference_loss_at_window_end``, checking on every rising edge of both clocks that lock stays low until a fresh 256-cycle lock.

Review of the signed-off integer design
---------------------------------------

Three reviewers read the signed-off integer design's netlists, benches, model, logic and flow, and the model bench was run at the crossing of passives against transistors. Findings 25, 27 and 29 concern the fractional mode and are covered by its cases and benches.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The pump's reference is V/R and the ring's V-to-I resistor has the same spread, so Kvco and the bandwidth follow 1/R. The model's sweep kept the ring's slope from the corner's own resistor and read 9.50 MHz at ss where ss with R −20% gave 12.40 MHz.
     - bandwidth_high fails at the passives crossing
     - The ring's V-to-I and standing current use FinFETs (triode and diode), so no resistor sets Kvco and Icp·R·Kvco no longer follows R. The sweep takes the ring's slope from runs of the chosen bands at each swept rscale.
     - Model bench bandwidth rows at tt, ss and ff with the corrected sweep (7.25 to 8.87 MHz in development runs), and the passive crossings in doc/design_notes.rst.
   * - 19
     - The ring stage's flicker was weighted by one cycle mean of Γ over the summed devices, so the PMOS and NMOS terms cancelled (toy case: white floor instead of −61.3 dBc/Hz).
     - The jitter estimate is not a bound
     - Each FinFET's flicker gets its own effective Γ_dc from the ``.noise`` summary, and the devices add in power. ``rj_flicker10_ps`` prints the jitter with every flicker coefficient ten times the default.
     - pytest known answer in tests/test_noise.py; model bench rj_ps and rj_flicker10_ps at tt, ss and ff (doc/noise.rst).
   * - 20
     - The latch pairs went to 10 fins while the bias replica kept five, and the prescaler's headroom read −1.6 mV at ss and −37.8 mV on the worst mismatch seed.
     - 8.8 GHz division at ss rests on a device in triode
     - The replica copies the latch device for device, and the latch pairs and tails were resized for headroom (doc/failures/bias-replica-fins.rst).
     - Row headroom at ss and ff (57.2 and 107.4 mV in development runs); ``make divider-mismatch`` at ss and ff, 8 of 8 seeds.
   * - 21
     - The slip counter passes a steady error under 0.78% as lock, so a band 0.5% short of the target is kept with vctrl on a rail and cal_fail never rises.
     - False lock
     - A loss of lock within the first 1024 locked cycles counts as a failed acquisition and steps the band.
     - Logic bench case ``top_band_short`` (expects cal_fail, never lock with mon_flag); the 1% and 0.3% cases kept.
   * - 22
     - Two byte reads of the monitor count across a window's end can read 0x4FF or 0x300.
     - A locked loop reads 25% off
     - The count addresses read a shadow filled by a capture bit in the control register.
     - Logic bench case ``count_reads_across_window_end``.
   * - 23
     - step_error_pct compares the model with the settling run, whose oscillator is fitted to the model's own curves. Against the whole transistor run at ss, N = 32, the model differed by 6.93% of the step.
     - Agreement overstated
     - The bench output and README say that the figure is against the settling run. ``make model`` compares with the whole transistor runs and prints the figure with and without the ring's error at the lock point.
     - ``make model`` against ``make loop`` records at tt, ss and ff. The records of the repaired design were not finished in this round (see doc/design_notes.rst).
   * - 24
     - P and S were checked one at a time, so P = 6 with S = 0 or 1 gave N = 18 or 19.
     - Lock outside the window
     - A write is judged on the N = 3P + S that it leaves and refused outside 20 to 32.
     - Logic bench case ``refused_whole_setting``; tests/test_sequence.py.
   * - 25
     - The counters read s1 a second time one prescaler cycle after the reload, so P and S launched right after the reload divide wrongly in fractional mode.
     - frac_jitter missed about four times over
     - P and S are launched on fb's falling edge, 355 ps after it at tt and ss and 180 ps at ff in the routed design, and the flow constrains that path.
     - Divider bench rows frac_divider (ss, 8.8 GHz) and frac_divider_fast (ff, 10 GHz), 32 periods of the RTL's own sequence covering N = 16 to 35; loop bench frac_count at tt, ss and ff; logic bench cases ``modulator_sequence`` and ``modulator_full_range``.
   * - 26
     - A 1024-cycle qualification before entering locked breaks the cold start.
     - cold_start fails
     - Locked is entered on the 256-cycle lock, and the 1024-cycle span only turns a loss of lock into a failed attempt.
     - Model bench cold_start at tt, ss and ff (4.70 us at tt in a development run); logic bench ``top_band_short``.
   * - 27
     - Down-spread on integer channels takes the fraction below zero.
     - Wrong spread on integer channels
     - The triangle is subtracted from the whole word and borrows into the integer part.
     - Logic bench case ``spread_on_integer_channels`` (N = 20 and 32 with the spread on, the RTL's N[k] against tb/modulation.py's replay of the words, which must borrow into the integer part); frac bench ssc_depth and ssc_rate.
   * - 28
     - A capture bit in the mode register would restart the loop on every read.
     - monitor_windows fails
     - Capture sits in the control register and restarts nothing.
     - Logic bench case ``count_read_in_lock``.
   * - 29
     - The fractional mode's CPU budget did not close.
     - CI past 30 minutes
     - A frac bench of its own that the pump fault does not rerun.
     - The frac bench, run once a corner and by no fault; the CI time in README.md.

Review of the built fractional mode
-----------------------------------

One reviewer who had no part in the fractional mode read its RTL, the frac bench, the model's fractional part, the offset study and the committed runs, by reading, hand calculation and short calculations on committed data. A reading of the clean-clone CI run and of the offset study added findings 33 and 34. A second reading then took the plan's DN stretch, sampling switch and fractional pump table (findings 38 to 42). Findings marked pending are not built yet and stand in signoff/pending under the key named.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 26 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - The smallest fraction run was 2^-10, the record of 2^15 cycles began its tone search at 45.8 kHz and not at the row's 10 kHz, every charge curve was measured at the jitter point (band 3, 0.298 V at tt) while the spur channels lock on band 4 near 0.418 V, and the seed screen never sampled the steep middle of the curve.
     - The unmet row's best figure is optimistic
     - Channels from N = 31 + 2^-14 to 31 + 1 − 2^-12. Each tone is summed over whole tone periods at its own frequency k·fref·gcd(F, 2^24)/2^24 from 10 kHz (``fraction_tones`` in ``model/fractional.py``), each channel runs on curves at its own band and lock voltage, and the seeds are screened at −150, 0 and +150 ps.
     - frac bench frac_spur_dbc at tt, ss and ff. pytest cases of ``fraction_tones`` in tests/test_fractional.py. The baseline on the design at zero offset is in doc/failures/frac-spur-charge-curve.rst (−34.3 dBc at tt). With the DN stretch and the sampler the row is met at every corner (README).
   * - 31
     - The random part of frac_jitter is the worst of the four passive cases, but the edge runs (3.50 of the 3.75 ps at ff) ran only at the corner's own R and C. Scaled to ff's 10.8 MHz bandwidth the edge term gives about 3.97 ps.
     - The 4 ps row's margin is unproven
     - Edge runs at the four passive cases with the pump at the swept R, each added to the random part of the same case.
     - frac bench frac_jitter_ps, the worst of the four passive cases and the spread-only run, each case with its own edge runs (``spread_figures`` in benches/frac.py, pytest cases in tests/test_frac_bench.py and tests/test_noise.py).
   * - 32
     - From reset write S = 1, F = 0x800000 and the fractional mode, then integer mode (N = 31), then S = 2. The write was judged against F in every mode, so it was refused and the loop stayed at 7.75 GHz.
     - The 8 GHz channel is lost after any fractional use
     - P, S and F are judged against F only while the fractional bit is set or being set. A mode write that sets it at 3P + S = 32 with F other than 0 is refused.
     - Logic bench case ``integer_n32_after_fractional``.
   * - 33
     - A clean-clone ``.ci/run`` took 3757 s and about 426 CPU-minutes, the frac bench alone 2011 to 2721 CPU-s a corner. A machine twice as slow would pass the two-hour limit.
     - Every landing at risk
     - The frac bench's new runs come out of its own budget. Benches as plain decks, measured once and started longest first, are planned for 30 minutes.
     - Each bench's printed CPU and the CI time in README.md. The 30-minute aim is not met and stands in signoff/pending (ci_time).
   * - 34
     - Any offset that linearises the detector costs reference spur (the offset study gave −19.6 dBc on the worst seed with a bleed and −29.4 dBc with a 1 ns window), and no row held it.
     - frac_spur could pass with a −20 dBc reference spur
     - Rows of our own, frac_ref_spur at −35 dBc and its stretch row at −40 dBc, from the nominal pump and 20 seeds at the fractional lock point.
     - frac bench ref_spur_dbc at tt, ss (45% duty) and ff, nominal and 20 seeds, each seed's figure from its screen runs carried to zero charge (``reference_spurs`` in benches/frac.py, pytest cases in tests/test_frac_bench.py).
   * - 35
     - A one-sided dither from a PRBS with 16384 ones in 32767 added half an LSB on average, +7.45 Hz on every fractional and spread channel.
     - Small frequency offset
     - The offset is stated (+7.45 Hz, about 1 ppb). A symmetric ±1/2 LSB dither was built and gave the exact mean, but it raised the worst fractional bin by 1.9 dB at tt, so the one-sided dither stays (doc/failures/dither-symmetric-spur.rst).
     - Logic bench case ``dither_mean_offset`` (2^18 counts, with the state the run leaves, so the mean is exact) and tests/test_dither_mean.py.
   * - 36
     - A depth write in lock cleared the modulator for three fb cycles and restarted the triangle at its bottom, so with spread on the output jumped by up to 4800 ppm. With spread off it still cleared the modulator.
     - Glitch in lock
     - The step is sent only with spread on, a bundle that brings only a new step clears nothing, and the triangle takes the new step at its bottom.
     - Logic bench case ``depth_written_in_lock``, with spread on and off.
   * - 37
     - The whole fractional run's 304 ps bound is passed by the 205 ps starting step, so only the 20-cycle mean carries weight. The residual after subtracting the wander that the recorded N[k] predict is −4 to +9 ps over the last 20 cycles at tt, but the edge model on the same N[k] was never compared with it.
     - Lock shown by a weak test
     - The residual against the integer run's 50 ps, and the edge model compared once with that residual.
     - ``make loop MODE=frac CORNER=tt`` with the stretch, the sampler and the fractional table's code (2026-12-25, schematic): 632 clkout edges against 632, residual 7.27 ps largest and 4.01 ps rms after the wander and an offset of 2.88 output periods. ``make model MODE=frac CORNER=tt`` on the same N[k] gives 7.09 ps and 3.86 ps, 0.30 ps rms from the run (doc/design_notes.rst, Whole fractional run).
   * - 38
     - A DN stretch made of the detector's own delay spreads 1.66:1 over the corners. With 540 ps at ff for 5 GHz it becomes 894 ps at ss, the stretched DN ends at 2.30 ns after ref falls at 1.8 to 2.0 ns, and a slow oscillator's mean charge over a slip falls to 2.5% of Icp.
     - The sampler and acquisition fail on the low bands at ss
     - The stretch is three output periods at every corner, from ring-replica stages or a count of the output clock, with both ceilings written as rules.
     - The stretch is four ring-replica stages under the ring's vctrl and band (``blocks/pfd.spice``). ``benches/pfd_stretch.cir`` shows t_off at 2.77 to 3.14 output periods over bands and corners and both ceilings at ss (doc/design_notes.rst, DN stretch). The frac bench's fractional cold start runs at three corners with the stretch and sampler in the edge model.
   * - 39
     - The logic modulates when the fractional or the spread bit is set, while the plan enabled the offset, sampler and table with the fractional bit alone. Mode 0x06 at N = 32 runs the ±250 ps wander across the detector's kink on the integer table.
     - The usual spread-spectrum setting unprotected
     - The logic's output ``frac`` is the modulating flag (fractional or spread bit) from a ref_clk flop, for the stretch, the sampler and the choice of pump table.
     - Logic bench cases ``frac_flag_per_mode`` and ``fractional_table_follows_the_mode``. The flag drives the ``frac`` pin of ``blocks/gismon.spice`` (stretch and sampler). frac bench frac_spur_dbc and frac_jitter_ps include N = 32, F = 0 with spread on.
   * - 40
     - With Icp·R constant the crossover stays near 4 MHz while the zero moves up at R −20%. At 6 MHz, R −20%, C −10%, a 2.2 ns hold and codes rounded down the margin is 55.5°, not 58°.
     - frac_phase_margin within 0.5°
     - The fractional table aims at 7 to 7.5 MHz, and the budget is taken at R −20%, C −10%, 55% duty and rounded codes.
     - The fractional table (registers 0x15 to 0x1C, each band's integer code less one) and ``held_sweep`` in model/linear.py, which takes the hold at 45% and 55% duty over the passive spread. frac bench bandwidth_min_mhz, bandwidth_max_mhz and phase_margin_deg.
   * - 41
     - signoff runs a deck bench as one sample, and the spur rows have no samples key, so a spur bench as a plain deck would print one sample and no worst of 20.
     - spur_samples unmeetable after a rewrite as decks
     - The spur bench, the charge curves and the fractional reference spur stay command benches that run the deck once a seed.
     - The spur bench prints samples = 20. The rewrite as decks is not done (bench_decks in signoff/pending).
   * - 42
     - The plan's CI budget said 216 CPU-minutes and 7 minutes a corner for the frac bench, against about 460 CPU-minutes and 2011 to 2721 CPU-s measured.
     - CI over its aim
     - The CI table in README.md holds the measured figures, and the frac bench's new runs come out of its own budget.
     - Each bench's printed CPU and README.md's CI time.
   * - 43
     - Spur runs started from uic, before the pump's hold switch stack had settled, so at ss the nominal spur read −88.1 instead of −78.4 dBc.
     - Spur figures optimistic
     - Runs start from their deck's own first point
     - Spur bench row spur_periodic
   * - 44
     - Registers stay in reset through two ref_clk edges after rst_n rises, and a write there is lost without a write error, which no document said.
     - Wrong channel after reset
     - The datasheet names the third edge
     - Datasheet, Pins and registers
