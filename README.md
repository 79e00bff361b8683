# Gismon

Gismon is an integer-N charge-pump PLL clock synthesizer IP for the transmit clock of a serial link on ASAP7. It multiplies a 250 MHz reference by N = 20 to 32 to give 5.0 to 8.0 GHz in 250 MHz steps, from one 0.7 V supply (±5%) over −40 to 125 °C. The oscillator is a three-stage current-starved inverter ring with a 4-bit switched-capacitor band bank. The feedback divider is a 3/4 dual-modulus prescaler of clock-feedback CML latches, with the modulus logic embedded in one current-summing level, followed by TSPC program and swallow counters. Band calibration and a frequency monitor are planned in the control logic, which is not built yet. The loop model in `model/` (linear, edge by edge, and a random-jitter estimate) takes its parameters from block runs at each corner.

```
ref ─► PFD ─UP/DN─► pump ─► loop filter ─vctrl─► ring ─► splitter ─CK/CKB─┬─► buffer ─► clkout (serializer)
        ▲            ▲ code                        ▲ band                  │
        │ fb         │                             │                       ▼
        └── counters (P, S, TSPC) ◄── CML→CMOS ◄── prescaler ÷3/4 (CML) ◄──┘  mc from the swallow counter
   bias ─► pump, prescaler tails       logic (planned) ─► band, code, P, S, hold, status
```

## Results

Every figure below comes from one run of `.ci/run` (`make test`, which runs `signoff run signoff/gismon.toml`) in a clean clone with an empty HOME on 2026-12-22, on commit 4096802, on schematics with `{cwire}` on every net. No block is drawn. "Model" figures come from the Python loop model with its parameters from block runs at the same corner in the same bench run. The loop rows come from the specification's two-run form: the settling run (detector, pump, filter and bias on transistors, behavioural oscillator and dividers) and ten reference cycles with every block on transistors. Rows not met or not built are on the pending list, which `make test` prints.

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
| spur (spur_dbc, worst of 20 seeds) | at most −35 dBc (stretch −40) | −89.3 | −84.2 | −84.0 | spur bench, schematic with mismatch, loop open |
| spur_samples (samples) | at least 20 | 20 | 20 | 20 | spur bench |
| bandwidth_low (bandwidth_min_mhz) | at least 5 MHz | 7.61 | 8.18 | 6.68 | model bench, model |
| bandwidth_high (bandwidth_max_mhz) | at most 12 MHz | 7.98 | 9.47 | 7.20 | model bench, model |
| phase_margin (phase_margin_deg) | at least 55° | 61.7 | 62.0 | 60.9 | model bench, model |
| jitter (rj_ps, 10 kHz to 100 MHz at 8 GHz) | at most 4 ps (stretch 3) | 1.68 | 1.96 | 1.31 | model bench, estimate from .noise and the ISF with BSIM-CMG default noise parameters |
| lock_typical, lock (phase_error_ps, last ten cycles) | at most 10 ps | 4.95 | 3.78 | 0.55 | loop bench, settling run |
| step_size (step_ps) | at least 200 ps | 209.1 | 207.6 | 208.7 | loop bench, settling run |
| agreement (step_error_pct) | at most 20% | 0.64 | 1.93 | 1.31 | loop bench, model against the settling run |
| lock_frequency (fout_ghz, N = 32) | 7.99 to 8.01 GHz | 8.0006 | 8.0023 | 7.9998 | loop bench, transistor run |
| power (power_mw, 8 GHz) | at most 20 mW at tt | 3.37 | 2.27 | 4.61 | loop bench, transistor run |
| loop_count (count_error), own row | 0 | 0 | 0 | 0 | loop bench, transistor run |
| loop_sign (sign_ok), own row | 1 | 1 | 1 | 1 | loop bench, transistor run |
| hold_settle_ns, printed | | 492 | 668 | 440 | model bench, schematic |
| offset_ps_max (static offset of the table's codes), printed | | 0.64 | 0.95 | 0.99 | model bench, schematic, loop open |
| cold start, monitor, logic, reset, flow | see the limits file | pending | pending | pending | not built yet |

Both planted faults were caught in the same run: `modulus_inverted` (the modulus control inverted at the embedded latch) fails the divider row, and `pump_mirror_half` (the pump DAC's unit sources drawn with half their fins) fails bandwidth_low through the model bench's own pump measurement (3.78, 4.02 and 3.39 MHz at tt, ss and ff).

`make loop CORNER=... N=32`, the whole synthesizer on transistors for 360 ns after the step, was run at each corner on 2026-12-22 (schematic): 3.19, 1.09 and 0.53 ps of phase error over the last ten cycles at tt, ss and ff, 0.17, 0.17 and 0.22 ps of deterministic jitter (a noiseless run, not random jitter), and 4.81, 3.40 and 6.27 mA of supply current (3.37, 2.26 and 4.61 mW). doc/design_notes.rst has the details.

### CPU time

Each bench prints its own CPU time (the CPU of its ngspice runs, from their resource use). The whole `.ci/run` took 1899 s of wall time (31.7 minutes) on this 8-core machine in the run above, over the 30 minutes aimed at, and about 131 CPU-minutes in all, the faults included (150 allowed). signoff runs the benches side by side and the faults after them, so the wall time is set by the slowest loop bench (ff, 1012 s) and then the pump fault's model runs.

| Bench | tt | ss | ff | Plan, a corner |
|---|---|---|---|---|
| ring | 222 s | 167 s | 338 s | 180 s |
| divider | | 371 s | 352 s | 300 s |
| spur (20 seeds) | 276 s | 251 s | 343 s | 300 s |
| model | 447 s | 392 s | 541 s | 360 s |
| loop (settling run, transistor run) | 765 s (142, 180) | 709 s (145, 174) | 1012 s (269, 206) | 480 s |
| fault pump_mirror_half (model bench) | 410 s | 362 s | 534 s | |
| fault modulus_inverted (divider bench) | | 340 s | | |

The ring curves (one transient through every band, 160 to 340 s) are the largest share of the model and loop benches, and the loop bench measures the divider's delay twice (about 100 s a corner). Those are the first things to trim, and with them the wall time.

## Set-up

The project needs ngspice (45, with OSDI), the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with numpy, pytest and matplotlib, and `signoff`, the project's sign-off command (`signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which `make test` prints. The model uses numpy alone, so scipy is not installed.

```
make loop CORNER=ss N=32    # the whole synthesizer on transistors at one corner, about 50 minutes of CPU
make crossings              # each block's shortest bench at the crossing corners, outside CI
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

`make ring` and `make divider` run those benches at `CORNER`. CI (`.ci/run`) installs what the project uses and runs `make test`.

## Layout

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit a block; gismon.spice connects them |
| benches/ | bench scripts that signoff runs at each corner, and the ngspice runner |
| model/ | measurements, the loop model (linear, edge by edge, noise), the band search, the pump table and the mismatch writer |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, with cases/ and fixtures/ for their inputs, and faults/ for planted bugs |
| doc/ | design review, design notes, noise estimate, failure notes, logic rules and plots |
