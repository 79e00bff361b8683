Symmetric dither: an exact mean, a worse fractional spur
========================================================

The modulator's one-sided dither adds an LSB on 16384 of every 32767 cycles, so the mean of
N[k] sits half an LSB above the word (+7.45 Hz at the output). We built a symmetric dither to
remove it: three 25-bit accumulators in half LSBs, the first adding 2F + 1 or 2F - 1 from the
PRBS bit, with model/mash.py following it bit for bit. The logic bench gave a mean of exactly
the word over 2^18 counts.

Failure. The frac bench at tt on that logic (``signoff sim signoff/gismon.toml frac --corner
tt``, 2026-12-24) read frac_spur_dbc = -32.5 dBc against -34.4 dBc with the one-sided dither
on the same bench. The largest bin was at 1953.1 kHz (fref/128) at N = 31 + 2^-6 on the worst
mismatch seed (seed 12, band 4 at 0.419 V), where no tone of that fraction lies and where the
one-sided dither left every bin below -46.5 dBc. Two side effects showed first: N[k] = 16 came
only once in about 5·10^5 counts at the bottom of the deepest spread, so the divider bench's
sequence and ``modulator_full_range`` could not find it in their runs, and one slope test of
tests/test_mash.py moved by 2 dB/decade.

Cause. With an exact rational mean nothing drifts through the accumulators, and the modulator
keeps the rational word's own long cycle. The dither's random walk is too small to break it
in a record of 2^15 cycles (about 180 half LSBs against 2^25). The one-sided dither's half an
LSB a cycle drifts the second accumulator through its whole range many times in the same
record, which breaks the cycle. A short model run of the three dithers on a curve with a
12.5% kink gave the fref/128 bin at -53 (no dither), -72 (one-sided) and -51 (symmetric) in
the same relative units. A ternary dither (two PRBS taps, -1, 0 or +1 LSB) also has an exact
mean and gave -52, so it does not help either.

Fix. The one-sided dither stays and the offset is stated: +7.45 Hz, about 1 ppb at 7.875 GHz,
far inside any frequency row. The logic bench's case ``dither_mean_offset`` holds the mean at
exactly the PRBS's ones over the run, within 0.1% of half an LSB. ``modulator_full_range``
keeps its shorter run to N[k] = 17, and the divider bench takes N[k] = 16 from the bottom of
the triangle as before.
