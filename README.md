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

RESULTS_TABLE

## Set-up

The project needs ngspice (45, with OSDI), the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy, pytest and matplotlib, and `signoff`, the project's sign-off command (`signoff help`). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which `make test` prints.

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
