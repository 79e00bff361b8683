Fractional spurs from the pump's charge curve
=============================================

The first frac bench run at tt missed the frac_spur row: -33.9 dBc against -40 dBc, at
N = 31 + 2^-10 (a tone at 245.6 kHz) on the worst mismatch seed's charge curve
(``signoff sim signoff/gismon.toml frac --corner tt``, 2026-12-23, edge model on the
charge curves measured open loop on the schematic detector, pump, bias and filter).
The nominal curve alone gave -38.4 dBc at 976 kHz (N = 31 + 2^-8 and 31 + 1 - 2^-8).

Cause. The modulator moves the fb edge by about +-250 ps around the reference edge, so
the detector changes sides every few cycles, and any departure of the charge curve from a
straight line folds the shaped noise and turns the fraction's slow phase into a charge
tone. Two departures are measured. The UP and DN sides differ in slope: by 1.7% on the
nominal pump at tt (48.27 against 47.45 uA at code 6, vctrl 0.298 V), and from -13.5% to
+8.5% over 20 seeds at vt_sigma 20 mV, where the replica trims the mean UP current to DN
at the pump's operating point and not the two sides' slopes. On every curve the slope is
also steeper near zero offset: about 52 uA within +-15 ps against 48 uA beyond 150 ps at
tt, and 49 to 52 against 44 uA at ss. At ss the nominal curve gives -33.8 dBc, nearly the
worst seed's -33.7 dBc, so the steeper middle matters as much as the kink there. The
architecture's -50 dBc budget took a 3% kink with dither and no such middle. Inside the
loop's bandwidth a charge tone's phase is its charge over the slope, so a lower pump code
should not move it.

What the bench shows. Each edge run is taken again on its curve's straight line with the
same sequence, and the tones of the difference are the folding's. The modulator's own
phase error over 2^20 cycles through H has no tone above -111 dBc, so the tones come from
the curve.

Attempts
--------

The first run above is attempt 1. Attempts 2 and 3 follow the architecture's offset lever.
Both were built as a study outside CI, ``benches/frac_offset.py`` (bench ``frac_offset``, no
row), which adds a leg to a copy of the pump in the run folder and leaves blocks/pump.spice
as it is. It measures the charge curve about the shifted zero (the lock and lock +-40 to
+-450 ps, with -400, -150 and -40 ps on the far side), screens the 20 seeds at lock
+-80 and +-250 ps for the bend of the UP side and gives the worst one the whole curve, and
then runs the frac bench's spur runs with the edge model locked at each curve's own zero.
Its blocks come from tests/cases/blocks_<corner>.json (schematic). It also takes the
reference spur that the leg costs, from two cycles at each curve's zero after three warm
pairs, as the spur bench does, for the nominal pump and each of the 20 seeds. The pump
noise entry with the leg is the noise runs of each switch state of a locked cycle
(``switch_noise`` in benches/noise.py), weighted by the state's time over the reset pulse
(``gated_entry``), against the entry of the pump as it is. The study is started as
``FRAC_OFFSET_ATTEMPT=eighth signoff sim signoff/gismon.toml frac_offset --corner tt``, with
eighth, pulse or pulse_wide for the legs below. A final run takes 1140 to 1370 s of CPU. The
final runs were made on commit 7b03c00 (a development commit whose history was lost; its work is in fe6bbe1) with the study as it is committed beside this note,
and the other rows with its earlier forms.

Two measurement effects showed up on the way, and the final runs avoid both. The first pair
of cycles after the operating point came out 60 to 70 aC high at ss, so every run now takes
three pairs at the lock first. In a run of every offset in turn, vctrl also wanders by a few
mV with the charge of the cycles before, and with a leg the pump's net charge follows vctrl,
so the same offset read up to 70 aC apart in two orders at ss. Each point of the nominal and
worst curves is therefore run on its own from the operating point. The first runs of each
attempt had neither fix and took the reference spur on the nominal pump and the worst seed
only. They are kept in the tables as the first form, and the warm rows had the warm pairs
alone.

Attempt 2: a bleed leg
~~~~~~~~~~~~~~~~~~~~~~

A copy of each bit's sink at an eighth of its fins draws current from out all the time,
through two stacked lvt switches. The loop then locks with fb about T_ref/8 (500 ps) late,
so UP leads in every cycle over the modulator's +-250 ps and only the UP side of the curve
is used. The UP and DN kink and the steep middle of attempt 1 lie outside the wander. What
remains is a smooth bend of the UP side, 1.3 to 3% over the seeds from lock - 250 to
lock + 250 ps.

.. list-table::
   :header-rows: 1

   * - Run (2026-12-23, schematic)
     - frac_spur (dBc)
     - reference spur, nominal and worst seed (dBc)
     - pump noise entry
   * - tt, first form (/work/runs/spur_offset_eighth_tt)
     - -50.7 (seed 6 at N = 31 + 2^-8), nominal no tone
     - -24.2, -19.5 (seed 6)
     - +10.2 dB
   * - ss, first form (/work/runs/spur_offset_eighth_ss)
     - -38.0 (seed 4 at N = 31 + 1 - 2^-8), nominal -39.9
     - -27.0, -28.1 (seed 4 only)
     - +9.8 dB
   * - ss, warm pairs (/work/runs/spur_offset_eighth_warm_ss)
     - -41.5 (nominal at N = 31 + 1 - 2^-8)
     - -27.0, -23.2 (seed 6)
     - +9.8 dB
   * - tt, final (/work/runs/spur_offset_eighth_point_tt)
     - no tone above the floor of -54.8
     - -24.2, -19.6 (seed 6)
     - +10.2 dB
   * - ss, final (/work/runs/spur_offset_eighth_point_ss)
     - -66.8 (seed 3 at N = 31 + 2^-6), floor -55.7
     - -27.0, -23.2 (seed 6)
     - +9.8 dB

In the final runs the leg meets the row at tt and ss with more than 14 dB to spare (source:
schematic and edge model). Where no tone stood out, these runs printed the modulator's own
-111.4 dBc tone as frac_spur_dbc, so the table gives the highest detection floor instead. The
frac bench now never prints a figure under the highest floor, since a tone under it cannot be
told from the noise. The cost is the
reference spur. The leg's 24 fC a cycle leaves the filter evenly over the period while the
UP pulse brings it back in 0.5 ns, so vctrl carries 6 mV at 250 MHz, against 3 uV for the
pump as it is (-91 dBc). Seed 6 is worst because its draws give
the pump about 1.5 times the nominal current (slope 72.7 against 48.5 uA at tt) and the leg
1.75 times, so it locks at 585 ps and its leg moves 42 fC a cycle. The pump noise entry rises
by 9.8 to 10.2 dB, since the UP source is on alone for 0.5 ns and the leg all the time, where
the pump as it is adds noise only during the 84 ps reset pulse.

Attempt 3: a pulsed leg
~~~~~~~~~~~~~~~~~~~~~~~

Attempt 2's ripple comes from the leg's charge leaving at another time than the UP pulse's
arrives. A leg that draws its current only during a window from each reference edge takes
its charge out while UP brings it in. Its switch is steered to vdd outside the window, and
the window is an ideal source on the steering gates in the study, with 20 ps ramps from
20 ps after the reference edge.

The first window drew the code's whole current for 500 ps. It cancels the UP pulse almost
exactly (reference spur -63.9 dBc nominal, -47.3 dBc on the worst of the 20 seeds), but its
falling edge sits at the lock, where the fb edge and the DN pulse cross it every few cycles,
and the curve dips by about 340 aC there. The spur runs then gave -27.1 dBc at tt (nominal
curve at N = 31 + 1 - 2^-8), worse than attempt 1.

The second window draws half the code's current for 1 ns, so that both of its edges lie
outside the wander and the reset (fb from 250 to 750 ps, DN until about 835 ps at 8 GHz).
The curve is then as smooth as the bleed leg's, with a smaller bend (0.4 to 2% over the seeds
and corners), and the row is met at tt and ss. The charge still leaves over twice the UP
pulse's time, so the ripple is only partly cancelled, 8 to 10 dB below the bleed leg's.

.. list-table::
   :header-rows: 1

   * - Run (2026-12-23, schematic, ideal window)
     - frac_spur (dBc)
     - reference spur, nominal and worst seed (dBc)
     - pump noise entry
   * - 500 ps at full current, tt, first form (/work/runs/spur_offset_pulse_tt)
     - -27.2 (nominal at N = 31 + 1 - 2^-8)
     - -63.8, -50.2 (seed 13 only)
     - +8.5 dB
   * - 500 ps at full current, tt, warm pairs (/work/runs/spur_offset_pulse_warm_tt)
     - -27.1 (nominal at N = 31 + 1 - 2^-8)
     - -63.9, -47.3 (seed 8)
     - +8.5 dB
   * - 1 ns at half current, tt, final (/work/runs/spur_offset_pulse_wide_tt)
     - no tone above the floor of -56.8
     - -32.5, -29.4 (seed 6)
     - +9.4 dB
   * - 1 ns at half current, ss, final (/work/runs/spur_offset_pulse_wide_ss)
     - -68.3 (nominal at N = 31 + 2^-6), floor -57.8
     - -35.6, -33.5 (seed 6)
     - +8.9 dB

Where it stands
---------------

Both the bleed leg and the 1 ns window meet frac_spur at tt and ss on the schematic, so the
offset lever works once the curve is measured about the shifted zero. Neither is in the
product yet, because each costs a reference spur in fractional mode far above the pump's own
(-91 dBc at tt, -78 dBc at ss). On the worst seed it is -19.6 dBc at tt for the bleed leg and
-29.4 dBc for the window, where the spur bench holds the integer reference spur at -35 dBc.
Each also raises the pump noise entry by 8.9 to 10.2 dB, and frac_jitter (3.48 ps in attempt 1
against 4 ps) has not been run with it. The window is an ideal source in the study. A real one
needs a one-shot from the reference edge, whose width moves the lock and whose jitter adds
charge noise.

Attempt 1's curves came from the frac bench's single run of every offset, with its first
offset at 0 ps measured in the first pair. Both measurement effects above may therefore be
in its -33.9 dBc as well. They are larger with a leg, since the leg's DC current turns a vctrl
change into charge. The study's attempt none runs the pump as it is in the same way
(``FRAC_OFFSET_ATTEMPT=none``, 2026-12-23, /work/runs/none_tt and none_ss, schematic and edge
model). It gave -34.6 dBc at tt and -34.1 dBc at ss, both at N = 31 + 2^-10 on the worst seed
(12 at tt with a -12.6% bend, 1 at ss), against the frac bench's -33.9 and -33.7 dBc, so
attempt 1's figure is the pump's and not the measurement's.

frac_spur stays on the pending list with the frac bench's figures. Of the three attempts, the
two that meet it trade the fractional spur for a reference spur 5 to 15 dB above the integer
spur row's -35 dBc, and a real window would add a one-shot's spread and jitter. A next attempt
would shape the window so that its charge leaves with the UP pulse's, or match the pump's UP
and DN sides by their pulse charge.

Baseline for the next attempt
-----------------------------

Design review finding 30 showed that attempt 1's figure was not a worst case. The smallest
fraction run was 2^-10, the tone search began at 45.8 kHz instead of the row's 10 kHz, every
curve was measured at the jitter point's lock (band 3, 0.298 V at tt) while the N = 31
channels lock on band 4, and the seed screen never sampled the steep middle. The frac bench
now takes the row as follows, on the design as it is (doc/design_notes.rst, frac bench).

- Eight channels, N = 31 plus 2^-6, 2^-8, 2^-10, 2^-12, 2^-14, 0.5 + 2^-8, 1 - 2^-8 and
  1 - 2^-12.
- Each tone is taken at its own frequency, k fref gcd(F, 2^24)/2^24 for the fraction word F,
  from 10 kHz up, as a plain sum over whole tone periods of the whole output phase
  (``fraction_tones()`` in model/fractional.py). The noise in the tone's bin is counted with
  it, so the figure is a bound. The record of 2^15 cycles holds two whole periods of 2^-14,
  whose lowest tone is 15.3 kHz, and more of every other channel.
- Each channel runs on curves measured at its own band, code and lock voltage. Channels on one
  band and code within 5 mV share them, which gives three points at tt.
- The 20 seeds are screened at -150, 0 and +150 ps at the band-4 point and ranked by the
  middle point's distance from the chord of the other two. The worst seed gets the whole curve
  at every point.

The run of commit 03ff2bf (``signoff sim signoff/gismon.toml frac --corner tt --out
build/signoff/frac_spur2``, 2026-12-24, edge model on the charge curves measured open loop on
the schematic detector, pump, bias and filter) gave these tones. Seed 12 is the worst seed.

.. list-table::
   :header-rows: 1

   * - N = 31 +
     - Point (band, vctrl)
     - Tones every
     - Worst tone, seed 12
     - Worst tone, nominal curve
   * - 2^-6
     - 4, 0.419 V
     - 3906.25 kHz
     - -35.5 dBc at 3906.2 kHz
     - -39.3 dBc at 3906.2 kHz
   * - 2^-8
     - 4, 0.419 V
     - 976.56 kHz
     - -34.5 dBc at 976.6 kHz
     - -38.6 dBc at 976.6 kHz
   * - 2^-10
     - 4, 0.419 V
     - 244.14 kHz
     - -34.8 dBc at 244.1 kHz
     - -39.3 dBc at 244.1 kHz
   * - 2^-12
     - 4, 0.419 V
     - 61.04 kHz
     - -34.4 dBc at 61.0 kHz
     - -39.4 dBc at 61.0 kHz
   * - 2^-14
     - 4, 0.419 V
     - 15.26 kHz
     - -36.4 dBc at 15.3 kHz
     - -39.2 dBc at 15.3 kHz
   * - 0.5 + 2^-8
     - 3, 0.298 V
     - 976.56 kHz
     - -42.5 dBc at 1953.1 kHz
     - -47.3 dBc at 1953.1 kHz
   * - 1 - 2^-8
     - 3, 0.323 V
     - 976.56 kHz
     - -34.4 dBc at 976.6 kHz
     - -38.3 dBc at 976.6 kHz
   * - 1 - 2^-12
     - 3, 0.323 V
     - 61.04 kHz
     - -35.8 dBc at 61.0 kHz
     - -39.1 dBc at 61.0 kHz

frac_spur_dbc is -34.37 dBc (N = 31 + 2^-12 at 61.0 kHz on seed 12's curve at band 4), 5.6 dB
over the row. The bins between the tones reach -46.5 dBc at most (frac_spur_floor_dbc), so no
tone at another frequency comes near. The same run gave every other figure of the bench as
before except those that read the curves' points: frac_jitter_ps 3.470 ps against 3.476
(edge run 3.064 against 3.071 ps, folding 1.423 against 1.440 ps), and charge_kink_pct_nominal +1.21% against +1.71%, because
the side slopes are now fitted through 40, 120 and 300 ps instead of 40 to 400 ps in five
points. The charges at the offsets both curves share are the same to the last digit printed.

What the baseline shows:

- Going down to 2^-14 uncovered no larger tone. Every channel but 0.5 + 2^-8 lies between
  -34.4 and -36.4 dBc on seed 12 and between -38.3 and -39.4 dBc on the nominal curve, at
  band 4 and near 8 GHz alike, so the tone level is set by the curve and not by the fraction.
- The curves at the three points nearly agree. The nominal slope is 48.0, 49.6 and 48.5 uA at
  0.298, 0.419 and 0.323 V with a kink of +1.2% at each, and seed 12's kink is -12.5% at each
  (UP side 46.4 against DN side 52.6 uA at 0.419 V).
- Seed 12 leads the screen by a small step over seed 1 (6.55 against 6.27 ps, kinks -13.1%
  and -12.6%), and seed 1's curves have not been run. At another corner the order may change.
- On the same edge runs (seed 12 at band 4), the former windowed search of the run less its
  line reads -34.0 dBc at 2^-10 and -35.2 dBc at 2^-12, against -34.8 and -34.4 dBc from the
  sum at the tones' own frequencies. The run less its line and the whole run give the same
  tone within 0.02 dB. The measure itself thus moves a tone by up to 0.8 dB either way, and
  the change from attempt 1's -33.9 dBc lies within that. The offset study's spur runs take the
  new measure too, while its tables above were made with the former search.

The bench does less work than before, but its printed CPU moves more with the load of the
shared machine than with this change. By counts that the load does not move, the charge runs
took 333,022 ngspice iterations against 324,580 (+2.6%), the edge runs are 19 of 2^15 cycles
where there were 24, and the modulator's own sequence over 2^20 cycles is no longer run for
each channel. The three points need six whole curves of 9 offsets (108 cycles) where there
were two of 13 (52 cycles). That is paid for by a screen of three offsets instead of four
(120 cycles instead of 160), by taking the spurs on the whole output phase, which needs no
line runs, and by running the jitter's line run on the worse curve alone.

Each pair of runs below ran one after the other at tt on 2026-12-24, the run before on
18a754e and the run after on 03ff2bf (the first of them on its code before the commit). The
rest of the bench (ring curves, divider, pump, reset, offsets, swept runs, noise, the logic's
runs and the main process's own work) is the same work in every run, so it shows the load.

.. list-table::
   :header-rows: 1

   * - Run folder in build/signoff
     - frac_cpu_s
     - charge curves
     - edge runs
     - rest of the bench
   * - frac_base, before
     - 1192.3 s
     - 357.3 s
     - 217.6 s
     - 617.4 s
   * - frac_spur, after
     - 1256.2 s
     - 369.2 s
     - 186.6 s
     - 700.4 s
   * - frac_base2, before
     - 1505.7 s
     - 447.1 s
     - 264.7 s
     - 793.9 s
   * - frac_spur2, after
     - 1438.5 s
     - 431.0 s
     - 226.8 s
     - 780.7 s
   * - frac_base3, before
     - 1455.9 s
     - 411.6 s
     - 275.2 s
     - 769.1 s
   * - frac_spur3, after
     - 1463.5 s
     - 445.4 s
     - 208.0 s
     - 810.1 s

At nearly equal load (the second pair) the bench took 67 s less. In the first and third pairs
the rest of the bench ran 13% and 5% slower after, and the total read 64 s and 8 s more, while
the charge curves and edge runs together took 19 s and 33 s less.

The clean-clone CI run of bba039e (2026-12-24) ran the same measure at every corner, with the
one-sided dither kept (doc/failures/dither-symmetric-spur.rst). Seed 12 stays the worst seed
at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - frac_spur_dbc
     - Channel and tone
     - Point (band, vctrl)
     - frac_cpu_s
   * - tt
     - -34.3 dBc
     - 31 + 2^-12, 61.0 kHz
     - 4, 0.419 V
     - 1372 s
   * - ss
     - -33.5 dBc
     - 31 + 2^-8, 976.6 kHz
     - 1, 0.370 V
     - 1097 s
   * - ff
     - -34.2 dBc
     - 31 + 2^-12, 61.0 kHz
     - 7, 0.371 V
     - 1826 s

The former measure gave -33.9, -33.7 and -34.0 dBc in the CI run of af4c1a5, where the bench
took 2089, 1784 and 2699 s of CPU. The divider bench, which did not change, took 22% to 30%
less CPU in the run of bba039e than in that run, so about a third of the frac bench's drop is
the machine and the rest is the bench. The tt figure reads -34.33 dBc in CI against -34.37 dBc
in the development runs of the same code, a difference we have not traced.

Attempt 4: the DN stretch and the sampling switch
-------------------------------------------------

The fix that met the row keeps the offset's idea and moves its cost. While the modulator runs,
the detector holds every DN pulse three output periods past the reset, on a line of
ring-replica stages that tracks the output period over bands and corners, so the loop locks
with fb late by that much and only UP pulses change length with the wander. Both edges of
the offset's pulse move with fb, so the curve has no fixed edge inside the wander, and a
sampling switch keeps each cycle's pulses off the filter until ref falls, which removes the
ripple that cost attempts 2 and 3 their reference spur. The fractional pump table takes one
unit less on every band, since the switch's hold widens the loop.

In the clean-clone CI run of 682574d (2026-12-24, frac bench, the same eight channels,
seeds, tone sums and curves at each channel's own band and lock voltage, plus N = 32 with
spread on) frac_spur_dbc reads −53.0, −50.8 and −46.2 dBc at tt, ss and ff, and the
reference spur in fractional mode (frac_ref_spur, nominal and 20 seeds at the point near
8 GHz, ref at 45% duty at ss) −50.5, −55.5 and −50.6 dBc. The curves' bend about their zero
is 4 to 6% on the nominal pump and up to 13% on the worst seed at ff, which sets the ff
figure (N = 31 + 2^-8, 976.6 kHz, seed 17). Both rows are met and off signoff/pending.
doc/design_notes.rst (Fractional mode off zero) has the rest of the frac bench's figures.
