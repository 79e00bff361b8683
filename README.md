# Gismon

Gismon is an integer-N charge-pump PLL clock synthesizer IP for the transmit clock of a serial link on ASAP7. It multiplies a 250 MHz reference by N = 20 to 32 to give 5.0 to 8.0 GHz in 250 MHz steps, from one 0.7 V supply (±5%) over −40 to 125 °C. The oscillator is a three-stage current-starved inverter ring with a 4-bit switched-capacitor band bank. The feedback divider is a 3/4 dual-modulus prescaler of clock-feedback CML latches, with the modulus logic embedded in one current-summing level, followed by TSPC program and swallow counters. Band calibration and a frequency monitor are planned in the control logic.

```
ref ─► PFD ─UP/DN─► pump ─► loop filter ─vctrl─► ring ─► splitter ─CK/CKB─┬─► buffer ─► clkout (serializer)
        ▲            ▲ code                        ▲ band                  │
        │ fb         │                             │                       ▼
        └── counters (P, S, TSPC) ◄── CML→CMOS ◄── prescaler ÷3/4 (CML) ◄──┘  mc from the swallow counter
   bias ─► pump, prescaler tails       logic (planned) ─► band, code, P, S, hold, status
```

## Results

Every figure below comes from one run of `.ci/run` (`make test`, which runs `signoff run signoff/gismon.toml`) in a clean clone on 2026-12-22, on schematics with `{cwire}` on every net. No block is drawn, and no figure comes from the loop model, which is not built yet. Rows not met or not built are on the pending list, which `make test` prints.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| coverage_low (fmin_ghz) | at most 5.0 GHz | 3.36 | 2.41 | 4.66 | ring bench, schematic |
| coverage_high (fmax_ghz) | at least 8.0 GHz | 11.63 | 9.50 | 13.49 | ring bench, schematic |
| band_overlap (overlap_pct) | at least 5% | 10.1 | 10.8 | 10.4 | ring bench, schematic |
| kvco_even (kvco_ratio), own row | at most 1.2 | 1.052 | 1.046 | 1.059 | ring bench, schematic |
| ring_floor (floor_ghz), own row | at least 1 GHz | 3.20 | 2.20 | 4.53 | ring bench, schematic |
| kvco_max_ghz_per_v, printed | plan: at most 7 GHz/V | 6.25 | 5.94 | 6.41 | ring bench, schematic |
| divider (ratios_correct, 8.8 GHz) | 13 at ss | | 13 | | divider bench, schematic |
| divider_fast (10 GHz), own row | 13 at ff | | | 13 | divider bench, schematic |
| headroom_mv, printed | | | 40.5 | 61.6 | divider bench, schematic |
| lock_typical, lock (phase_error_ps, last ten cycles) | at most 10 ps | 4.33 | 2.95 | 1.22 | loop bench, schematic, whole synthesizer |
| lock_frequency (fout_ghz, N = 32) | 7.99 to 8.01 GHz | 8.0003 | 8.0003 | 8.0001 | loop bench, schematic |
| step_size (step_ps) | at least 200 ps | 205.1 | 205.1 | 205.1 | loop bench, schematic |
| power (power_mw, 8 GHz) | at most 20 mW at tt | 3.37 | 2.26 | 4.61 | loop bench, schematic |
| dj_pp_ps, printed (deterministic jitter of a noiseless run, not random jitter) | | 0.21 | 0.21 | 0.14 | loop bench, schematic |
| spur, bandwidth, phase margin, jitter, cold start, monitor, agreement, logic, flow | see the limits file | pending | pending | pending | not built yet |

## Set-up

The project needs ngspice (45, with OSDI), the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with numpy, pytest and matplotlib, and `signoff`, the project's sign-off command (`signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which `make test` prints.

```
make loop CORNER=tt N=32    # the whole synthesizer on transistors at one corner
make test                   # pytest, then signoff run on every configuration in signoff/
```

`make ring` and `make divider` run those benches at `CORNER`. CI (`.ci/run`) installs what the project uses and runs `make test`.

## Layout

| Folder | Contents |
|---|---|
| blocks/ | one SPICE subcircuit a block; gismon.spice connects them |
| benches/ | bench scripts that signoff runs at each corner, and the ngspice runner |
| model/ | measurements (and, later, the loop model) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, with cases/ and fixtures/ for their inputs, and faults/ for planted bugs |
| doc/ | design review, design notes, failure notes, logic rules and plots |
