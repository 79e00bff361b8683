# Gismon

Gismon is an integer-N charge-pump PLL clock synthesizer IP for the transmit clock of a serial link on ASAP7. It multiplies a 250 MHz reference by N = 20 to 32 to give 5.0 to 8.0 GHz in 250 MHz steps, from one 0.7 V supply (±5%) over −40 to 125 °C. The oscillator is a three-stage current-starved inverter ring with a 4-bit switched-capacitor band bank. The feedback divider is a 3/4 dual-modulus prescaler of clock-feedback CML latches, with the modulus logic embedded in one current-summing level, followed by TSPC program and swallow counters. The control logic in `rtl/` (SystemVerilog) finds the band at start-up by counting fb edges, detects lock, loss of lock and loss of reference, holds the registers and runs the frequency monitor, and its bench closes it around the loop model. The loop model in `model/` (linear, edge by edge, and a random-jitter estimate) takes its parameters from block runs at each corner.

```
ref ─► PFD ─UP/DN─► pump ─► loop filter ─vctrl─► ring ─► splitter ─CK/CKB─┬─► buffer ─► clkout (serializer)
        ▲            ▲ code                        ▲ band                  │
        │ fb         │                             │                       ▼
        └── counters (P, S, TSPC) ◄── CML→CMOS ◄── prescaler ÷3/4 (CML) ◄──┘  mc from the swallow counter
   bias ─► pump, prescaler tails       logic (rtl/) ─► band, code, P, S, hold, clear, status
```

## Results

Every figure below comes from one run of `.ci/run` (`make test`, which runs `signoff run signoff/gismon.toml`) in a clean clone with an empty HOME on 2026-12-22, on commit a1a6386, on schematics with `{cwire}` on every net. No block is drawn. "Model" figures come from the Python loop model with its parameters from block runs at the same corner in the same bench run. The loop rows come from the specification's two-run form: the settling run (detector, pump, filter and bias on transistors, behavioural oscillator and dividers) and ten reference cycles with every block on transistors. Rows not met or not built are on the pending list, which `make test` prints.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| coverage_low (fmin_ghz) | at most 5.0 GHz | 3.36 | 2.41 | 4.66 | ring bench, schematic |
| coverage_high (fmax_ghz) | at least 8.0 GHz | 11.62 | 9.49 | 13.49 | ring bench, schematic |
| band_overlap (overlap_pct) | at least 5% | 10.09 | 10.82 | 10.41 | ring bench, schematic |
| kvco_even (kvco_ratio), own row | at most 1.2 | 1.058 | 1.052 | 1.061 | ring bench, schematic |
| ring_floor (floor_ghz), own row | at least 1 GHz | 3.20 | 2.20 | 4.53 | ring bench, schematic |
| kvco_max_ghz_per_v, printed | plan: at most 7 GHz/V | 6.26 | 5.93 | 6.42 | ring bench, schematic |
| divider (ratios_correct, 8.8 GHz) | 13 at ss | | 13 | | divider bench, schematic |
| divider_fast (10 GHz), own row | 13 at ff | | | 13 | divider bench, schematic |
| headroom_mv, printed | | | 40.5 | 61.6 | divider bench, schematic |
| spur (spur_dbc, worst of 20 seeds) | at most −35 dBc (stretch −40) | −83.1 | −84.2 | −84.0 | spur bench, schematic with mismatch, loop open |
| spur_samples (samples) | at least 20 | 20 | 20 | 20 | spur bench |
| bandwidth_low (bandwidth_min_mhz) | at least 5 MHz | 7.57 | 8.18 | 6.68 | model bench, model |
| bandwidth_high (bandwidth_max_mhz) | at most 12 MHz | 7.99 | 9.47 | 7.20 | model bench, model |
| phase_margin (phase_margin_deg) | at least 55° | 61.7 | 62.0 | 60.9 | model bench, model |
| jitter (rj_ps, 10 kHz to 100 MHz at 8 GHz) | at most 4 ps (stretch 3) | 1.67 | 1.96 | 1.31 | model bench, estimate from .noise and the ISF with BSIM-CMG default noise parameters |
| lock_typical, lock (phase_error_ps, last ten cycles) | at most 10 ps | 3.83 | 3.78 | 0.55 | loop bench, settling run |
| step_size (step_ps) | at least 200 ps | 209.3 | 207.6 | 208.7 | loop bench, settling run |
| agreement (step_error_pct) | at most 20% | 2.56 | 1.93 | 1.31 | loop bench, model against the settling run |
| lock_frequency (fout_ghz, N = 32) | 7.99 to 8.01 GHz | 8.0012 | 8.0023 | 7.9998 | loop bench, transistor run |
| power (power_mw, 8 GHz) | at most 20 mW at tt | 3.09 | 2.27 | 4.61 | loop bench, transistor run |
| loop_count (count_error), own row | 0 | 0 | 0 | 0 | loop bench, transistor run |
| loop_sign (sign_ok), own row | 1 | 1 | 1 | 1 | loop bench, transistor run |
| hold_settle_ns, printed | | 492 | 668 | 440 | model bench, schematic |
| offset_ps_max (static offset of the table's codes), printed | | 0.64 | 0.95 | 0.99 | model bench, schematic, loop open |
| cold_start (cold_lock_us, worst of N = 20, 26, 32) | at most 10 µs | 4.70 | 4.70 | 4.70 | model bench, model with the logic (Icarus) |
| monitor_detect (monitor_flag_us, ±0.5%) | at most 9 µs | 6.45 | 6.45 | 6.45 | model bench, model with the logic |
| monitor_quiet (monitor_false_flags) | 0 | 0 | 0 | 0 | model bench, model with the logic |
| monitor_windows | at least 64 | 64 | 64 | 64 | model bench, model with the logic |
| logic_bench (failures) | 0 | 0 | | | logic bench, RTL in Icarus around the model |
| logic_cases (cases) | at least 8 | 18 | | | logic bench |
| reset (unknown_outputs) | 0 | 0 | | | logic bench, Icarus reset test |
| logic_latches (latches), own row | 0 | 0 | | | logic bench, generic Yosys synthesis |
| setup_slack, hold_slack, routing | see the limits file | pending | | | the logic's flow is not built yet |

The three planted faults were caught in the same run: `modulus_inverted` (the modulus control inverted at the embedded latch) fails the divider row (0 of 13 ratios), `pump_mirror_half` (the pump DAC's unit sources drawn with half their fins) fails bandwidth_low through the model bench's own pump measurement (3.76, 4.02 and 3.39 MHz at tt, ss and ff), and `band_search_reversed` (the band search keeps a trial below 128 counts) fails logic_bench with 13 of the 18 cases.

The band search compares whole counts over 128 reference cycles, and the benches now choose their preset band by the same counts (doc/failures/search-count-rule.rst). At tt with N = 32 that is band 3 at 0.287 V, where the earlier runs below used band 4 at 0.412 V.

`make loop CORNER=... N=32`, the whole synthesizer on transistors for 360 ns after the step, was run at each corner on 2026-12-22 (schematic, before the band rule above, so on band 4 at tt): 3.19, 1.09 and 0.53 ps of phase error over the last ten cycles at tt, ss and ff, 0.17, 0.17 and 0.22 ps of deterministic jitter (a noiseless run, not random jitter), and 4.81, 3.40 and 6.27 mA of supply current (3.37, 2.26 and 4.61 mW). `make loop CORNER=tt N=20` (2026-12-22, band 10) locked with 3.42 ps, 0.22 ps of deterministic jitter, 5.0002 GHz and 3.26 mW in 2701 s of CPU, and its phase-error record (doc/runs/whole_tt_n20.json) is what `make model` compares with. doc/design_notes.rst has the details.

### CPU time

Each bench prints its own CPU time (its own and its child processes' CPU, with the ngspice and Icarus runs). The whole `.ci/run` took 1628 s of wall time (27.1 minutes) on this 8-core machine in the run above, and 140 CPU-minutes in all, the faults included (150 allowed). signoff starts the benches eight at a time in the order of the limits file's rows, so the loop benches start about five minutes in, and it runs the faults after every bench, sharing the eight slots among them, so the pump fault ran its three model benches two at a time. The model and loop benches therefore run the ring curves as two transients (the fast and the slow bands) beside the pump, detector, divider, hold and offset runs, and the model bench runs the logic's runs beside the noise runs, each in a child process with one ngspice thread. That leaves the CPU as it was and cut the model bench at ff from about 600 s to 270 s of wall time. The run before that change (commit 84ae828, same day, the same figures within 0.02%) took 39.2 minutes and 139 CPU-minutes, and the first run with it (commit fde5e43) 25.9 minutes and 130 CPU-minutes, so the CPU of a whole run moves by several percent from run to run.

| Bench | tt | ss | ff | Plan, a corner |
|---|---|---|---|---|
| ring | 220 s | 168 s | 318 s | 180 s |
| divider | | 380 s | 370 s | 300 s |
| spur (20 seeds) | 285 s | 242 s | 349 s | 300 s |
| model (of which the logic's runs) | 506 s (58) | 481 s (81) | 610 s (53) | 360 s |
| loop (settling run, transistor run) | 779 s (137, 220) | 721 s (140, 211) | 1002 s (292, 205) | 480 s |
| logic (synthesis, reset test, 18 cases) | 49 s | | | 180 s |
| fault pump_mirror_half (model bench) | 471 s | 416 s | 613 s | |
| fault modulus_inverted (divider bench) | | 356 s | | |
| fault band_search_reversed (logic bench) | 30 s | | | |

The ring curves (160 to 300 s a corner) are still the largest share of the model and loop benches, and the pump fault pays them again at every corner.

## Set-up

The project needs ngspice (45, with OSDI), the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog (13) and Yosys with read_slang, OpenROAD-flow-scripts at `$FLOW_HOME` with the asap7 platform and `$PYTHON_EXE` with klayout.db (the flow bench), Python 3.11 with numpy, pytest, matplotlib and cocotb 1.9.2, and `signoff`, the project's sign-off command (`signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which `make test` prints. The model uses numpy alone, so scipy is not installed.

```
make loop CORNER=ss N=32    # the whole synthesizer on transistors at one corner, about 50 minutes of CPU
make model N=20 STEP=phase  # the model with the logic over the whole run's phase step (CORNER, default tt)
make bist                   # the logic around the model: cold start, monitor, loss of reference
make cases CORNER=tt        # the logic bench's measured blocks, curves from 0 V to vdd
make crossings              # each block's shortest bench at the crossing corners, outside CI
make datasheet              # doc/datasheet.rst from the last signoff run, the records in doc/runs and the plots
make spur-settle SEED=1 CORNER=tt  # one spur seed open loop and settled in closed loop, about 6 minutes of CPU
make wireload SCALE=2       # the ring and divider benches at every corner with cwire x1 and x2, outside CI
make divider-mismatch CORNER=ss SEEDS=8  # the divider bench with seeded mismatch on the prescaler and converter, outside CI
make test                   # pytest, then signoff run on every configuration in signoff/
```

`make loop` prints the preset, the run's figures and its verdict, and exits 0 when the loop locked (at any N from 20 to 32), for example at tt:

```
# preset at tt, N = 32: band 4, vctrl 0.4126 V, local Kvco 5.48 GHz/V, pump code 5 from the table (296 s of CPU)
# whole run at tt (schematic, every block): last ten cycles hold 320 clkout edges of 320 and 10 fb edges, 3296 s of CPU
phase_error_ps = 3.19436
dj_pp_ps = 0.173739
fout_ghz = 8.0002
power_mw = 3.36707
step_ps = 205.071
vctrl_v = 0.411847
supply_current_ma = 4.8101
whole_cpu_s = 3296.36
# whole run: locked at N = 32
```

A locked run is kept in doc/runs/whole_CORNER_nN.json, with its phase error at each reference edge and the figures above, which `tools/whole_record.py` copies from the run's command.log.

`make datasheet` writes doc/datasheet.rst from the last whole `signoff run` (build/signoff/gismon, or `RUN=folder`), the limits, the records in doc/runs and the plots in doc/plots, and writes nothing when any of them is missing or garbled. The date it gives the run is the modification time of report.json, so a copied run folder must keep its times (`cp -a`).

`make ring` and `make divider` run those benches at `CORNER`. CI (`.ci/run`) installs what the project uses and runs `make test`.

## Layout

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit a block; gismon.spice connects them |
| benches/ | bench scripts that signoff runs at each corner, and the ngspice runner |
| model/ | measurements, the loop model (linear, edge by edge, noise), the band search, the pump table and the mismatch writer |
| rtl/ | the control logic in SystemVerilog, with the pump table's package generated from model/pump_table.csv |
| flow/ | the logic's OpenROAD flow: ORFS configuration and SDC, the flow bench, its timing script and the klayout area and plot scripts |
| tb/ | the logic's bench: cocotb cases and the harness that closes the logic around the model, the Icarus reset test, the synthesis check, and the runs behind the model bench's logic rows, make bist and make model |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, with cases/ and fixtures/ for their inputs, and faults/ for planted bugs |
| tools/ | the datasheet generator and the writer of the whole-run records |
| doc/ | datasheet, design review, design notes, the logic's description, noise estimate, failure notes, whole-run records (runs/) and plots |
