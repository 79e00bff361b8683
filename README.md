# Gismon

Gismon is a charge-pump PLL clock synthesizer IP for the transmit clock of a serial link on ASAP7. It multiplies a 250 MHz reference by N = 20 to 32 to give 5.0 to 8.0 GHz in 250 MHz steps, from one 0.7 V supply (±5%) over −40 to 125 °C. In fractional mode a third-order MASH delta-sigma modulator in the logic changes the count every cycle, so that the output is N + F/2^24 times the reference, and a triangle can down-spread it by up to 5000 ppm at 30.5 kHz, on integer channels too. The oscillator is a three-stage current-starved inverter ring with a 4-bit switched-capacitor band bank. The feedback divider is a 3/4 dual-modulus prescaler of clock-feedback CML latches, with the modulus logic embedded in one current-summing level, followed by TSPC program and swallow counters. The control logic in `rtl/` (SystemVerilog) finds the band at start-up by counting fb edges, detects lock, loss of lock and loss of reference, holds the registers, runs the frequency monitor and the modulator, and its bench closes it around the loop model. The loop model in `model/` (linear, edge by edge, and a random-jitter estimate) takes its parameters from block runs at each corner. doc/datasheet.rst has the ports, registers and every figure with its source.

Two commands set it up and run it, as root on a machine with the tools listed under Set-up below:

```
bash tools/setup.sh && make pytest    # installs what the project uses into .venv and passes the tests
make loop CORNER=tt                   # the whole loop on transistors at tt, N = 32, about 90 CPU-minutes
```

`make test` adds the whole sign-off (`signoff run`, about 62 minutes on 8 cores in the last run) to the tests, as CI does.

```
ref ─► PFD ─UP/DN─► pump ─► loop filter ─vctrl─► ring ─► splitter ─CK/CKB─┬─► buffer ─► clkout (serializer)
        ▲            ▲ code                        ▲ band                  │
        │ fb         │                             │                       ▼
        └── counters (P, S, TSPC) ◄── CML→CMOS ◄── prescaler ÷3/4 (CML) ◄──┘  mc from the swallow counter
   bias ─► pump, prescaler tails       logic (rtl/) ─► band, code, P, S, hold, clear, status
```

The project is signed off with `signoff`, the project's sign-off command, which it needs installed (`signoff help`). `make test` runs pytest and then `signoff run signoff/gismon.toml`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which `make test` prints; SIGNOFF FAIL and ERROR stop CI.

## Fractional mode

The fractional mode uses the same prescaler and counters as integer mode. The logic forms the word W = (3P + S)·2^24 + F from its registers, and a MASH 1-1-1 modulator with a one-bit dither, clocked by fb, turns it into a count N[k] for every fb cycle, from 16 to 35. The counters take P[k] = N[k] div 3 and S[k] = N[k] mod 3, launched 355 ps after fb's falling edge (180 ps at ff in the routed logic), because the counters read S a second time one prescaler cycle after the reload. Spread spectrum subtracts a triangle of 8192 fb cycles (30.5 kHz at lock) from the whole word, so the output sweeps down and back, and the subtraction borrows into the integer part, so that N = 20.0 or 32.0 spread as well. doc/logic.rst describes the word's handshake, the modulator and the triangle.

To set 7.875 GHz (N = 31.5) with spread spectrum, write P = 10 (0x01), S = 1 (0x02), F = 0x800000 (0x0F to 0x11) and then 0x07 to the mode register. A write that changes P, S, F or a mode bit restarts the loop with a band search, a write of the same value restarts nothing, and a write that takes 3P + S + F/2^24 outside 20 to 32 is refused whole. F counts only while the fractional bit is set or being set, so leaving fractional mode never blocks N = 32. With the mode register's fractional and spread bits clear the logic is in integer mode, exactly as without the fractional logic. The one-sided dither leaves the mean of N[k] half an LSB above the word (+7.45 Hz), and a depth write in lock takes effect at the triangle's next bottom without a restart. The logic's output `frac` is high whenever the modulator runs (fractional or spread bit set), for the detector's stretch, the sampling switch and the pump table's choice.

| Address | Register | Bits | Reset |
|---|---|---|---|
| 0x0F to 0x11 | fraction | F[7:0], F[15:8], F[23:16], judged only in fractional mode | 0 |
| 0x12 | mode | [0] fractional, [1] spread, [2] dither. Setting the fractional bit at 3P + S = 32 with F other than 0 is refused | 0x04 |
| 0x13 | spread depth | D in steps of 2^-15 (30.5 ppm), refused over 163. With spread off it reaches nothing | 157 (4791 ppm) |
| 0x14 | sequencer state | [2:0] SETTLE 0, SEARCH 1, ACQUIRE 2, LOCKED 3, FAIL 4 | 0 |

## Results

Every figure below comes from one run of `.ci/run` in a clean clone with an empty HOME on 2026-12-25, on commit 9bf2a06, which ended in SIGNOFF PASS (exit 0, 2657 s of wall time, see CI time; 1630 pytest cases passed; spec 50 of 50 items, faults 5 of 5). Every row of the specification is met. signoff/pending, which CI prints after the verdict, still holds the benches as plain decks (the ring and divider benches are decks now), CI time and one check of our own outside CI. The fractional mode now works off zero: the detector stretches DN by three output periods, a sampling switch keeps each cycle's pulses off the filter until ref falls, and the logic drives a fractional pump table, so frac_spur is met at every corner and frac_ref_spur has its figures. The spur bench, the model bench's static offsets and the frac bench's charge curves start every run from the deck's own first point, so the detector and pump are read in their periodic state (see Integer mode with the fractional blocks). Every other figure equals the run of 6011d99 that these tables named before, except the agreement and, at ss, the spread's depth and rate, which take the static offsets through the model (the lock moves only in its third decimal). The ring and divider benches run plain decks. The analog blocks are schematics with `{cwire}` on every net, since no analog block is drawn on ASAP7 (the wire-load study below takes the layout's place). "Model" figures come from the Python loop model with its parameters from block runs at the same corner in the same bench run. The loop rows come from the specification's two-run form: the settling run (detector, pump, filter and bias on transistors, behavioural oscillator and dividers) and ten reference cycles with every block on transistors. The logic's rows come from its Icarus bench and from the routed layout of the kit's stock OpenROAD flow. The fractional rows come from the divider bench's run of the modulator's own sequence, the loop bench's fractional transistor run, and the frac bench, which measures its own blocks and the pump's charge curves in fractional mode and runs the edge model with the modulator's sequence, the stretch and the sampler.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| coverage_low (fmin_ghz) | at most 5.0 GHz | 3.28 | 2.27 | 4.60 | ring bench, schematic |
| coverage_high (fmax_ghz) | at least 8.0 GHz | 11.23 | 8.80 | 13.43 | ring bench, schematic |
| band_overlap (overlap_pct) | at least 5% | 8.39 | 7.05 | 11.01 | ring bench, schematic |
| kvco_even (kvco_ratio, steepest over mean or mean over flattest), own row | at most 1.2 | 1.084 | 1.057 | 1.110 | ring bench, schematic |
| ring_floor (floor_ghz), own row | at least 1 GHz | 3.10 | 2.08 | 4.45 | ring bench, schematic |
| kvco_max_ghz_per_v, printed | plan: at most 7 GHz/V | 5.81 | 4.51 | 6.77 | ring bench, schematic |
| divider (ratios_correct, 8.8 GHz) | 13 at ss |  | 13 |  | divider bench, schematic |
| divider_fast (10 GHz), own row | 13 at ff |  |  | 13 | divider bench, schematic |
| headroom (headroom_mv) | at least 0 mV |  | 57.2 | 107.4 | divider bench, schematic, clock held |
| spur (spur_dbc, worst of 20 seeds) | at most −35 dBc (stretch −40) | −89.6 | −77.2 | −86.5 | spur bench, schematic with mismatch, loop open |
| spur_samples (samples) | at least 20 | 20 | 20 | 20 | spur bench |
| spur_periodic (charge_drift_ac, the nominal circuit's charge a cycle in the measured cycle against ten cycles later), own row | at most 5 aC | 0.20 | 0.06 | 0.27 | spur bench, schematic, loop open |
| bandwidth_low (bandwidth_min_mhz) | at least 5 MHz | 7.61 | 7.23 | 7.36 | model bench, model |
| bandwidth_high (bandwidth_max_mhz) | at most 12 MHz | 8.74 | 8.84 | 10.80 | model bench, model |
| phase_margin (phase_margin_deg) | at least 55° | 61.7 | 61.4 | 61.5 | model bench, model |
| jitter (rj_ps, 10 kHz to 100 MHz at 8 GHz) | at most 4 ps (stretch 3) | 1.65 | 1.87 | 1.27 | model bench, estimate from .noise and the ISF with BSIM-CMG default noise parameters |
| rj_flicker10_ps, printed |  | 1.99 | 2.17 | 1.54 | model bench, as rj_ps with every flicker coefficient at ten times the default |
| lock_typical, lock (phase_error_ps, last ten cycles) | at most 10 ps | 4.44 | 5.34 | 1.23 | loop bench, settling run |
| step_size (step_ps) | at least 200 ps | 204.3 | 202.4 | 205.4 | loop bench, settling run |
| agreement (step_error_pct) | at most 20% | 1.74 | 0.99 | 2.52 | loop bench, model against the settling run (behavioural oscillator fitted to the model's ring curve), not the whole transistor run; make model below compares that |
| lock_frequency (fout_ghz, N = 32) | 7.99 to 8.01 GHz | 8.0037 | 8.0047 | 8.0030 | loop bench, transistor run |
| power (power_mw, 8 GHz) | at most 20 mW at tt | 3.09 |  |  | loop bench, transistor run |
| loop_count (count_error), own row | 0 | 0 | 0 | 0 | loop bench, transistor run |
| loop_sign (sign_ok), own row | 1 | 1 | 1 | 1 | loop bench, transistor run |
| hold_settle_ns, printed |  | 528 | 723 | 465 | model bench, schematic |
| offset_ps_max (static offset of the table's codes), printed |  | 0.63 | 0.77 | 0.36 | model bench, schematic, loop open |
| cold_start (cold_lock_us, worst of N = 20, 26, 32) | at most 10 µs | 4.70 | 4.70 | 4.70 | model bench, model with the logic (Icarus) |
| monitor_detect (monitor_flag_us, ±0.5%) | at most 9 µs | 6.45 | 6.45 | 6.45 | model bench, model with the logic |
| monitor_quiet (monitor_false_flags) | 0 | 0 | 0 | 0 | model bench, model with the logic |
| monitor_windows | at least 64 | 64 | 64 | 64 | model bench, model with the logic |
| logic_bench (failures) | 0 | 0 |  |  | logic bench, RTL in Icarus around the model |
| logic_cases (cases) | at least 8 | 37 |  |  | logic bench |
| reset (unknown_outputs) | 0 | 0 |  |  | logic bench, Icarus reset test |
| logic_latches (latches), own row | 0 | 0 |  |  | logic bench, generic Yosys synthesis |
| setup_slack (setup_slack_ns, slow and fast, 5% derate) | at least 0 | 0.060 |  |  | flow bench, routed logic, worst at the slow corner |
| hold_slack (hold_slack_ns) | at least 0 | 0.019 |  |  | flow bench, routed logic, worst at the fast corner |
| routing (violations) | 0 | 0 |  |  | flow bench, detailed router |
| max_slew, max_capacitance (violations), own rows | 0 | 0, 0 |  |  | flow bench, OpenSTA at the slow and fast corners |
| area_um2, printed |  | 3149 |  |  | flow bench, die box of the routed GDS (klayout.db) |
| frac_divider (frac_periods_wrong, 32 periods of the modulator's sequence, N = 16 to 35, 8.8 GHz) | 0 at ss |  | 0 |  | divider bench, schematic, P and S 355 ps after fb's fall |
| frac_divider_fast (frac_periods_wrong_fast, 10 GHz) | 0 at ff |  |  | 0 | divider bench, schematic, P and S 180 ps after fb's fall |
| frac_count (frac_count_error, ten cycles) | 0 | 0 | 0 | 0 | loop bench, fractional transistor run with the modulator's RTL through d_cosim |
| frac_periods (frac_periods_off), own row | 0 | 0 | 0 | 0 | loop bench, fractional transistor run |
| frac_bandwidth_low (bandwidth_min_mhz) | at least 5 MHz | 6.63 | 6.32 | 6.51 | frac bench, model over the 25 fractional channels and the passive spread |
| frac_bandwidth_high (bandwidth_max_mhz) | at most 12 MHz | 7.86 | 8.09 | 9.73 | frac bench, model |
| frac_phase_margin (phase_margin_deg) | at least 55° | 56.9 | 56.6 | 56.7 | frac bench, model |
| frac_jitter (frac_jitter_ps, N = 31 + 0.5 + 2^-9, worst of the four passive combinations and the spread-only run at N = 32) | at most 4 ps (stretch 3) | 3.57 | 3.45 | 3.38 | frac bench, random sources as rj_ps with the edge model's quantization and folding on the worse measured charge curve, the stretch and the sampler in the model |
| frac_spur (frac_spur_dbc, nominal curve and the worst of 20 seeds, eight channels from N = 31 + 2^-14 to 31 + 1 − 2^-12 and the spread-only run at N = 32, each tone at its own frequency from 10 kHz) | at most −40 dBc (stretch −50) | −50.4 | −49.5 | −46.1 | frac bench, edge model with the stretch and the sampler on the charge curves measured open loop on the schematic at each channel's own band and lock voltage |
| frac_ref_spur (ref_spur_dbc, fractional lock point, nominal pump and 20 seeds), own row | at most −35 dBc (stretch −40) | −50.5 | −54.6 | −50.6 | frac bench, detector, pump, sampler and filter on the schematic with mismatch, loop open, ref at 45% duty at ss |
| ssc_depth (ssc_depth_ppm) | 4500 to 5000 ppm | 4749 | 4776 | 4749 | frac bench, model with the logic (Icarus) |
| ssc_rate (ssc_rate_khz) | 30 to 33 kHz | 30.52 | 30.50 | 30.51 | frac bench, model with the logic |
| ssc_quiet (ssc_events) | 0 | 0 | 0 | 0 | frac bench, model with the logic |
| frac_cold_start (frac_cold_lock_us) | at most 10 µs | 4.72 | 4.72 | 4.72 | frac bench, model with the logic |

The five planted faults were caught in the same run: `modulus_inverted` (the modulus control inverted at the embedded latch) fails the divider row (0 of 13 ratios), `pump_mirror_half` (the pump DAC's unit sources drawn with half their fins) fails bandwidth_low through the model bench's own pump measurement (3.79, 3.62 and 3.92 MHz at tt, ss and ff), `band_search_reversed` (the band search keeps a trial below 128 counts) fails logic_bench with 25 of the 37 cases, `modulator_carry_late` (the modulator's second carry added one cycle late) fails logic_bench with 9 of the 37 cases, and `crossing_bound_ns` (the bound on the crossings into the fb domain written as 1.0, as if the asap7 SDC were in ns) fails setup_slack at −0.149 ns.

### Integer mode with the fractional blocks

In integer mode the sampler's switch is closed and the stretch is off. The stretch replica's pass device and hold are rvt, so the detector draws 0.25 nA from vctrl at ss in either mode (doc/failures/pfd-stretch-vctrl-leak.rst). Against bba039e, before the stretch and the sampler, the closed switch (about 260 to 290 Ω between the pump's hold capacitor and the filter) and the stretch path's loads in the detector move the settling run's lock to 4.44, 5.34 and 1.23 ps from 4.66, 5.57 and 1.41, and its step to 204.3, 202.4 and 205.4 ps from 205.4, 204.5 and 205.6. The hold's settling takes 528, 723 and 465 ns against 492, 668 and 440, since the hold now drives the filter through the switch, and the logic's settle wait of 768 ns still covers the slowest. We did not trace these smaller changes to one device.

The spur bench solves bias, pump and filter at the lock voltage, then takes the deck's own first transient point with those nodes held and the detector idle, and every run starts from there without uic. The devices' internal nodes then agree with the circuit, and the pump is read in its periodic state from the first measured cycle (doc/failures/spur-bench-ripple.rst). At ss the pump leaks 14.7 nA into its output at 125 °C between pulses and takes that charge back as one packet a cycle, which sets the spur there: −78.4 dBc for the nominal circuit and −77.2 dBc for the worst seed. The row spur_periodic checks the start by holding the nominal circuit's charge a cycle in the measured cycle against ten cycles later. The bench stops refining the offset once the charge a cycle is within 0.2 ps of offset of zero, and reads A1 from the last run without carrying it to zero charge. Where the ripple is small that residual sets the figure. At tt the nominal circuit reads −94.9 dBc in this run, and −101.8 dBc when a third run carries it to zero charge (static_offset with the tolerance at zero, schematic, 2026-12-25, outside CI). Every spur figure is 42 dB or more inside the row.

## Daily commands

Each command below was run on a clean clone after `.ci/run`'s installs, at the commit named with it, and its output is shown as printed (long tables shortened where marked).

`make loop CORNER=ss N=32` runs the whole synthesizer on transistors for 360 ns after the 205 ps step (about 90 minutes of CPU on one core; commit a4aa183, 2026-12-23, in the project's working tree beside two other whole runs, not a clean clone). It prints the preset, the run's figures and its verdict, exits 0 when the loop locked, and keeps the record in doc/runs/whole_ss_n32.json:

```
loop_whole ss: phase_error_ps=0.47932, dj_pp_ps=0.11996, fout_ghz=8, power_mw=2.0366, step_ps=205.06, vctrl_v=0.27928, supply_current_ma=3.0626, whole_cpu_s=5482.4
Not a sign-off. Schematic of ring, splitter, buffer, cml_latch, cml_latch_mc and 6 more; runs in build/signoff/loop_whole_ss/spec
# ring curves: 112 steps in one transient, 98994 time points, 407.2 s of CPU
# preset at ss, N = 32: band 0, vctrl 0.2814 V, local Kvco 4.40 GHz/V, pump code 7 from the table (407 s of CPU)
# whole run at ss (schematic, every block): last ten cycles hold 320 clkout edges of 320 and 10 fb edges, 5482 s of CPU
phase_error_ps = 0.479321
dj_pp_ps = 0.119961
fout_ghz = 8.00005
power_mw = 2.03662
step_ps = 205.06
vctrl_v = 0.279281
supply_current_ma = 3.06259
whole_cpu_s = 5482.35
# whole run: locked at N = 32
make loop: phase error record in doc/runs/whole_ss_n32.json
```

The whole runs at tt (N = 20) and ff (N = 32) of the same commit also locked: phase_error_ps 3.02 and 1.07, fout_ghz 5.0001 and 8.0001, power_mw 3.07 and 4.61, 5441 and 5501 s of CPU (records in doc/runs/whole_tt_n20.json and whole_ff_n32.json). Their blocks are those of the repaired design: the FinFET V-to-I ring, the latch-for-latch bias replica and the pump table refilled for that ring.

`make loop MODE=frac CORNER=tt` runs the same whole synthesizer in fractional mode at N = 31 + 0.5 + 2^-9 (7.8755 GHz), and N is ignored. Every analog block is on transistors as in the integer run, with `frac` high, so the detector stretches DN by three output periods and the sampler holds each cycle's charge until ref falls. The counters take P and S from the fractional logic's RTL (rtl/fractional.sv with its modulator, compiled by Icarus), which ngspice's d_cosim clocks from the transistor fb, and the pump takes the fractional table's code for the band. The run starts from the preset for that channel with the 205 ps step and goes 100 reference cycles past it. It is judged over the last 20 cycles. The clkout edges must equal the sum of the N[k] that the logic drove, and there must be 20 fb edges. From the phase error at each edge we take off the wander that the recorded N[k] predict (each fb period moves fb by N[k] less the mean ratio, in output periods) and the window's mean, which is the stretch's offset, and what is left must stay within the integer run's 50 ps. The offset must also lie within the stretch's 2.77 to 3.14 output periods widened by 0.1 period, the mean wander's bound over 20 edges, so that a run with the stretch dead cannot pass. The record, doc/runs/frac_whole_CORNER.json, holds the N[k] at each fb edge beside the phase errors and the lock test's window, and doc/plots/lock_frac_tt.png shows the run below. Run on 2026-12-25 in the project's working tree, 9c4a65e with the changes of the commit that adds the record (the residual lock test and the fractional table's code), not a clean clone (2739 s of CPU for the transient and 283 s for the ring curves):

```
loop_whole tt: phase_error_ps=602.87, residual_ps=7.2684, residual_rms_ps=4.0122, offset_ps=365.81, offset_periods=2.881, wander_pp_ps=444.67, dj_pp_ps=8.64, fout_ghz=7.8765, fout_error_ppm=129.43, power_mw=3.2477, step_ps=205.13, vctrl_v=0.29885, frac_count_error=0, supply_current_ma=4.6395, whole_cpu_s=2738.9
Not a sign-off. Schematic of ring, splitter, buffer, cml_latch, cml_latch_mc and 7 more; runs in build/signoff/loop_whole_frac_tt/spec
# ring curves: 112 steps in one transient, 94525 time points, 282.5 s of CPU
# preset at tt, N = 31 + 8421376/2^24: band 3, vctrl 0.2975 V, local Kvco 5.11 GHz/V, pump code 5 from the fractional table (283 s of CPU)
# whole fractional run at tt (schematic, every block, the fractional logic's RTL in Icarus through d_cosim): last 20 cycles hold 632 clkout edges against the sum 632 of the N[k] driven and 20 fb edges, 0 periods off their own N[k]; phase error less the wander that the N[k] predict (445 ps peak to peak) and less the offset 365.8 ps (2.881 output periods, the stretch being 2.77 to 3.14 over corners and bands) within 7.3 ps, 50 ps asked; 2739 s of CPU
# N[k] over the window: 33 30 33 30 32 32 32 29 35 28 34 31 31 31 33 31 30 34 29 34
# residual over the window (ps): 4.2 6.7 4.8 5.1 2.3 1.9 4.1 3.6 -1.4 2.0 -2.0 -0.3 0.1 -3.1 -5.3 -1.9 -3.1 -7.3 -4.1 -6.5
phase_error_ps = 602.866
residual_ps = 7.26845
residual_rms_ps = 4.01217
offset_ps = 365.815
offset_periods = 2.88097
wander_pp_ps = 444.665
dj_pp_ps = 8.63997
fout_ghz = 7.87651
fout_error_ppm = 129.427
power_mw = 3.24768
step_ps = 205.132
vctrl_v = 0.298854
frac_count_error = 0
supply_current_ma = 4.63954
whole_cpu_s = 2738.92
# whole run: locked at N = 31 + 8421376/2^24
make loop: phase error record in doc/runs/frac_whole_tt.json
```

This run was made before the stretch replica's vctrl input moved to rvt devices (commit 28ab139), which took 1.5 nA of leak off vctrl in fractional mode at ss, and it was not repeated after. The offset check came after the run too; on the run's record it passes (2.88 periods), and the output below is as that run printed it. The offset, 2.88 output periods, is the stretch, which the detector's bench puts at 2.77 to 3.14 periods over corners and bands. `make model MODE=frac CORNER=tt` then runs the edge model (tests/cases/blocks_tt.json, sampler on, stretch of three periods) on the same N[k] from the same step. Its residual over the same window is 7.09 ps largest and 3.86 ps rms against the transistor run's 7.27 and 4.01 ps, the two residuals differ by 0.30 ps rms, and its offset is 3.05 periods (doc/plots/model_frac_tt.png).

The phase error at each edge is mostly the modulator's wander and the offset, so only the residual is comparable with the integer runs' 0.5 to 3 ps. The same wander can move the window's last edge by 2 output periods in 80 ns (about 3200 ppm), so fout_error_ppm and dj_pp_ps describe the modulated clock rather than the ring.

`make model CORNER=ss N=32 STEP=phase` restarts the model with the logic in Icarus at the whole transistor run's preset and compares its phase step with that run's record (doc/runs/whole_ss_n32.json). The model's ring runs by the share that the whole run's ring was off its curve where it settled, and the figure with the ring on its measured curve is printed beside it (doc/design_notes.rst, Model against the whole transistor runs). The first figure takes that share from the run itself, so it is not independent of the run; the second is. Commit 31cf48b, test inputs of make cases on the repaired design:

```
python3 tb/model_step.py --corner ss --n 32 --step phase
# make model at ss, N = 32, 2026-12-23: the model on tests/cases/blocks_ss.json with the logic (Icarus) in ACQUIRE on forced band 0 and code 7, against the whole transistor run (schematic) of 2026-12-23
# blocks: band 0 at the record's vctrl 0.2814 V runs 8.0006 GHz on the test inputs, +0.008% off 8.000 GHz
# ring in the whole run: settled at 0.27928 V with fout 8.00005 GHz, +0.1050% off the test inputs' curve there; the model's ring runs that share off its curve
step_ps = -205.060
largest_difference_ps = 3.917
largest_difference_pct = 1.91
edges_compared = 90
# on the curve as measured (the model alone, no ring error): largest difference 29.681 ps, 14.47% of the step
# worst edge 188.0 ns after the step; 0.7 s of CPU in the simulator; plot in doc/plots/model_step_ss_n32.png
```

The same commit gives 1.43% at tt against doc/runs/whole_tt_n20.json (10.59% with the ring on its curve) and 1.98% at ff against doc/runs/whole_ff_n32.json (11.24%). Every figure is under the 20% of the agreement row, which CI judges against the settling run instead.

`make bist` runs the logic around the model through a cold start, two monitor windows, an injected +0.5% error and a 1 µs loss of reference, and then sets N = 31 + 0.5 + 2^-9 with spread spectrum at the default depth and follows the search, the lock and two spread periods, watched for loss of lock and monitor flags (commit 8d16bad, 2026-12-24, on a machine that ran about twice as slow as in the CI run before):

```
python3 tb/bist.py --corner tt
# make bist at tt, N = 32 and then fractional with spread: the logic (Icarus) around the model on tests/cases/blocks_tt.json
     0.016 us  reset released
     3.672 us  search done  (band 3)
     4.700 us  lock
     4.704 us  LOCKED
     8.800 us  window 1 end  (count 1024)
    12.896 us  window 2 end  (count 1024)
    12.928 us  error injected  (+0.5%, loop opened)
    13.740 us  lol
    16.992 us  mon_flag
    16.992 us  error removed
    17.964 us  relock after the error  (held a whole window)
    22.060 us  reference stopped  (for 1.0 us)
    22.141 us  lor
    23.060 us  reference back
    23.072 us  lor released
    27.754 us  relock after the outage  (band 3)
    27.778 us  fractional set  (N = 31.501953125, spread and dither on, depth 157)
    31.426 us  fractional search done  (band 3)
    32.454 us  fractional lock
    32.458 us  fractional LOCKED
    72.270 us  spread bottom  (7.83787 GHz, -4777 ppm)
    98.002 us  two spread periods  (down-spread 4775 ppm at 30.50 kHz, 0 flags)
# 98.0 us simulated, 35.6 s of CPU in the simulator
make bist: every event came
```

The spread's figures come from the output frequency averaged over 64 reference cycles, the measurement of the frac bench's ssc rows.

`make wireload SCALE=2` reruns the ring and divider benches at every corner with every `cwire` doubled and prints how each margin moved (commit eb225e1, made before the ring's FinFET V-to-I, the latch-for-latch bias replica and the prescaler's sram pairs, so its blocks are not those of the CI run above and the study has not been run again on them; its divider bench had no fractional sequence yet and stepped its counting transient at 1 ps, where the bench now caps it at 2 ps; `JOBS=3` here, while CI ran beside it, and the default is one job a core). Its record is doc/runs/wireload_x2.json:

```
python3 benches/wireload.py --scale 2 --jobs 3
# wire-load study, x2 cwire, 12 runs, 3 at once, commit eb225e1
# divider ff x1 (cwire 1.5e-16): 443 s of CPU, 830 s of wall
# divider ss x2 (cwire 3e-16): 447 s of CPU, 836 s of wall
# divider ss x1 (cwire 1.5e-16): 453 s of CPU, 837 s of wall
# divider ff x2 (cwire 3e-16): 376 s of CPU, 406 s of wall
# divider tt x1 (cwire 1.5e-16): 405 s of CPU, 433 s of wall
# divider tt x2 (cwire 3e-16): 406 s of CPU, 440 s of wall
# ring tt x1 (cwire 1.5e-16): 211 s of CPU, 231 s of wall
# ring ff x1 (cwire 1.5e-16): 314 s of CPU, 357 s of wall
# ring ff x2 (cwire 3e-16): 302 s of CPU, 339 s of wall
# ring tt x2 (cwire 3e-16): 194 s of CPU, 225 s of wall
# ring ss x1 (cwire 1.5e-16): 148 s of CPU, 156 s of wall
# ring ss x2 (cwire 3e-16): 148 s of CPU, 157 s of wall

Wire-load study, schematic, cwire x1 and x2, started 2026-12-23 04:09 UTC, commit eb225e1
bench    row            figure               corner  x1      x2      limit                    margin x1  margin x2  moved     holds
-------  -------------  -------------------  ------  ------  ------  -----------------------  ---------  ---------  --------  -----
ring     coverage_low   fmin_ghz             tt      3.358   3.357   max 5 GHz                1.642      1.643      +0.00076  yes
ring     coverage_low   fmin_ghz             ss      2.409   2.409   max 5 GHz                2.591      2.591      +0.00062  yes
ring     coverage_low   fmin_ghz             ff      4.658   4.657   max 5 GHz                0.3424     0.3434     +0.00102  yes
ring     coverage_high  fmax_ghz             tt      11.62   11.56   min 8 GHz                3.62       3.559      -0.0611   yes
ring     coverage_high  fmax_ghz             ss      9.489   9.432   min 8 GHz                1.489      1.432      -0.0571   yes
ring     coverage_high  fmax_ghz             ff      13.49   13.43   min 8 GHz                5.488      5.431      -0.0569   yes
ring     band_overlap   overlap_pct          tt      10.09   10.22   min 5 %                  5.086      5.218      +0.133    yes
ring     band_overlap   overlap_pct          ss      10.84   10.95   min 5 %                  5.838      5.946      +0.108    yes
ring     band_overlap   overlap_pct          ff      10.41   10.53   min 5 %                  5.408      5.532      +0.124    yes
ring     ring_floor     floor_ghz            tt      3.197   3.196   min 1 GHz                2.197      2.196      -0.00078  yes
ring     ring_floor     floor_ghz            ss      2.199   2.198   min 1 GHz                1.199      1.198      -0.00063  yes
ring     ring_floor     floor_ghz            ff      4.53    4.529   min 1 GHz                3.53       3.529      -0.00106  yes
ring     kvco_even      kvco_ratio           tt      1.058   1.057   max 1.2                  0.142      0.1435     +0.00147  yes
ring     kvco_even      kvco_ratio           ss      1.053   1.056   max 1.2                  0.1467     0.1437     -0.00309  yes
ring     kvco_even      kvco_ratio           ff      1.061   1.062   max 1.2                  0.139      0.1383     -0.00063  yes
ring                    kvco_max_ghz_per_v   tt      6.263   6.238   no limit at this corner  -          -
ring                    kvco_max_ghz_per_v   ss      5.914   5.868   no limit at this corner  -          -
ring                    kvco_max_ghz_per_v   ff      6.415   6.39    no limit at this corner  -          -
divider  divider        ratios_correct       ss      13      13      min 13                   0          0          +0        yes
divider  divider_fast   ratios_correct_fast  ff      13      13      min 13                   0          0          +0        yes
divider                 headroom_mv          tt      25.67   25.66   no limit at this corner  -          -
divider                 headroom_mv          ss      -1.561  -1.574  no limit at this corner  -          -
divider                 headroom_mv          ff      37.95   37.95   no limit at this corner  -          -
divider                 ratios_correct       tt      13      13      no limit at this corner  -          -
# 12 of 12 runs finished, 3847 s of CPU, 1766 s of wall at --jobs 3
# record in doc/runs/wireload_x2.json
```

Every row holds at twice the wire load. The largest move is in coverage_high, where band 0 tops out 0.06 GHz lower at every corner. The divider rows are counts, so the study shows that the divider still divides but not how much timing slack it keeps.

`make datasheet` writes doc/datasheet.rst from the last whole `signoff run` (build/signoff/gismon, or `RUN=folder`), the limits, the records in doc/runs and the plots in doc/plots, and writes nothing when any of them is missing or garbled. Run on the CI clone of 4e52e0f with the two new records above copied in (hence "+dirty"; the committed datasheet was made from the same run folder at the commit that holds them):

```
python3 tools/datasheet.py --run build/signoff/gismon
make datasheet: doc/datasheet.rst from build/signoff/gismon at commit 4e52e0f+dirty
```

Other targets: `make ring` and `make divider` run those benches at `CORNER`, `make cases CORNER=tt` writes the logic bench's measured blocks, `make crossings` runs each block's shortest bench at the crossing corners, `make spur-settle SEED=1 CORNER=tt` compares one spur seed open loop and settled in closed loop, `make divider-mismatch CORNER=ss SEEDS=8 JOBS=8` runs the divider with seeded mismatch on the prescaler and converter, and `make flow` and `make flow-plot` run the logic's flow and redraw doc/plots/logic_routed.png. `FRAC_OFFSET_ATTEMPT=eighth signoff sim signoff/gismon.toml frac_offset --corner tt` runs the study of the pump's offset leg in fractional mode (none, eighth, pulse or pulse_wide; doc/failures/frac-spur-charge-curve.rst). doc/design_notes.rst records what each gave.

## CI time

Each bench prints its own CPU time (its own and its child processes' CPU, with the ngspice, Icarus and OpenROAD runs). The whole `.ci/run` above (commit 9bf2a06, clean clone, empty HOME, 2026-12-25) took 2657 s (44.3 minutes) of wall time on this 8-core machine, alone: about 1 minute of set-up and pytest, 1950 s for the benches and 658 s for the faults. The benches printed 242 CPU-minutes in all and the faults 51, about 293. That is over the 30 minutes and 240 CPU-minutes aimed at, and the aim stands on signoff/pending (ci_time). The run of 6011d99 before it took 2988 s with a short run of our own beside it, and printed about 315 CPU-minutes. The ring bench, which did not change, printed 10 to 16% less CPU than in that run, so most of the difference is the machine's spread. The spur bench's start from the deck's own first point adds one short operating point a seed and the nominal circuit's twelve-cycle check, and its runs take fewer iterations than from uic, so the spur bench printed 388, 338 and 518 s against 427, 378 and 564. No run here has shown the whole of `.ci/run` within 30 minutes with the fractional mode.

Since the run of 2325 s the frac bench screens its seeds in four processes beside its nominal curve, splits its edge runs and its chosen bands' curves, the loop bench runs its fractional transistor run beside the integer one, the edge model runs at half its CPU with the same figures bit for bit, and the divider bench's counting transient caps its step at 2 ps (doc/design_notes.rst, CI time with the fractional mode). signoff starts the benches eight at a time in the order of the limits file's rows, so the frac bench, whose rows come last, still ends the bench phase. It runs the faults after every bench, and the fault phase ends with the pump fault's model bench at ff, which starts only when the same fault's run at tt has ended. `.ci/run` stops at two hours.

Two runs failed on the way (doc/failures/ci-wall-time-outs.rst). A clean-clone run of 0e18512 here ended in SIGNOFF FAIL (exit 2, 4226 s) because signoff stopped the divider bench at ff on its 30-minute wall time-out; every figure it gave equals the run of 8d16bad. The project's CI on 746641e ended with exit 2 after 3864 s, because setup_slack failed without the planted fault too, so crossing_bound_ns could catch nothing. The part of its output that was seen does not say whether the flow gave a figure, and the flow bench gave 0.0891 ns in every run here, loaded or alone. The wall time-outs now stand at about twice each bench's longest wall time in the CI runs here: loop 75 minutes, frac 60, divider 60, model 45, flow 60, with the flow's own ORFS run at 55 and its steps at 15. In the run of af4c1a5 the divider bench at ff again took 29 minutes from its start and the flow 12.4 minutes, so the old 30-minute time-out would have stopped the divider there too. The largest memory in use during that run, sampled every 3 s, was 4.3 GB of the machine's 24 GB.

| Bench (printed CPU) | tt | ss | ff |
|---|---|---|---|
| ring (ring_cpu_s, benches/ring.cir) | 200 s | 150 s | 282 s |
| divider (divider_cpu_s, integer ratios and the fractional sequence, benches/divider_count.cir and divider_headroom.cir) |  | 463 s | 491 s |
| spur (spur_cpu_s, 20 seeds and the nominal circuit's periodic check) | 388 s | 338 s | 518 s |
| model (model_cpu_s) | 481 s | 417 s | 589 s |
| loop (model_cpu_s, with its fractional transistor run in a child process beside the integer one) | 1092 s | 1043 s | 1162 s |
| frac (frac_cpu_s) | 1922 s | 1684 s | 2158 s |
| logic (logic_cpu_s, synthesis, reset test, 37 cases) | 74 s |  |  |
| flow (cpu_s, ORFS on four threads, timing, area) | 1050 s |  |  |
| fault pump_mirror_half (model bench) | 508 s | 382 s | 539 s |
| fault modulus_inverted (divider bench) |  | 410 s |  |
| fault band_search_reversed (logic bench) | 55 s |  |  |
| fault modulator_carry_late (logic bench) | 80 s |  |  |
| fault crossing_bound_ns (flow bench) | 1087 s |  |  |

## Set-up

The project needs ngspice (45, with OSDI), the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog (13) and Yosys with read_slang, OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME` (asap7 platform) and `$PYTHON_EXE` with klayout.db for the flow bench, Python 3.11 with numpy, pytest, matplotlib and cocotb 1.9.2, and `signoff`. `tools/setup.sh` installs make, patch and python3-venv from Debian and the Python packages into `.venv`, because a machine's own Python may be externally managed, and the Makefile puts `.venv/bin` first on PATH whenever it exists. `.ci/run` calls it, checks the rest, and runs `make test`. The flow's own `make lvs` fails as installed, so the logic has no LVS, and the routing row is the detailed router's own count.

## Layout

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit a block; gismon.spice connects them |
| benches/ | the ring's and the divider's decks (ring.cir, divider_count.cir, divider_headroom.cir, with divider_chain.spice), the detector's and sampler's design decks, the bench scripts that signoff runs at each corner, the ngspice runner, and the wire-load, crossing and mismatch studies |
| model/ | measurements, the loop model (linear, edge by edge, noise), the band search, the pump table and the mismatch writer |
| rtl/ | the control logic in SystemVerilog, with the pump table's package generated from model/pump_table.csv |
| flow/ | the logic's OpenROAD flow: ORFS configuration and SDC, the flow bench, its timing script and the klayout area and plot scripts |
| tb/ | the logic's bench: cocotb cases and the harness that closes the logic around the model, the Icarus reset test, the synthesis check, and the runs behind the model bench's logic rows, make bist and make model |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, with cases/ and fixtures/ for their inputs, and faults/ for planted bugs |
| tools/ | the datasheet generator and the writer of the whole-run records |
| doc/ | datasheet, design review, design notes, the logic's description, noise estimate, failure notes, run records (runs/) and plots |
