Design notes
============

These notes follow the loop from its first transistor lock to the model, the two-run loop of CI, the noise estimate, the spur bench and the control logic closed around the model. Every figure names the run that made it. "Schematic" means the hand-written netlists with ``{cwire}`` on every net, and "model" means the Python loop model in ``model/`` fed by block runs at the same corner. No block is drawn on ASAP7. The results of the CI run are in the README.

The commits 877d3bf, fd14b83, 1e83c43, 411504a, 7800a76 and 8959771, named below for runs made while the fractional mode was built, were development commits whose history was lost; their work is in this history as one commit, fe6bbe1. The figures are those runs' own.

Loop parameters
---------------

The loop filter is R = 4.5 kOhm in series with C1 = 30 pF, with C2 = 1.2 pF across them. C2 is built as 0.6 pF in the filter and the sampler's 0.6 pF hold capacitor, which the closed switch puts in parallel (see Sampling switch). These are the defaults on the ``loop_filter`` line of ``blocks/loop_filter.spice`` and the ``sampler`` line of ``blocks/sampler.spice``, and ``model/loop_filter.py`` reads them from there, with c2 as the sum, for the linear model, the model bench's blocks and noise estimate, and the spur bench, so the netlist is the only place where they are typed. The pump runs 8 uA a code step. The code of each band comes from one table (below), so that Icp times Kvco over N stays near 56 uA times 4 GHz/V over 32, which gives 7.5 MHz of closed-loop bandwidth and 64 degrees of phase margin with the detector's sampling (linear model, ``model/linear.py``, 7.47 MHz and 63.9 degrees at that point). The zero at a fifth of the crossover leaves a slow tail in the phase-step response with a time constant near R times C1 (135 ns), which sets how long a settling run must be.

Pump table
----------

The pump code of each band comes from ``model/pump_table.csv``, which ``model/pump_table.py`` generates from the ring bench at tt, and ``rtl/pump_table_pkg.py`` turns that file into the register table's reset values (``rtl/pump_table_pkg.sv``). The code is the current I = 56 uA x (4 GHz/V / Kvco) x (f / 8 GHz) in 8 uA units, clipped to 1 to 15, with Kvco and f taken at vctrl = vdd/2. A band's Kvco falls about as fast as its frequency. With the V-to-I on FinFETs (see Resistor spread) it runs from 5.25 GHz/V at 10.5 GHz in band 0 to 2.14 GHz/V at 3.6 GHz in band 15, so every band gets code 6 except band 0, which gets 7 (ring bench at tt, schematic, 2026-12-23, the ring of commit dae318a). The resistor ring before it had 6.2 to 2.5 GHz/V and codes 5 and 6. The product can't choose a code per corner, so the model, the loop bench and the spur bench use the same table at every corner.

Ring bench in one transient
---------------------------

The ring bench and ``ring.curves()`` run every band and control voltage in one transient. The band bits and vctrl come from PWL sources behind 100 Ohm and 25 Ohm with 20 ps edges, and vctrl sweeps up and down in turn so that a band always changes at a fixed vctrl. The splitter drives the buffer and the real prescaler, with its bias, a static mc and the cml2cmos converter, in place of the 3 fF estimate of the first loop. The figures moved by under 0.1%. Each step is planned from the slow corner's period, leaves two periods (or 250 ps after a vctrl change) to settle and counts four periods with interpolated edges. A step with fewer than three cycles fails the run. ngspice holds one maximum step for a whole transient, so the step is left to the truncation error control (chgtol 1e-15) and capped at 2 ps, because longer steps stopped ngspice at ff (doc/failures/ring-bench-step.rst). The bench took 228 s of CPU at tt, 177 s at ss and 349 s at ff in its development runs (``signoff sim``, 2026-12-22), over the planned 3 minutes at ff.

The circuit and the analysis are the deck ``benches/ring.cir``, which holds the ring, splitter, buffer, prescaler with its bias and converter and the serializer input, with ``.param`` lines for band, vctrl, the first counted time, the stop time and the maximum step. Run alone in a ``signoff sim`` run folder (``cd RUN/spec/ring/tt && ngspice -b PROJECT/benches/ring.cir``), it simulates band 7 at vctrl = 0.35 V and prints ``fout_ghz``, ``ring_power_mw`` and ``buffer_power_mw`` of that point, and ``-D band=15 -D vctrl=0`` gives 3.098 GHz at tt, the bench's floor_ghz. ``benches/ring.py`` plans the steps and writes them as an ngspice script, which sets the stop time and step with ``alterparam`` and the PWL points of vctrl and the band bits with ``alter``. It then runs the deck with ``-D schedule=FILE`` in a folder of its own under the run folder and judges each step from the wrdata file. The model, loop, spur and frac benches take their ring curves from the same deck, and the noise runs' ISF transient takes its netlist. The script also sets the supplies to vdd as a number, because ngspice reads 0.7 one ulp above numparam's ``{vdd}``, and in a trial run that alone moved the frequencies by up to 7e-5 and overlap_pct_4 from 10.9945 to 11.0003. With it, the deck gives the same time points as the deck that Python composed before it, and the ring bench at tt printed the same figures (``signoff sim ... ring --corner tt``, schematic, 2026-12-25).

.. list-table:: Ring bench at tt before and after the deck (schematic)
   :header-rows: 1

   * - figure
     - composed deck
     - ``benches/ring.cir``
   * - fmin_ghz
     - 3.27535
     - 3.27535
   * - fmax_ghz
     - 11.2326
     - 11.2326
   * - overlap_pct (bands 0 and 1)
     - 8.39102
     - 8.39102
   * - overlap_pct_14
     - 14.1934
     - 14.1934
   * - kvco_max_ghz_per_v
     - 5.81479
     - 5.81479
   * - kvco_ratio
     - 1.08391
     - 1.08391
   * - floor_ghz
     - 3.09821
     - 3.09821
   * - power_mw_8ghz
     - 2.31062
     - 2.31062
   * - buffer_power_mw_8ghz
     - 0.0608694
     - 0.0608694
   * - skew_ps_8ghz
     - 1.14182
     - 1.14182
   * - time points
     - 79653
     - 79653
   * - ring_cpu_s
     - 224.2
     - 219.1

The other overlaps and every band's curve are also the same. Only the last time point differs, by 1e-10 of its values, because ``.tran`` now takes the stop time through numparam, and no step counts an edge there. The CPU is 2% lower with the same 340638 iterations, which is the load of the shared machine.

Behavioural loop first
----------------------

The loop bench was first closed on behavioural blocks in ngspice (an XSPICE detector and divider, a B-source pump and a phase-integrating oscillator of 4 GHz/V), and the transistor blocks were then swapped in one at a time. Each line is one run at tt with a 205 ps phase step. These decks were kept outside the repository, since the loop fits the specification's one-run form.

.. list-table::
   :header-rows: 1

   * - Step
     - Blocks on transistors
     - Result
   * - 0
     - none (ideal R and C)
     - Locked. The error overshoots to +33 ps near 120 ns and then decays with the R C1 tail, 7.6 ps over the last ten cycles at 360 ns, static offset 1.5 ps.
   * - 1
     - loop_filter
     - Locked, 3.9 ps over the last ten cycles at 440 ns.
   * - 2
     - loop_filter, pfd, pump (ideal 8 uA into iref)
     - Locked, within 10 ps after 46 cycles (184 ns), static offset -5.1 ps. 1160 s of CPU for 440 ns, which showed that the run length had to come down to about 260 ns.
   * - 3
     - every block
     - See the transistor loop below.

The loop in CI: settling run and transistor run
-----------------------------------------------

The whole transistor loop takes about 50 minutes of CPU a corner, so CI takes the specification's two-run form at every corner, and ``make loop`` keeps the whole run.

The preset takes two short ring transients. The first runs every band at vdd/2, the hold voltage at which the logic searches, and ``model/search.py`` picks the band from those frequencies as the logic does (four binary steps, then the neighbour on the target's side, and band 0 counted when every bit was rejected). The second runs only that band at the window's five points. The lock voltage is interpolated on that curve and the code is read from the pump table. The pump is measured at that code alone, and the detector's offset only at the lock voltage. The loop bench's ``blocks.json`` therefore lists the one band it holds (``bands``) with the search's 16 frequencies and has no hold entry, and the model checks it as it does the model bench's. The model bench still takes all 16 curves, because its bandwidth sweep and the logic's runs visit every band.

The chosen band's frequency at vdd/2 must agree between the two runs within 0.4%, half of one search count, or the bench fails. It agreed within 0.01% at tt, ss and ff. Other bands can read a little fast in the search when several band bits change at once, because the ring is still settling two periods after the change (band 8 read 0.30% fast at ss and 0.13% at tt against the full curves). No count near the target moved, so the search chose the same band as the full curves at every corner.

The settling run keeps the detector, pump, loop filter and bias as transistors, taken line for line from ``gismon.spice``. The ring and the dividers are replaced by one B source, which integrates the fb phase from a cubic fit of the chosen band's curve inside the tuning window and drives fb with a tanh of the sine of the divided phase. Its edges have the counters' rise time and follow the divider's delay, both measured in a short divider run at the corner (49 ps and 9.2 ps at tt). After 20 ns of quiet the reference is placed 205 ps after the first fb edge, and the run lasts 360 ns more at a 5 ps maximum step (2.5 ps at ff, where 5 ps does not converge; doc/failures/loop-settling-step.rst). At tt this took 77,000 time points and 146 to 170 s of CPU, against about 1000 s for the first loop's behavioural trial at 1 ps. That is four to seven times faster, not the ten hoped for.

The settling run now runs at the spur bench's tolerances (chgtol 1e-16, abstol 1e-10, vntol 1e-5). At ngspice's default chgtol of 10 fC the step stays at its 5 ps maximum through the pump's 2 fC packets, and the loop settles where the coarsely integrated charge is zero, which moved the settled offset by about 1.5 ps (doc/failures/spur-closed-loop-agreement.rst). The run also carries the loads that the behavioural source leaves out. ``netlist.gate_loads`` reads them from the block netlists: every FinFET of a left-out block (ring, prescaler and the levels below) whose gate sits on a net of the kept blocks is copied with its drain on the rail that keeps it saturated, and its source network is copied down to the rails. Today that is the ring's V-to-I device Nvi with its triode and diode degeneration (Ndeg, Ndio) on vctrl, and the six tails of the prescaler's latches on vbn. Anything that the reader cannot copy whole, such as a channel on vctrl or a gate behind the source on a net that the copy would not drive, stops the bench, so a change in the ring is seen rather than half copied. Every device starts the run with no charge, and the V-to-I copy takes its gate charge out of vctrl, 3.5 mV within 100 ps at ss. A 100 ps run of the same deck measures that jump and the settling run starts vctrl that much lower (doc/failures/loop-settling-start-jump.rst).

The tolerances cost about a quarter more work. On the ss settling deck of 2026-12-23 (schematic), run at the same time on the same loaded machine, the old settings took 76,600 time points, 165,600 Newton iterations and 448 s of CPU, and chgtol 1e-16 with the loads 85,200 points, 212,100 iterations and 582 s. The full new settling run took 85,200 points and 207,500 iterations (534 s in a bench run and 766 s in a later run on a busier machine). The machine ran two to three times slower than in the CI runs in the README all morning, so we expect about 200 s at tt and ss and about 400 s at ff in CI, where the old run took 156 to 313 s.

The transistor run puts every block on transistors for ten reference cycles. Every node of the detector, pump, bias and filter starts from the settling run's last point (``.ic``), taken 1.5 ns after its last reference edge with ref and fb high and the detector idle, so both of the detector's clocks can only fall as the run begins (doc/failures/loop-transistor-start.rst). The counters reach their first counted fb edge at about 6.4 ns with the reference held low. The reference is then placed so that fb lags by the settled static offset plus 25 ps, which asks for UP and a rising zero node (C1). The row loop_count holds the clkout edges at 10 N and the fb edges at ten, and loop_sign holds the zero node's change to the sign that cancels the error.

The transistor ring does not run exactly on the fitted curve, so fb drifts against the reference while the ten cycles run. At ss it ran 0.045% fast, which takes fb 1.8 ps earlier every cycle, about 15 ps over the run against the 25 ps placed. The sign check therefore judges the zero node against the errors that the detector really saw. The mean of the ten errors less the settled offset carries the 25 ps and the drift together, and the pump's charge follows exactly that, so the zero node must move with its sign. A mean under a quarter of the 25 ps is too small to judge and reads 0. A fast ring that took fb past the offset would then give a falling zero node and still pass, while a swapped pump fails whatever the drift (pytest cases with a known drift and offset in both directions). The check costs no extra run. The bench also prints the drift, measured from clkout in the opening run with the pump idle before the first fb edge. As in the settling run, the ring's devices take their gate charge out of vctrl as the run starts, so a 100 ps run of the whole deck measures the jump and the transistor run starts vctrl that much lower.

Once, outside CI, the pump's up and dn inputs were swapped in a scratch copy of ``gismon.spice`` at tt, and the transistor run started from the clean tree's tt settling state (2026-12-22). The zero node fell by 0.71 mV, the error grew from 29 to 117 ps over the ten cycles and fout read 7.9786 GHz, so sign_ok read 0 (and lock_frequency would fail too). The count still read 0. It took 236 s of CPU.

Two-run loop bench results (``signoff sim signoff/gismon.toml loop``, schematic, 2026-12-22, development runs):

.. list-table::
   :header-rows: 1

   * - Corner
     - Preset (band, vctrl, code)
     - Settling run: phase_error_ps, step_ps, static offset
     - Transistor run: fout_ghz, power_mw, count_error, sign_ok
     - step_error_pct (model)
   * - tt
     - 4, 0.4127 V, 5
     - 4.95, 209.1, +4.2 ps
     - 8.0012, 3.37, 0, 1
     - 1.92
   * - ss
     - 1, 0.3071 V, 6
     - 3.78, 207.6, +3.1 ps
     - 8.0023, 2.27, 0, 1
     - 1.93
   * - ff
     - 6, 0.3234 V, 5
     - 0.55, 208.7, +0.0 ps
     - 7.9998, 4.61, 0, 1
     - 1.31

At ss the transistor ring runs a little fast of the fitted curve, and the error falls by about 2 ps a cycle over the ten cycles (fout 8.0045 GHz in one run). The sign still holds, but that is the margin on loop_sign.

Fractional transistor run
-------------------------

The loop bench repeats the ten-cycle transistor run in fractional mode at N = 31 + 0.5 + 2^-9, with the fb domain's fractional logic in the loop. rtl/fractional.sv, rtl/spread.sv, rtl/modulator.sv and rtl/sync_bits.sv are compiled by Icarus around a thin adapter (tb/cosim_modulator.sv) and run inside ngspice as a ``d_cosim`` instance, with one input vector (fb) and one output vector (P and S). The run takes the integer run's N = 32 settled state, its vctrl start jump and its reference placement, and needs an opening run of its own, because the counters start from rest on the P and S that the logic drives. The loop is then 0.5 output cycles a reference cycle off its lock, which moves fb by about 62 ps a cycle against the reference on top of the modulator's ±2 output periods. The count does not depend on the phase, so no fractional settling run is made.

The bridges stand in for the logic's cells. They are set as follows.

.. list-table::
   :header-rows: 1

   * - Bridge
     - Setting
     - Why
   * - fb into the logic (adc_bridge)
     - threshold vdd/2, 1 ps delay
     - the bridge itself, which also adds up to a time step (2.5 ps) since it acts on the first time point past the threshold
   * - d_cosim output delay
     - 80 ps
     - clock-to-pin delay of the falling-edge launch flop and its output buffer, an estimate until the flow times that path
   * - P and S onto the counters (dac_bridge)
     - 0 V and vdd, 15 ps rise and fall
     - an x2 cell of the kit into the pin's load

Every XSPICE instance makes ngspice lower trtol from 7 to 1 for the whole circuit. The run sets ``xtrtol`` to 7, so its time-step control is that of the integer run.

The adapter takes the logic through its own handshake on a short clock of 16 cycles of 20 ps before the transistor fb takes over, so the word has been captured and the modulator is past its cleared edges when the counters start (doc/failures/loop-fractional-first-launch.rst). At every fb rising edge the adapter writes the time and the P and S on its pins to ``cosim_modulator.txt`` in the run folder, which is the N[k] that the count starting at that edge uses, since P and S are launched on the falling edge. The bench counts the clkout edges over the same ten fb periods as count_error, and frac_count_error is the clkout edges less the sum of those N[k], plus the fb edges less ten, as absolute values. Each counted fb edge must have exactly one record within 20 ps after it, the pins' analog levels must read the recorded N at every record, and the window must hold more than one N, or the bench stops. A summed count cannot see counters that run one count behind their N[k], since the sum then changes only by the difference of the first and last N, so the bench also prints frac_periods_off, the periods whose own clkout count differs from their N[k]. pytest covers the count (a known sequence, a lost clock edge, counters one period behind, the integer count, an extra or missing fb edge, a record on the falling edge), the record reader (garbled and missing files), and one short Icarus and ngspice run of the adapter, whose pins must change 80 ps plus half an edge after each falling fb edge and whose 64 counts must sum to 64 times the word within 4.

Once, outside CI, the launch flops of a scratch copy of rtl/fractional.sv were clocked on fb's rising edge, the launch that design review finding 25 warns of, and the fractional run was repeated alone from the clean tree's tt settled state (2026-12-23, 226 s of CPU). The counters then read the next count's s1 at their second read. frac_count_error still read 0, with 315 clkout edges against the sum 315 of the N[k], because each count is off by s1[k+1] − s1[k] and those terms cancel over the window. frac_periods_off read 4. The row of our own frac_periods therefore holds frac_periods_off at 0 beside frac_count.

Fractional transistor run results (``signoff sim signoff/gismon.toml loop``, schematic, 2026-12-23, development runs on a shared machine):

.. list-table::
   :header-rows: 1

   * - Corner
     - clkout edges against the sum of N[k]
     - N[k] over the window
     - frac_count_error, frac_periods_off
     - CPU (opening and ten cycles)
   * - tt
     - 315, 315
     - 33 30 32 32 31 31 32 32 31 31
     - 0, 0
     - 206 s
   * - ss
     - 315, 315
     - 33 30 32 32 31 31 32 32 31 31
     - 0, 0
     - 213 s
   * - ff
     - 315, 315
     - 33 30 32 32 31 31 32 32 31 31
     - 0, 0
     - 264 s

The adapter's clock and handshake put the same N[k] on the window at every corner. A repeat at tt with the frac_periods row gave the same count and 214 s of CPU. The fractional run takes 206 to 264 s of CPU a corner, about a quarter of the loop bench's model_cpu_s (814, 789 and 974 s at tt, ss and ff).

Whole transistor loop
---------------------

``make loop CORNER=... N=...`` runs the whole synthesizer on transistors from the preset with the 205 ps step for 360 ns and prints the settled phase error, the deterministic jitter and the supply current. It exits 0 when the last ten cycles hold 10 N clkout edges and ten fb edges with the phase error under 50 ps, whatever signoff says of rows that do not apply to that run. The detector gained its ``clear`` input after the first loop, so the whole run was repeated at tt, ss and ff at N = 32 on 2026-12-22 (``make loop``, schematic, one clone a corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - Preset (band, vctrl, Kvco, code)
     - Largest error, last ten cycles
     - dj_pp_ps
     - fout
     - Power (supply current)
     - CPU
   * - tt
     - 4, 0.4126 V, 5.48 GHz/V, 5
     - 3.19 ps
     - 0.17 ps
     - 8.0002 GHz
     - 3.37 mW (4.81 mA)
     - 3296 s
   * - ss
     - 1, 0.3070 V, 5.89 GHz/V, 6
     - 1.09 ps
     - 0.17 ps
     - 8.0000 GHz
     - 2.26 mW (3.40 mA)
     - 3168 s
   * - ff
     - 6, 0.3234 V, 4.76 GHz/V, 5
     - 0.53 ps
     - 0.22 ps
     - 8.0002 GHz
     - 4.61 mW (6.27 mA)
     - 2985 s

A run at N = 20 at tt, made before the detector gained ``clear``, locked with 3.92 ps over the last ten cycles, 0.23 ps of deterministic jitter, 5.0002 GHz and 3.26 mW (4.66 mA), in 2889 s of CPU. ngspice's devices are silent in transient, so ``dj_pp_ps`` is deterministic jitter (reference feedthrough, divider and supply coupling), never random jitter.

Power is far under the 13 mW budget, because the ring draws about 2.5 mW at 8 GHz at tt rather than the 6 mW planned, and the prescaler and converter 0.2 mW rather than 3 mW. The ring's share can grow if the jitter estimate ever asks for it.

Whole transistor run
--------------------

The whole run takes its preset from one ring transient through every band at seven points of the window, the search at vdd/2 and the pump table. The whole synthesizer (``blocks/gismon.spice``) then starts from that band, code and vctrl (``.ic`` on both filter nodes), with P = 10 and S = 2 at N = 32.

The counters and the detector start from an arbitrary state, and fb can rise right after time zero. A 1 ns run with the reference held low shows whether that left DN set, and a lone reference pulse at 1 ns then clears it. A 16 ns run with the same reference finds the first counted fb edge. Nothing before that edge depends on the reference, so the 250 MHz reference can start exactly 205 ps after it, and the detector sees fb leading by that step at its first compared edge. The main run then lasts 360 ns after the step.

The phase error is taken between the detector's inputs (``ref`` after its 100 Ohm source resistance, and ``fb``) at half swing on rising edges, pairing each reference edge with the nearest fb edge. ``phase_error_ps`` is the largest magnitude over the last ten reference cycles, ``fout_ghz`` the mean frequency of ``clkout`` over the same window, ``power_mw`` the mean power from the IP's supply there (the serializer's input inverter has its own supply), and ``dj_pp_ps`` the peak-to-peak deviation of ``clkout`` rising edges from a straight-line fit over that window. ngspice's devices are silent in transient, so ``dj_pp_ps`` is deterministic jitter (reference feedthrough, divider and supply coupling), never random jitter.

Loop model
----------

The linear model (``model/linear.py``) is the type-II loop G(s) = (Icp/2 pi) Z(s) (2 pi Kvco / s) / N exp(-sT/2), where Z(s) is R in series with C1 with C2 across both and T is the reference period. The detector's sampling is taken as a zero-order hold, half a period of delay, so the phase margin is the continuous-time one less wc T/2 (3.5 degrees at a 4.9 MHz crossover). Bandwidth is the first frequency at which ``|G/(1+G)|`` falls through 1/sqrt(2), and phase margin is the angle of -G where ``|G| = 1``. For each N from 20 to 32 the sweep picks the band as the logic does, finds the lock voltage on that band's measured curve inside the window, takes Kvco from the measured segment there and Icp as the mean of the table code's up and down currents at that voltage, and runs the four passive combinations (R +-20%, C +-10%). Icp is scaled by rscale/r, because the pump's reference current is set across a resistor of the filter's kind.

The edge model (``model/edge.py``) steps from one reference or feedback edge to the next, and an outside driver can step it edge by edge. Between edges the pump current is constant and the filter is solved in closed form. The oscillator's phase is the integral of f(band, vctrl(t)) over the measured curves, and the divider fires N output cycles later plus the measured divider delay, found by bracketed Newton steps to 0.1 fs. UP and DN are cleared one reset delay after the later edge, the pulse moves no net charge while both are on, and the measured static offset is applied to the reference edge, so the loop settles with fb lagging by that offset. Hold ties the filter to the measured hold source, and the detector's reset holds both states clear. On a small step it agrees with the linear model to 4% of the step.

Model bench results
-------------------

The model bench measures every block the model reads at its own corner and keeps them in ``blocks.json`` in its run folder: the 16 tuning curves at five points of the tuning window in one transient, the chosen bands again at the other resistor scales of the sweep (see Resistor spread), the pump's up and down currents for each code of the table, the detector's reset delay, each table code's static offset from the spur bench's open-loop charge method, the divider delay and the hold's settling. Figures from ``signoff sim signoff/gismon.toml model`` (model with schematic block runs, 2026-12-23, ring and pump table of commit dae318a, sweep of commit 6775b93):

.. list-table::
   :header-rows: 1

   * - Corner
     - bandwidth_min_mhz
     - bandwidth_max_mhz
     - phase_margin_deg
     - rj_ps
     - hold_settle_ns
     - model_cpu_s
   * - tt
     - 7.59 (N = 31, band 4, code 6, R +20%, C -10%)
     - 8.70 (N = 21, band 8, R -20%, C -10%)
     - 61.7 (N = 31, R -20%, C -10%)
     - 1.64
     - 492
     - 1482
   * - ss
     - 7.25 (N = 31, band 1, R +20%, C -10%)
     - 8.87 (N = 20, band 5, R +20%, C +10%)
     - 61.4 (N = 31, R -20%, C -10%)
     - 1.86
     - 668
     - 1082
   * - ff
     - 7.31 (N = 24, band 12, R +20%, C -10%)
     - 8.80 (N = 30, band 7, R -20%, C -10%)
     - 61.5 (N = 24, R -20%, C -10%)
     - 1.26
     - 440
     - 1696

With the resistor ring the same bench gave 7.61 to 7.98 MHz at tt, 8.18 to 9.47 MHz at ss and 6.68 to 7.20 MHz at ff (2026-12-22). The FinFET V-to-I moves the chosen band's Kvco over the corners more than the resistor did, but the band search and the pump's current at each corner take most of it up, and the bandwidth now spans 7.25 to 8.87 MHz over all three corners, every channel and the passive spread. The window is centred well enough (the geometric middle of 5 to 12 MHz is 7.75 MHz), so the pump table's constants stay at 56 uA with 4 GHz/V at N = 32.

The largest static offset of a table code at vdd/2 is 0.63, 0.77 and 0.36 ps at tt, ss and ff (offset_ps_max, clean-clone CI run of 9bf2a06). With the pump's unit sources drawn with half their fins (the planted fault ``pump_mirror_half``) the least bandwidth at tt fell from 7.61 to 3.78 MHz and the phase margin to 54.1 degrees on the resistor ring. The fault was not rerun on the FinFET ring. Its least bandwidth at tt is 7.59 MHz against 7.61 MHz before, so the fault should again land near 3.8 MHz, under the 5 MHz row.

The loop bench starts the edge model from the settling run's preset and first phase error. The two responses agree within 1.9% of the 209 ps step at every corner, and the largest gap sits near the overshoot or on the R C1 tail, where the settling run ends a few picoseconds from the model's offset. The settling run settles to +4.2 ps at tt while the open-loop charge method gives -0.6 ps at the same code, so the open-loop offset does not yet explain the closed loop's (see also the spur check below). Note that this figure is the model against the settling run, whose oscillator is fitted to the model's own ring curve. The comparison with the whole transistor runs is in the last section.

Random jitter
-------------

Random jitter is an estimate, because ngspice has no periodic noise analysis and its devices are silent in transient. The ring's impulse sensitivity function comes from 30 small charge kicks in one transient, and the stage's noise current from ``.noise`` at twelve bias points through the cycle. The bias chain, the pump, the filter resistor, the divider's and detector's edges and a -150 dBc/Hz reference floor are added, each shaped by the linear loop model and integrated from 10 kHz to 100 MHz at 8 GHz, at the worst passive combination (R +20%, C +10%). The ASAP7 cards carry no noise parameters, so BSIM-CMG's defaults apply to every figure. doc/noise.rst has the method and the share of each source.

The oscillator's share is the largest, 1.69 ps at ss against its 1.5 ps budget, and most of it is white noise from the ring's bias chain, which the 5:1 tail mirrors multiply. On a scratch copy of the netlist, a chain at 2.5 times its current with 2:1 mirrors kept Kvco and cut that share from 1.31 to 0.83 ps at ss, for about a third of a milliwatt. The ring is unchanged, since the total meets the 4 ps row and the 3 ps stretch. The pump's noise is taken over the detector's whole reset interval (84 ps at tt) rather than the 33 ps overlap, which overstates the pump's share about 1.5 times.

Reference spur
--------------

The spur bench measures every mismatch seed with the loop open. Bias, pump and filter are solved first at an operating point with vctrl held at the 8 GHz lock voltage and the detector's outputs held idle, since ngspice's operating point fails with the detector in it. The first point of the deck's own transient, with all those nodes held by ``.ic`` and the detector's state idle, then adds the detector, and every run starts from it without uic, so the devices' internal nodes agree with the circuit and the pump is in its periodic state from the first cycle. That point is taken at reltol 1e-3, since at ff (−40 °C) many seeds meet NaN in the models at 1e-4, and each run solves its own first point again at full tolerance. The row spur_periodic holds the nominal circuit's charge a cycle in the measured cycle against ten cycles later within 5 aC (doc/failures/spur-bench-ripple.rst). Two cycles at each of two trial offsets give the charge into the filter in the second cycle, C1 dv(zero) + C2 dv(vctrl), and its zero is taken on the line between them and refined with up to three short runs, because the charge is not quite linear over +-40 ps. The ripple A1 is the filter's impedance at 250 MHz times the fundamental of that current, which leaves out the charge still moving from C2 to C1 after the start (doc/failures/spur-bench-ripple.rst). The spur is 20 log10(Kvco A1 / (2 fref)) with the local Kvco measured in the same run. Seeds 1 to 20 draw a threshold offset of 20 mV/sqrt(nfin) on every FinFET of the detector, pump and bias (``model/mismatch.py``, one renamed subcircuit copy for each instance). Where the operating point fails at reltol 1e-4, a rough one at 1e-3 is taken and refined from it. With the sampler in the deck, seed 10 at ff reaches its rough point only by source stepping, after both gmin steppings fail on a singular matrix at a dummy's internal drain node, so a failed gmin stepping now fails an operating point only when no later stepping of the same point completes, as in the noise runs.

In the clean-clone CI run of 9bf2a06 the worst seeds gave −89.6 dBc at tt, −77.2 dBc at ss and −86.5 dBc at ff, 42 dB or more under the row, and the nominal circuit −94.9, −78.4 and −93.1 dBc. At ss the pump's idle current into its output (14.7 nA at 125 °C), taken back as one packet a cycle, sets the figure. At tt and ff the residual charge of the last ripple run sets it, because A1 is read from that run once its charge is within 0.2 ps of offset of zero: carried to zero charge by a third run, the nominal circuit reads −101.8 dBc at tt and −94.1 dBc at ff (schematic, 2026-12-25, outside CI). Mismatch spreads the static offset with a sigma of 3.3 to 4.3 ps, and single seeds reach +17 ps, past the 10 ps lock limit that is judged without mismatch. The fb edge rate matters: 50 ps edges instead of the counters' 9 ps move the offset by about 3 ps.

Once, outside CI, seed 1 at tt is also settled in closed loop through the loop bench's settling run (``make spur-settle SEED=1 CORNER=tt``, about 6 minutes of CPU). At first the closed loop settled 1.8 ps later and read 1.75 dB higher than the open loop. We traced this to the settling run's charge tolerance. At ngspice's default chgtol of 10 fC the step stays at its 5 ps maximum through the pump's 2 fC packets, and the error in their balance moves the settled offset (doc/failures/spur-closed-loop-agreement.rst). At the spur bench's tolerances, and with the ring and prescaler gate loads that the behavioural source leaves out, the closed loop settles at +18.08 ps and -83.15 dBc against +17.66 ps and -83.10 dBc open-loop (2026-12-23, schematic). That is 0.05 dB apart, well inside the 1 dB asked of the method. The last 0.4 ps comes from the fb edge, because the settling run's tanh edge moves the open-loop offset by the same amount.

In the whole transistor run of the first loop, vctrl moved by 0.37 mV peak to peak at the reference rate at tt, far above the 2 to 14 uV fundamentals that the spur bench finds for the detector and pump. The difference must come from the ring and divider, which the spur bench leaves out, so the whole run's ripple is the next thing to judge.

Detector clear input and hold
-----------------------------

The detector has a ``clear`` input for the loss-of-reference detector. The last stage of the reset delay is a NOR with ``clear``, so while ``clear`` is high the reset holds both arms, and so both states, cleared. When ``clear`` falls the detector is idle, and an input that is already high must fall before its next edge counts. In normal operation the reset loop is unchanged within 0.4 ps: both states set to both cleared takes 38.4 ps at tt, 50.2 ps at ss and 30.8 ps at ff (``blocks.reset_delay``, schematic), still above the planned 25 to 40 ps at ss.

The pump's hold brings vctrl, with the filter attached, within 5 mV of vdd/2 in 492 ns at tt, 668 ns at ss and 440 ns at ff, through about 0.9 to 1.4 kOhm (``blocks.hold_settle``, schematic). We keep the hold as it is, and the logic's settle wait is 192 reference cycles (768 ns), which covers the ss figure of 668 ns with 15% to spare, in place of the 64 cycles first planned. The model's hold is the measured Thevenin source, so the cold starts below include the settling.

DN stretch
----------

While the modulator runs, the detector holds every DN pulse for t_off, three output periods, longer than the reset would, so the loop locks with fb late by t_off and the pump works on the UP side of its curve only. The stretch sits in ``blocks/pfd.spice`` and runs while ``frac`` is high and ``clear`` is low. The detector now has the ports ``ref fb clear frac vctrl b0 b1 b2 b3 up upb dn dnb vdd vss``, with vctrl and the band code taken from the ring's own nets.

The reset sets a latch, and the latch launches one rising edge down a line of four ring-replica stages. When the edge comes out, a pulse pulls the DN arm low, which clears DN as the reset does in integer mode, and four gate delays later the latch clears. The line carries an edge and not the reset pulse, since a 66 to 110 ps pulse would shrink in the starved stages. While the stretch runs, a five-fin foot under the DN arm's reset device is off, so the reset clears UP and leaves DN set. Each replica stage is the ring's stage at one twentieth (tails 16 and 5 fins, inverter 32 fins) behind a dummy gate load (84 fins a side) and a bank of 3.9, 7.8, 15.6 and 31.2 fF switched by b0 to b3, with a third of the ring's switch fins per fF. Each stage is about four ring stages slow. At tt in band 7 with vctrl = 0.35 V, where the ring's period is 170.5 ps, the four stages take 441 ps and the latch and gates another 64 ps, 505 ps in all (2.96 periods). The clearing pulse lasts 37 ps at tt and 55 ps at ss. The replica has its own copy of the ring's V-to-I, fin for fin, on vdd as in the ring, and its tails take 16:64 where the ring's take 320:64. It is switched off at its inputs (vctrl through a transmission gate, Nstand's gate on stretch_on), since a header in its current path would sit between its bias and the ring's. The gate's NMOS half and the device that holds the replica's gate low are rvt, because as lvt devices they leaked 3.5 nA from vctrl at ss with the stretch off, which raised the integer spur by 5 dB (doc/failures/pfd-stretch-vctrl-leak.rst). The detector now draws 0.25 nA from vctrl at ss in either mode. The latch and the logic around the line run from a 16-fin header.

The stretch ends a DN pulse with fb already low, because fb stays high for one prescaler cycle (three or four output periods) and the stretch ends later than that after the fb edge. The arm's three-fin pull-down then wins over the re-arm pull-up for the length of the pulse. The benches drive fb high for 350 ps for this reason.

t_off against the ring
~~~~~~~~~~~~~~~~~~~~~~

``benches/pfd_stretch.cir`` holds the ring with its splitter, the detector with the stretch running, and the pump with its bias. It takes the ring's period from ten cycles and t_off as DN's fall less UP's, with fb 400 ps behind ref. ``benches/pfd_stretch.py`` runs it over bands and vctrl, for example ``python3 benches/pfd_stretch.py --header RUN/spec/reset/ss/header.spice --out DIR --bands 0 4 7 11 15``, where RUN is a ``signoff sim`` run folder. The figures below are from that command at each corner, with three vctrl points from 0.2 V to vdd − 0.2 V (schematic, 2026-12-24, commit 584175d, before the latch repair of doc/failures/pfd-stretch-latch-mismatch.rst, which moves no stage of the line). The range in each cell runs from vctrl = 0.2 V to the top of the window.

.. list-table:: t_off in output periods of the ring at the same band and vctrl
   :header-rows: 1

   * - Band
     - tt
     - ss
     - ff
   * - 0
     - 2.85 to 2.93
     - 2.77 to 2.85
     - 2.90 to 2.98
   * - 4
     - 2.95 to 3.07
     - 3.00 to 3.13
     - 2.93 to 3.03
   * - 7
     - 2.91 to 3.02
     - 2.94 to 3.06
     - 2.90 to 3.00
   * - 11
     - 2.85 to 2.94
     - 2.86 to 2.96
     - 2.86 to 2.95
   * - 15
     - 2.81 to 2.88
     - 2.80 to 2.88
     - 2.82 to 2.90

Every point lies between 2.77 and 3.14 periods, inside 2.6 to 3.4. t_off rises by 2 to 4% across the window in every band, mostly the fixed delay of the latch and gates against a shorter period. The middle bands read highest because the ring's period is not linear in the band code (at ss 13.7 ps a code from band 0 to 4 and 21 ps a code above band 7) while the line's delay is. The reset that the deck reads (UP's fall less fb's rise) is 76 ps at tt, 99 ps at ss and 60 ps at ff.

Ceilings at ss
~~~~~~~~~~~~~~

Both ceilings are taken at ss at 5 GHz, the lowest output frequency, which is band 5 at vctrl = 0.29 V (4.99 GHz), with ``--bands 5 --vctrl 0.29 --ceilings --jobs 1`` (schematic, 2026-12-24). There t_off is 603.7 ps, 3.01 periods.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Bound
   * - dn_end_ns, DN's fall after ref rises with fb late by t_off + 2 periods
     - 1.707
     - before ref falls
   * - ref_fall_ns, ref at 45% duty
     - 1.800
     -
   * - dn_margin_ps
     - 92.6
     - 0 or more
   * - slip_drive_pct, mean UP less DN duty over one slip with fb 1/16 slower than ref
     - 26.3
     - near 15 or more
   * - slip_estimate_pct, 100 (T/2 − reset − 2 t_off)/T
     - 17.3
     -

The slip is 16 reference cycles with the ring stopped. The estimate is lower than the simulated drive because it counts a whole t_off and the reset as lost in every cycle where a ref edge arrives during a stretch, and the simulated loss is less. With frac low the same slip gives 52.6% (a copy of the deck with frac low, not kept), so the stretch costs 26.3 points of drive, close to 2 t_off/T (30).

The same command on commit 6011d99, after the latch repair and with the stretch replica's vctrl input on rvt devices (schematic, 2026-12-25), gives t_off 592.4 ps (2.955 periods), dn_margin_ps 114.9 and slip_drive_pct 26.6, so both ceilings still hold. The run does not separate the two changes.

Supply current
~~~~~~~~~~~~~~

The stretch draws from vdd through its header and the replica's two PMOS diodes. With frac high that is 162, 287 and 403 uA at vctrl = 0.2, 0.35 and 0.5 V at tt, almost all of it the replica V-to-I, and up to 607 uA at ff. With frac low it is 41 nA at tt, 1.57 uA at ss and 1.2 nA at ff (leakage, the same runs).

Integer mode
~~~~~~~~~~~~

With frac low the foot is on, the stretch's pull-down gate is held low on the main supply, and the line and V-to-I are off. The stretch adds one fin of gate load to ``reset`` and three fins of drain to ``dn_arm``. To keep the detector's timing, the arm's reset device has three fins over the five-fin foot and the DN arm's series pull-up (Ndn_arm_preset) has two fins in place of three (doc/failures/pfd-stretch-integer-timing.rst). The reset run of ``benches/blocks.py`` gave these before and after the change, through a copy of signoff/gismon.toml under build/ with a bench running ``blocks.py reset`` and, after the change, a copy of blocks.py with the detector line given the new ports and frac, vctrl and the band tied low (schematic, 2026-12-24).

.. list-table:: Reset figures in ps, before and after
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - reset_ps
     - 83.99, 83.77
     - 110.10, 109.88
     - 66.52, 66.31
   * - reset_state_ps
     - 38.40, 38.36
     - 50.20, 49.97
     - 30.81, 30.88
   * - reset_overlap_ps
     - 33.22, 33.28
     - 41.34, 41.43
     - 27.16, 27.20
   * - reset_lead_up_ps
     - 132.25, 132.30
     - 141.14, 141.22
     - 126.51, 126.52
   * - reset_lead_dn_ps
     - 41.21, 40.98
     - 52.39, 52.10
     - 33.60, 33.44
   * - reset_lag_up_ps
     - 32.51, 32.58
     - 40.47, 40.59
     - 26.45, 26.50
   * - reset_lag_dn_ps
     - 144.66, 144.47
     - 157.78, 157.62
     - 135.86, 135.66

The largest change is 0.29 ps (reset_lead_dn_ps at ss), and reset_clear_ok stays 1. The detector grows from 78 to 178 FinFETs, and the reset run's CPU time went from 26.4 to 36.2 s at tt (27.1 to 37.7 s at ss, 24.2 to 34.5 s at ff), so every bench that holds the detector will cost more.

Not run yet: mismatch on the stretch, the crossings, the wire-load study, and the stretch inside the loop and frac benches, whose decks still give the detector its old ports.

Control logic
-------------

The logic is in ``rtl/`` and doc/logic.rst describes it. The reference side holds the sequencer, the cycle-slip lock detector, the monitor and the registers. The fb side holds a 12-bit Gray edge counter and the loss-of-reference detector. Only Gray counts, single-bit levels and reset synchronisers cross, so the lock flag and the monitor window are cleared the moment the fb side calls the reference lost, and the fb side lets go only after the reference domain has acknowledged on a real edge (finding 17). A generic Yosys synthesis (``tb/synth.py``) gives 1816 cells and no latch, and the Icarus reset test (``tb/reset.py``) leaves no output bit unknown. After reset the band is 8, the first trial, because band 0 would run the ring above the 10 GHz the divider is held to while the loss-of-reference detector already counts fb edges.

The logic bench (``tb/logic.py``, bench ``logic``) runs the synthesis, the reset test and 18 cocotb cases in Icarus, with ``gismon_logic`` closed around the edge-by-edge model by ``tb/closed_loop.py``. The harness drives ref_clk and fb_clk from the model's edges, with simulator time equal to model time to 1 fs, and after every rising edge it applies the logic's band, code, P, S, hold and clear to the model. Two injections on the model, ``set_open`` and ``set_error``, let a steady frequency error stand against a loop that would otherwise remove it. The cases read blocks measured at tt and ss with each band's curve from 0 V to vdd (``make cases``, tests/cases/blocks_*.json), so that with the reference lost the model runs down to the ring's floor. doc/design_review.rst names the case that covers each review finding.

Every cold start in the bench locked 4.68 to 4.70 us after reset. A stopped reference raised lor 83 to 87 ns after the stop, the release came 9 to 11 ns after the return, and the loop relocked 4.69 us after it. At +1% lol rose after 0.81 us and the window counted 1034. The planted ``band_search_reversed`` fault, applied to a copy, fails 13 of the 18 cases (development runs, 2026-12-22).

The band search compares whole counts, so the benches' preset band now comes from the same counts (doc/failures/search-count-rule.rst). At tt with N = 32 the logic keeps band 3 at 0.287 V, where the frequency distance had picked band 4 at 0.412 V. The logic may read one count more, depending on the divider's phase, and either band locks.

Under a steady error below about 0.78% the slip detector qualifies lock again between two slips, because the 256-cycle window fits between them, so lock and lol alternate (a 0.3% offset raised lock three times, and a 0.5% error in ``make bist`` gave lol at 14.54 us, lock at 15.56 us and lol again at 16.14 us). The sticky lol bit and the monitor still report the error, which is what the rule asks for. We left the detector as specified.

Logic around the model
----------------------

The model bench closes the real logic around the model at every corner, on the blocks it has just measured. Each cold start begins from vctrl = 0 with a reset, and P and S are written at once, so the time to lock includes the 768 ns settle wait, the five search counts and the 256-cycle qualification. The N = 32 run then goes on for 64 monitor windows, and the count registers are read eight cycles after each window's end. For monitor_flag_us the loop is opened and the oscillator runs 0.5% off its curve, so the pump cannot remove the error. The error goes in at the latest window phase whose rest still gains fewer than three counts, so the flag has to wait for the whole next window. That phase depends on whether fb leads or lags the reference in lock, so +0.5% goes in 435 cycles into a window and -0.5% 635 cycles in when fb leads (tt and ff), and the other way round at ss.

``make bist`` runs the logic around the model on the test-input blocks and prints each event. This is its output at tt in the clean clone of the CI run (commit fde5e43, 2026-12-22), after ``.ci/run``'s installs, in 5.6 s of wall time:

.. code-block:: text

   # make bist at tt, N = 32: the logic (Icarus) around the model on tests/cases/blocks_tt.json
        0.016 us  reset released
        3.672 us  search done  (band 3)
        4.700 us  lock
        4.704 us  LOCKED
        8.800 us  window 1 end  (count 1024)
       12.896 us  window 2 end  (count 1024)
       12.928 us  error injected  (+0.5%, loop opened)
       14.536 us  lol
       16.992 us  mon_flag
       16.992 us  error removed
       17.160 us  relock after the error  (held a whole window)
       21.256 us  reference stopped  (for 1.0 us)
       21.339 us  lor
       22.256 us  reference back
       22.269 us  lor released
       26.950 us  relock after the outage  (band 3)
   # 26.9 us simulated, 4.4 s of CPU in the simulator
   make bist: every event came

``make model N=20 STEP=phase`` resets the logic, forces the whole run's band, and once the logic is in ACQUIRE it restarts the model at the whole run's preset vctrl with its 205 ps step. At tt it follows the whole transistor run of ``make loop CORNER=tt N=20`` (2026-12-22, 2701 s of CPU, locked with 3.42 ps) within 5.4 ps, 2.6% of the step, over 90 edges (doc/plots/model_step_tt_n20.png). The same clone printed:

.. code-block:: text

   # make model at tt, N = 20, 2026-12-22: the model on tests/cases/blocks_tt.json with the logic (Icarus) in ACQUIRE on forced band 10 and code 5, against the whole transistor run (schematic) of 2026-12-22
   # blocks: band 10 at the record's vctrl 0.3795 V runs 5.0002 GHz on the test inputs, +0.003% off 5.000 GHz
   step_ps = -205.071
   largest_difference_ps = 5.401
   largest_difference_pct = 2.63
   edges_compared = 90
   # worst edge 104.0 ns after the step; 0.3 s of CPU in the simulator; plot in doc/plots/model_step_tt_n20.png

That figure was taken with the model's ring on its measured curve. ``make model`` now also runs the model's ring by the share that the whole run's ring was off its curve where it settled, which brings the tt figure to 1.25% and the ss figure from 6.93% to 2.37% (Model against the whole transistor runs, below). ``make model`` at a corner or N with no record in doc/runs asks for the ``make loop`` run first.

Logic layout
------------

The control logic goes through the kit's stock OpenROAD-flow-scripts on asap7 in ``flow/flow.py`` (bench ``flow``), with only ``flow/config.mk`` and ``flow/constraint.sdc`` of our own. Synthesis maps to the slow libraries with ABC's area script. The flow repairs setup and hold at the slow and fast corners with a 20 ps hold margin. The core is square at 30% utilisation with a 2 um margin, a die of 34.7 um by 34.7 um (1202 um², read as the boundary layer of 6_final.gds) holding about 2,800 cells. Cells are padded by one site a side, which cut pin access from 40 s to 13 s. ref_clk is constrained at 4000 ps and fb_clk at 2000 ps, the fastest feedback the band search can reach. The register bus and the outputs have 1600 ps of external delay on ref_clk. We don't declare the clocks asynchronous, because a clock group would leave the skew between the bits of a Gray count unbounded. Instead every path into a synchroniser's first stage, and the lost flag's paths to lost_reset and to lock, lor, hold and clear, has a 1000 ps ``set_max_delay -ignore_clock_latency`` and no hold check. Note that OpenSTA takes the output delay off a bound that ends on a port, so the bound to those four ports is written as 1000 ps plus the output delay (doc/failures/flow-port-max-delay.rst). Synthesis merges the top bit of each Gray count with its binary count, so the crossing bounds start from the clock rather than from a named register.

``flow/timing.tcl`` times 6_final.odb with 6_final.spef with one corner's libraries at a time (WC, then BC) and 5% derates. In the flow bench at tt (2026-12-23, commit 3558feb, NUM_CORES=1, 428 s of CPU, of which the detailed router took about 280 s) the worst setup slack was 0.245 ns at the slow corner and the worst hold slack 0.020 ns at the fast corner, within 1 ps of the flow's own two-corner report. The detailed router left no violation, read from the route step's metrics json; its first pass leaves 400 to 550, which clear by the third or fourth. The planted fault ``crossing_bound_ns`` writes the ref-to-fb crossing bound as 1.0 in the ps SDC, and the same bench then reads -0.148 ns of setup slack on three synchroniser stages while hold and routing stay met. The flow's ``make lvs`` fails as installed, so the logic has no LVS. We run no KLayout DRC on it either, so the routing figure is the detailed router's own count. The fast SIMPLE library of the platform carries an extra non-unate arc on the XOR, XNOR and half-adder cells, which gives several hundred STA-1111 warnings when both corners are loaded in one session and none with one corner.

Wire-load study
---------------

Nothing analog is drawn on ASAP7, so the wire-load study stands in for the layout view. Every net in ``blocks/`` carries ``{cwire}``, 0.15 fF at every corner. ``make wireload SCALE=2`` (``benches/wireload.py``) runs the ring and divider benches at tt, ss and ff through ``signoff sim``, once at the corner's own cwire and once with ``--at cwire=`` set to twice that, and prints each row's margin at both loads. ``--at`` rewrites the ``.param cwire`` line of the run's header, which every deck includes, and the script checks that line in every run before it reads a figure. The divider has no row at tt, so its figures there are printed without a limit. The figures below come from ``make wireload SCALE=2 JOBS=2`` on 2026-12-23 (commit dd396af, schematic, 3434 s of CPU for the 12 runs and 29 minutes of wall with two runs at once). The record is doc/runs/wireload_x2.json.

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - tt, x1 and x2
     - ss, x1 and x2
     - ff, x1 and x2
   * - coverage_low (fmin_ghz)
     - at most 5.0 GHz
     - 3.358, 3.357
     - 2.409, 2.408
     - 4.657, 4.657
   * - coverage_high (fmax_ghz)
     - at least 8.0 GHz
     - 11.62, 11.56
     - 9.489, 9.431
     - 13.49, 13.43
   * - band_overlap (overlap_pct)
     - at least 5%
     - 10.09, 10.23
     - 10.82, 10.93
     - 10.41, 10.53
   * - ring_floor (floor_ghz)
     - at least 1 GHz
     - 3.197, 3.196
     - 2.199, 2.198
     - 4.530, 4.529
   * - kvco_even (kvco_ratio)
     - at most 1.2
     - 1.058, 1.058
     - 1.052, 1.054
     - 1.060, 1.062
   * - divider and divider_fast (ratios correct)
     - 13 at ss and at ff
     - 13, 13 (no limit)
     - 13, 13
     - 13, 13
   * - headroom_mv, printed
     -
     - 55.59, 55.59
     - 40.50, 40.50
     - 61.59, 61.59
   * - headroom_mv after the prescaler change
     -
     - 25.67, 25.66
     - -1.56, -1.57
     - 37.95, 37.95

Every row holds at twice the wire load at every corner. The largest move is in coverage_high, where band 0 tops out about 0.06 GHz (0.5%) lower at every corner, which takes 0.058 GHz off the 1.49 GHz margin at ss. With its switch off, each bank capacitor (19 to 152 fF) leaves its switch node's capacitance, wire load included, in series on the stage node, so in band 0 every stage node sees five wire loads. The slow bands have the whole bank switched in and barely move (band 15 by 0.03%), so the top of the range closes up a little and the least overlap (bands 0 and 1) grows by 0.1 to 0.13 points. The divider still counts every ratio at 8.8 GHz at ss and at 10 GHz at ff, and its headroom moves by 0.001 mV because it is taken with the clock held. Note that the divider rows are counts, so the study shows that the divider still divides but not how much timing slack it keeps. After the prescaler's pairs were widened (below), the study was run again on a clean clone (``make wireload SCALE=2 JOBS=3``, 2026-12-23, commit eb225e1, 3847 s of CPU, 29 minutes of wall beside a CI run). Every ring figure stayed within 0.01 of the values above, every row still holds at twice the load, and the divider's headroom moved by at most 0.013 mV. doc/runs/wireload_x2.json now holds that run.

Prescaler mismatch
------------------

``make divider-mismatch`` runs the divider bench's deck with a threshold offset on every FinFET of the prescaler and the converter (``vt_sigma``/sqrt(nfin), seeds 1 to 8), drawn by ``model/mismatch.py`` as for the spur bench. To keep eight seeds near half an hour a corner on one process, each ratio is judged over one feedback period instead of two, at about 200 s of CPU a seed, and ``JOBS`` runs seeds at once. The first run on 2026-12-23 (schematic) found that seeds 2, 3 and 5 divided none of the 13 ratios at ss and 8.8 GHz, and seed 5 only 4 of 13 at ff and 10 GHz. Runs that kept one latch's offsets at a time showed that the modulus latch alone stops seeds 2 and 3. It samples Q1 with its half swing, and the sum of its pair offsets lets the hold pair regenerate the opposite sign in every hold phase, so Q1 and the counters' clock stop. Seed 5 fails on a 43.7 mV offset of the first master latch's hold pair (doc/failures/divider-mismatch.rst).

We drew the small-swing pairs with twice the fins at the same tail current: ten on the cml_latch sample and hold pairs and on cml_latch_mc's hold and modulus pairs, six on its half-current Q1 pair, and eight on the converter's input pair and mirror. After the change every seed divides all 13 ratios at ss and at ff (``make divider-mismatch SEEDS=8``, 2026-12-23, 1563 s and 1541 s of CPU). The clock switches and tails keep their sizes, so the splitter's load and the power do not change, and the ring bench's figures moved by less than 0.2%. The price was headroom. At the same current the wider pairs run at a lower Vgs, so the held-clock headroom at ss fell from 40.5 to -1.6 mV in the nominal divider bench (and to -37.8 mV in the worst seed), with a conducting hold-pair device just inside triode. The bias replica, which still copied the five-fin pair, added 11 mV of swing on top. Both are mended (Prescaler headroom and the bias replica, at the end of these notes), and the pairs are now sram devices at twenty fins (twelve on the Q1 pair), which also lowers the pair offset sigma from 8.9 to 6.3 mV.

Datasheet
---------

``make datasheet`` writes doc/datasheet.rst with tools/datasheet.py from the last whole signoff run in build/signoff/gismon. We take each row's figure at each corner from spec/values.csv and signoff's verdict from report.json, and every other figure from the benches' own command.log files. The limits and corners come from signoff/gismon.toml and the files it includes, and the ports, registers and pins are copied from doc/logic.rst and blocks/gismon.spice so that they stay true. One table in the generator gives each figure its source (schematic, model, model with the logic, settling run, transistor run, or the logic's and the flow's tools), and a figure with no entry stops it. The margin is the least over the judged corners in the row's unit, negative outside the limit. The generator writes nothing when a figure, a record or a plot is missing or garbled.

``make loop`` keeps the whole run's printed figures (phase error, dj_pp, fout, power and CPU) in its record in doc/runs, through tools/whole_record.py, which checks that the log is of the same run. The datasheet tables these records with their dates beside the wire-load study. The run's date is the modification time of report.json, so a copied run folder must keep its times (``cp -a``).

Crossing corners
----------------

Every block's shortest bench was run once at the crossings, outside CI. The ring bench at ss process, 0.665 V and -40 C gave fmin 2.63 GHz, fmax 11.10 GHz, least overlap 8.6%, kvco_ratio 1.096 and floor 2.56 GHz, and at ff process, 0.665 V and 125 C 3.93 GHz, 10.98 GHz, 10.1%, 1.037 and 3.60 GHz. The counters divided correctly over every P and S at both (first loop, development deck). The ring with the FinFET V-to-I was run again at both crossings (see Resistor spread). The other blocks were run with ``make crossings`` on 2026-12-22, which runs ``signoff sim`` at the ss or ff corner with temperature, supply or passive scales changed by ``--at`` (schematic). The divider rows were run again on 2026-12-23 after the prescaler's pairs were widened (``benches/crossings.py --only divider_8g8 divider_10g``, 300 to 350 s of CPU a run).

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss, -40 C, 0.665 V
     - ff, 125 C, 0.665 V
     - ss, passives 0.8/0.9/0.7
     - ff, passives 1.2/1.1/1.3
   * - divider, 8.8 GHz
     - ratios correct
     - 13
     - 13
     - 13
     - 13
   * - divider, 10 GHz
     - ratios correct
     - 13
     - 13
     - 13
     - 13
   * - divider
     - headroom_mv
     - 68.8
     - -6.9
     - -25.0
     - 21.6
   * - bias
     - iref (uA), vbn (V)
     - 6.40, 0.320
     - 9.86, 0.280
     - 9.85, 0.346
     - 8.53, 0.291
   * - bias
     - start-up (ns)
     - 8.7
     - 3.0
     - 5.0
     - 5.3
   * - pump
     - code 15 UP, min to max (uA)
     - 89.8 to 95.8
     - 139.9 to 151.0
     - 137.1 to 146.8
     - 120.3 to 131.7
   * - pump
     - worst UP/DN mismatch (%)
     - 1.12
     - 1.94
     - 1.62
     - 1.45
   * - detector
     - reset (states) ps
     - 95.1 (43.6)
     - 84.3 (38.2)
     - 110.2 (50.2)
     - 66.5 (30.8)

Every block kept working at each crossing. The detector gave UP for a lead, DN for a lag and nothing while ``clear`` was high. The one weak figure was the prescaler's headroom. With the ten-fin pairs a conducting device sat 25 mV inside triode with ss process and the passives against the transistors (64 mV before the change) and 7 mV at ff, 125 C and 0.665 V, though all 13 ratios were still correct at both frequencies at every crossing. The table's divider and bias figures are from those blocks. After the replica and the latch were mended (Prescaler headroom and the bias replica), the 8.8 GHz divider case at the ss passive crossing was run again and reads 13 ratios and 16.1 mV. The other divider crossings were not run again on the new blocks, and the bias's vbn has moved with its rvt tail replica.

CPU time
--------

The first loop's whole transistor run took 2443 to 2603 s of CPU a corner, and the whole run after the detector gained ``clear`` took 3296, 3168 and 2985 s at tt, ss and ff (``make loop``, sharing the machine with other runs). CI now takes the two-run form, and one run of ``.ci/run`` in a clean clone took 1899 s of wall time and about 131 CPU-minutes, the faults included (README, with each bench's CPU). The wall time is over the 30 minutes aimed at. Against the plan's budget of 126 CPU-minutes, the ring curves are the largest overrun: one transient through every band costs 160 to 330 s a corner, and the model bench, the loop bench and the pump fault's reruns each pay it again. The settling run costs 142 to 269 s a corner, four to seven times less than the behavioural trial at a 1 ps step, and the ten transistor cycles about 190 s. The loop bench also measures the divider's delay twice, once for the model and once for the settling run's fb source (about 100 s a corner), which is the first thing to trim.

The ngspice "Transient analysis time" in a log can read higher than the process's CPU when the machine is loaded, so the benches take CPU from the resource use of their ngspice runs.

With the logic, the first run of ``.ci/run`` (commit 84ae828, 2026-12-22) took 39.2 minutes of wall time and 139 CPU-minutes. signoff starts the benches eight at a time in the order of the limits file's rows, so the loop benches start about five minutes in, and it runs the faults only after every bench with the eight slots shared among them. With three faults the pump fault ran its three model benches two at a time, and the model bench, 480 to 670 s a corner with the logic's runs, set a fault phase of 17 minutes. The loop bench now takes the divider's delay and fb rise time from the model bench's own divider run (about 45 s a corner less). The model and loop benches run the ring curves as two transients, the fast and the slow bands, beside the pump, detector, divider, hold and offset runs, and the model bench runs the logic's cocotb runs beside the noise runs, each in a child process with one ngspice thread. The ring halves follow the same up and down order as the single transient, and every figure stayed within 0.02% (bandwidth_min_mhz at ff 6.67598 against 6.67613). The model bench at ff came down from about 600 s to 270 s of wall time. The next runs took 25.9 minutes of wall time and 130 CPU-minutes (commit fde5e43) and 27.1 minutes and 140 CPU-minutes (commit a1a6386), with every figure as before (README).

The loop bench no longer measures every band across the window. It runs every band at vdd/2 in one short ring transient, lets ``model/search.py`` choose the band from those counts as the logic would, and then runs that band alone at the window's five points. The chosen band must read the same at vdd/2 in both runs within 0.4%. The loop bench also measures the pump at the chosen code only, takes the detector's offset only at the lock voltage, and leaves out the hold run, which the loop never reads. The model bench keeps all 16 curves. In same-day runs (``signoff sim``, 2026-12-23) the loop bench's ring share fell from 210 to 57 s at tt, 151 to 39 s at ss and 298 to 87 s at ff, and the whole bench from 712 to 537 s, 617 to 475 s and 944 to 721 s, about 9 CPU-minutes a CI run. Band, code and every row's verdict are unchanged, and vctrl moved by at most 0.2 mV.

On the repaired design, with the flow on four threads, one run of ``.ci/run`` in a clean clone with an empty HOME took 2544 s of wall time alone on the machine (commit f8134ab, 2026-12-23): 1593 s for the benches and 906 s for the four faults, about 165 and 74 CPU-minutes (README, CI time). The run on the last submission, before the flow's threads, took 3502 s. The repairs raised the model bench to 730 to 1140 s a corner and the loop bench to 900 to 1040 s, and these two now set most of the time.

The model and loop benches now simulate less for the same figures (commit fd14b83). In the ring curves and the swept ring runs, a step that changes vctrl alone waits 300 ps before it counts, where it waited two planned periods (0.6 to 0.9 ns in the slow bands). A step that changes the band keeps its two periods, and the ring bench keeps its own schedule. The divider delay run judges two fb edges from the counters' first load on, where it judged three after a spare period, because every edge after the load reads the same delay within 0.001 ps at tt, ss and ff. At ss the first judged edge is the load itself (8.6 ns). The reset run places the detector's edges from 10 ns after its uic start instead of 30 ns, since the pump's trim loop barely reaches the reset. This takes 12% of the time points out of the model bench's ring curves at tt and ff, 8% out of its swept ring runs at tt, 38% out of the divider run and 36% out of the reset run. The loop bench shares the divider and reset runs and its band's curve.

The figures below come from ``signoff sim signoff/gismon.toml model`` at each corner on 2026-12-23, on commit 877d3bf (before) and fd14b83 (after). The runs before reproduced the CI run of f8134ab to every digit.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - bandwidth_min_mhz
     - 7.6049
     - 7.6142
     - 7.2252
     - 7.2293
     - 7.3595
     - 7.3596
   * - bandwidth_max_mhz
     - 8.7092
     - 8.7442
     - 8.8615
     - 8.8351
     - 10.809
     - 10.804
   * - phase_margin_deg
     - 61.690
     - 61.697
     - 61.413
     - 61.413
     - 61.500
     - 61.500
   * - rj_ps
     - 1.6535
     - 1.6535
     - 1.8674
     - 1.8674
     - 1.2733
     - 1.2735
   * - rj_flicker10_ps
     - 1.9951
     - 1.9939
     - 2.1654
     - 2.1654
     - 1.5406
     - 1.5416
   * - reset_delay_ps
     - 83.988
     - 83.988
     - 110.12
     - 110.10
     - 66.524
     - 66.524
   * - divider_delay_ps
     - 56.681
     - 56.681
     - 73.498
     - 73.497
     - 43.268
     - 43.268
   * - kvco_swept_diff_pct (no row)
     - 1.61
     - 3.05
     - 2.01
     - 2.75
     - 0.97
     - 0.63
   * - model_cpu_s
     - 669
     - 547
     - 505
     - 415
     - 745
     - 642

Every row holds with its margin moved by at most 0.04 MHz. The offsets, the hold, cold_lock_us, monitor_flag_us and the monitor's windows and flags did not move. The largest move, 0.4% in bandwidth_max_mhz at tt, does not come from the shorter settle. It comes from a step that changes the band, whose timing is as before. After band 7 changes to band 8, all four band bits switch, and two periods later the ring still reads up to 0.1% differently depending on its phase at the switch (compare the search's 0.3% at ss in the loop bench notes above). Band 8's slope at rscale 1.2 moved by 1.4% that way. kvco_swept_diff_pct is the difference of two such slopes, so it moves by about a point from run to run. Before the change we checked the shorter settle on the tt transients themselves, by counting each step from 300 ps after it started. Every point of the curves read within 0.011% of its value after two periods.

The loop bench at tt gave phase_error_ps 4.6669 (4.6656 before), step_error_pct 1.551 (1.530), step_ps 205.37, fout_ghz 8.0036, power_mw 3.0946, count_error 0 and sign_ok 1, with band 3 and code 6 as before. It took 586 s of CPU against 814 s, but its unchanged settling and transistor runs also read 26% and 21% less in the second run, so most of that difference is the machine's load. From the time points of its divider and reset runs it saves about 80 s a corner. The pump fault still fails bandwidth_low at 3.785 MHz at tt (the model bench on a copy with tests/faults/pump_mirror_half.patch applied, 549 s of CPU). The model bench took 14 to 18% less CPU at each corner beside its runs before. On the CI figures in the README, and counted twice for the pump fault, that and the loop bench's share come to about 20 CPU-minutes a CI run. We have not run CI on it.

Three other trims were tried and dropped. A 3 ps cap on the slow bands' transient stopped at ff (doc/failures/ring-bench-step.rst). A 2 ps step in the divider run saved about a third of its CPU, but it moved fb's rise time by 4.8%, which the settling run reads. Reset events 2 ns apart moved the reset delay at ss by 0.33%. We did not try fewer curve points, because the model interpolates the five points piece by piece. We did not try three counted periods either, because at ss three planned periods can hold only two cycles.

Lock qualification, the count shadow and whole settings
-------------------------------------------------------

The slip detector declares lock after 256 cycles within 1 of an anchor, and a steady error e moves the slip count by one every 1/e cycles, so any error under 0.78% can pass it once. We kept the 256-cycle lock for entering LOCKED, since a 1024-cycle qualification before LOCKED would put every attempt past the 500-cycle time-out and push the cold start to 9.3 us, or 15.4 us with a retry. Instead the first 1024 cycles of LOCKED still count as part of the attempt. A loss of lock there is a miss, exactly as a time-out is, and the retry goes toward the slip's move since entering LOCKED. An error of 0.2% slips by 2 within 1000 cycles, so the span reaches down to it. Lock, LOCKED and the monitor's first window all start at the same edge as before, so a clean cold start is unchanged (4.68 to 4.70 us at tt and 4.12 to 4.78 us at ff in the logic bench).

The monitor count now comes from a shadow that a capture bit in the control register (bit 3) fills, and both count addresses read the shadow. The control register's other bits are written with it, and a write with start at 0 restarts nothing. A write of P or S is judged on the N that it leaves with the other register as it stands, so P = 6 is refused while S is 0 or 1. Writing P before S reaches every valid setting except those with P = 6, which need S = 2 written first.

Four logic bench cases cover these. ``top_band_short`` scales the tt curves so that band 0's highest point is 0.5% below 8 GHz. The search keeps band 0, lock rises once, the loss within the span steps to band 1, and the sequencer reaches FAIL 7.88 us after reset with lock never high beside ``mon_flag``. ``count_reads_across_window_end`` makes the next window count 30% high and reads the low byte one reference cycle before that window's end and the high byte one cycle after. The windows counted 1024 and 1329, and the reads gave 1024. ``refused_whole_setting`` locks at N = 30 (P = 10, S = 0) and writes P = 6, which is refused with the write error bit and no restart. ``count_read_in_lock`` captures and reads the count in lock and then runs two more windows with no loss of lock, no restart and no flag. The 1% and 0.3% steady-offset cases now inject their error after the first window, once lock has held through the span, and ``cold_start_ff`` runs N = 20, 26 and 32 on the ff blocks. The bench gave 0 failures in 23 cases (``signoff sim signoff/gismon.toml logic --corner tt``, 2026-12-23, commit 935165a, model with the logic in Icarus, 178 s of CPU). With the sequencer and registers of the commit before (cabbbce), the same bench failed exactly the three new cases that check the design: no FAIL within 30 us with the sequencer in LOCKED on band 0, P = 6 taken at S = 0, and a read of 1280 (0x500) across the window's end. ``count_read_in_lock`` passes on both, because no write of the control register ever restarted the sequencer here. The directed Icarus run in ``tests/test_sequence.py`` checks the same rules on a toy oscillator: a 0.5% error in the first locked cycles steps from band 7 to 6 and then 8 and ends in FAIL, and a 1% error after 1100 locked cycles is read back as 1013 or 1014 after a capture.

The model bench's logic rows did not move (``signoff sim signoff/gismon.toml model --corner tt``, 2026-12-23, commit 8ecbed9, model with the logic on blocks measured in the same run): cold_lock_us 4.70 at N = 20, 26 and 32, monitor_flag_us 6.452 (+0.5%, with -0.5% at 5.65 us), 0 false flags and 64 windows. Its monitor run now captures each window's count before reading it. The bench took 1291 s of CPU, 145 s of it in the logic's runs. ``make bist`` at tt read 1024 in both quiet windows and saw every event in order.

The planted fault ``band_search_reversed`` still fails logic_bench, now with 18 of the 23 cases (same command in a copy with the patch applied, 2026-12-23).

The routed logic grew from 1816 to 1955 cells in generic synthesis with the shadow, the qualification flag and the wider write checks. Through the stock flow it met every row (``signoff sim signoff/gismon.toml flow --corner tt``, 2026-12-23, commit 2f9f7c8): setup slack 0.172 ns at the slow corner and 0.499 ns at the fast one, hold slack 0.030 and 0.020 ns, no routing violation and a die of 1253 um^2. The flow now counts max-slew and max-capacitance violations from OpenSTA at each corner, and both counts were 0 at slow and fast. In the same layout at the slow corner the worst pin sat at 187 ps against the 320 ps max_transition and the worst net at 5.8 fF against 23.0 fF (``report_check_types`` without ``-violators``, run once by hand on 6_final.odb). A limit of 20 ps set by hand in that session gave 6970 slew violations, so the count does read the limits. Two rows of our own, max_slew and max_capacitance, hold both counts at 0, and a second run of the flow bench with them (commit 747baae, 1150 s of CPU) gave the same figures with both rows met. The planted fault ``crossing_bound_ns`` still fails setup_slack, at -0.148 ns (flow bench in a copy with the patch applied, 2026-12-23). The flow took 1207 s of CPU and 1286 s of wall time, against the 7 to 7.5 minutes of CPU measured before. The detailed router alone took 797 s over four iterations, while the machine ran a load of 10 to 12 on its eight cores, so part of the rise is the shared machine and part the larger design (508 violations after the router's first pass, against about 410).

Ring flicker in the jitter estimate
-----------------------------------

The jitter estimate used to weight the summed flicker of a ring stage by one cycle mean of Γ. The PMOS devices inject while the stage's output rises and the NMOS devices while it falls, where Γ has the opposite sign, so the two sides cancelled in that mean and the ring's flicker seemed not to matter (doc/failures/noise-flicker-cancellation.rst). The stage's ``.noise`` runs now keep their summary, and each FinFET's flicker at the stage output gets its own effective Γ_dc, the devices adding in power. The devices are typed by their model, not by name, so the estimate follows the ring through any change of its devices. A pytest case checks the fix on a known answer: with Γ = sin 2πx and flicker on opposite halves of the cycle for the two sides, the result must be the sum of both, 2F/π², and not the white floor.

Taken device by device, 45 to 75 times more flicker power reaches the phase than the summed mean let through, and the fixed legs (Npfloor and Nnfloor) give more than 95% of it. The ring's 1/f³ corner is still far below the loop bandwidth (104 kHz at ss, 299 kHz at ff), so the ring's share grows by only 1 to 4% (1.14 to 1.15 ps at ss). With the ring's V-to-I on FinFETs the model bench gives rj_ps of 1.65, 1.87 and 1.27 ps at tt, ss and ff (commit 7731977, 2026-12-23), under the 4 ps row and the 3 ps stretch. The rj_ps column of the model bench results above (1.64, 1.86 and 1.26 ps) comes from the same ring before this change, with the summed stage.

Since the kit's cards carry no noise parameters, the model bench also prints ``rj_flicker10_ps`` with every flicker coefficient of the ring, its bias chain and the pump at ten times BSIM-CMG's default: 1.99, 2.17 and 1.54 ps. The factor is applied to the flicker part that the ``.noise`` summary gives, because BSIM-CMG's flicker PSD is linear in NOIA, NOIB and NOIC together, and one check against cards with those parameters at ten times their defaults agreed to 1e-12. The bias chain's share moves most (1.23 to 1.55 ps at ss), mostly through the standing current's and the V-to-I's triode devices and the PMOS diode. doc/noise.rst has the figures by corner and their runs.

Prescaler headroom and the bias replica
---------------------------------------

A CML latch holds a conducting pair device with its gate at vdd, since the other output carries no current, and its drain one swing below vdd. Its Vds is therefore its Vgs less the swing, and a pair that needs little Vgs for its current sits near Vdsat. Below the pair come the clock switch, driven rail to rail (35 to 55 mV of drop), and the tail. What is left of the supply after the swing, the two Vdsat and the switch drop is shared between the pair's and the tail's margins, and the pair's threshold sets the split: a higher threshold raises the pair's Vgs and takes the same from the tail. The replica holds the swing at 0.357 vdd (237 mV at ss) at any load spread, so the current follows the loads. At ss the nominal 7.8 kOhm loads carry 31 uA, but with the passives against the transistors (rload 0.7) the same swing asks for 57 uA, both Vdsat rise, and the tails become the least.

The latch pairs (sample, hold and modulus pairs) are sram devices at twenty fins, twelve on the half-current Q1 pair, and the tails are rvt at 32 fins (16 on the half tail). The bias replica copies the latch device for device: Rrep as one load, Nrd as one sample device with its gate at vdd, Nrc as the clock switch with its gate at vdd, and Nrt as the tail. Its amplifier is unchanged. The rvt tails hold vbn between 305 and 360 mV at every corner we ran, near the amplifier's mirror node, so the amplifier's systematic offset leaves the replica output within 7 mV of vsr. With the lvt tails at 32 fins vbn fell to 241 mV at ss and the offset added 16 mV of swing. doc/failures/bias-replica-fins.rst has the cause and the attempts.

The held-clock headroom below comes from the divider bench (``signoff sim signoff/gismon.toml divider``, schematic, commit 6e6cd25, 2026-12-23) at ss and ff, and from its held-clock deck alone (``least_headroom`` in benches/divider.py, run from a scratch script with the corner's settings) on the same blocks for the other columns. vbn, the replica's current and its swing come from that deck in every column, and the swing is given against 0.357 vdd.

Model against the whole transistor runs
---------------------------------------

The agreement row in CI compares the edge model with the settling run. That run's oscillator is a cubic fitted to the same ring curve that the model reads, and its detector, pump, filter and bias are the transistors whose currents and offset the model takes from block runs, so the figure mostly checks the model's filter and detector arithmetic. ``make model`` compares the model with the whole transistor run of ``make loop`` instead, where the ring, prescaler and counters are transistors too. It resets the logic, forces the run's band, and once the logic is in ACQUIRE it restarts the model at the run's preset vctrl with the run's first phase error, on the test inputs of ``make cases`` at the same corner.

What the settling run hides
~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the records of the design before the ring's resistor was replaced (``make loop CORNER=ss N=32``, 2026-12-23, commit ac00c48, and ``make loop CORNER=tt N=20``, 2026-12-22, schematic) with the test inputs of 2026-12-22, the model differed from the whole run by 14.2 ps at ss, 6.93% of the 205 ps step, and by 5.4 ps at tt, 2.63%. At ss the model overshot to +21.8 ps and the whole run to +7.6 ps, and at 360 ns the model still read +5.4 ps where the whole run read 0.0 ps. A settling run at ss of 2026-12-23 (the loop bench's deck at the new tolerances, schematic) overshot to +21.4 ps and read +3.1 ps at 360 ns, so it follows the model and not the whole run. The detector, pump, filter and bias are the same transistors in both runs, so the difference lies in the ring and dividers.

We checked the causes that a reviewer would look at first, each on the same records and test inputs:

Resistor spread
---------------

Every ideal resistor on the chip is one kind with one spread (``rscale``, +-20%): the filter's R, the pump's reference resistor, whose current is V/R, and until this change the ring's V-to-I resistor and its standing-current resistor. The bandwidth goes as Icp R Kvco / N. The pump's reference keeps Icp R constant, but Kvco went as 1/R through the V-to-I resistor, so the bandwidth went as 1/R. The model's passive sweep moved the filter and the pump with R and kept the ring's slope from the corner's own resistor, which hid it. On the signed-off design the model bench at ss with rscale 0.8 (the passives crossing) read bandwidth_max 12.40 MHz, over the 12 MHz row, while the CI sweep at ss read 9.50 MHz, and at ff with rscale 1.2 it read 5.70 MHz.

There were three ways to take R out of Icp R Kvco: a pump reference that does not follow R, a ring whose slope does not follow R, or a Kvco measurement during the band search that sets the pump code. We took the resistors out of the ring. Icp R then stays constant through the pump's reference as before, and R no longer reaches Kvco at all. The ring's curves no longer depend on rscale either, so the model's sweep needs only a short check run of the chosen bands at each swept R and no full set of curves. A pump reference without R would have left every curve, and so the band that the search picks, moving with the resistor, and the sweep would have needed all 16 curves again at each R of every corner. That cost would come back three times over in CI, because the pump fault reruns the model bench at every corner. A Kvco measurement at start-up would have added two counts at two hold voltages to every cold start and a code calculation to the logic.

The ring's bias branch is now all FinFETs:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - ff
     - ss, passives 0.8/0.9/0.7
     - ss, -40 C
     - ff, 125 C, 0.665 V
   * - headroom_mv
     - 57.2
     - 107.4
     - 16.1
     - 97.5
     - 52.7
   * - least device
     - hold pair
     - hold pair
     - modulus tail
     - modulus tail
     - hold pair
   * - vbn (mV)
     - 309
     - 357
     - 346
     - 361
     - 305
   * - replica current (uA)
     - 31.2
     - 62.7
     - 56.6
     - 30.3
     - 58.1
   * - swing against 0.357 vdd (mV)
     - +5.6
     - +1.0
     - +0.3
     - -1.0
     - +6.6

The divider still counts all 13 ratios at 8.8 GHz at ss and at 10 GHz at ff, and the headroom row holds at both. The divider bench took 994 s of CPU at ss and 984 s at ff on a machine shared with other runs, where the same bench on the blocks before the change took 969 s at ss. The clock switches and the modulus stack keep their sizes, so the splitter's load is unchanged, and the ring bench at tt (``signoff sim signoff/gismon.toml ring --corner tt``, commit 6791006) meets every row with fmin 3.358 GHz, fmax 11.62 GHz, overlap 10.08%, kvco_ratio 1.059 and floor 3.197 GHz, within 0.01 of the CI run (497 s of CPU, loaded machine).

At the ss passive crossing the divider bench itself (``benches/crossings.py``'s run of the 8.8 GHz case, ``signoff sim`` at ss with ``--at rscale=0.8 --at cscale=0.9 --at rload=0.7``, commit 6791006) counts all 13 ratios and reads 16.1 mV, where the blocks before the change read -25.0 mV (914 s of CPU). The crossings script now judges headroom_mv against 0 mV as well as the ratios.

``make divider-mismatch SEEDS=8`` on the new blocks divides every ratio at every seed at both corners (schematic, 2026-12-23, blocks of commit 6791006, JOBS=3 at ss and 2 at ff, records in doc/runs). With mismatch the least headroom is 22.8 to 45.8 mV at ss and 50.8 to 91.2 mV at ff, where the blocks before the change read -37.8 to -10.2 mV at ss and -19.1 to 19.5 mV at ff. Each seed's ratios are in the records.

   * - Candidate
     - What we found
   * - static offset taken at another vctrl or code
     - The pump's up and down currents of code 6 differ by 63 to 73 nA between 0.244 and 0.421 V at ss. Over the 110 ps reset overlap that moves the offset by under 0.1 ps across the window.
   * - pump output resistance
     - The model reads each pulse's current from the table at its vctrl, which holds the output resistance.
   * - divider delay
     - 67 ps at ss, a fixed delay that costs 0.2 degrees at the crossover. It shifts no settled value.
   * - detector dead zone
     - None. Both states stay on for the 110 ps reset overlap.
   * - ring curve against the transistor ring
     - The ring bench's curve agrees with a static ring run within 0.02%. Band 1 at 0.30672 V read 8.0009 GHz held for 12 ns, 8.0012 GHz and 8.0009 GHz stepped up and down in the bench's order, and the cubic gives 8.0003 GHz. Over 60 ns at 0.30556 V the bank's floating switch nodes drifted by 10 mV while the frequency stayed within 7.9938 to 7.9941 GHz.
   * - ring in the loop at its lock point
     - The whole run did not settle at its preset. It started at 0.30648 V and its last ten cycles sat at a mean vctrl of 0.30556 V with fout 8.00009 GHz, where the test inputs' curve gives 7.9959 GHz. The transistor ring in the locked loop therefore ran 0.053% fast of its curve (0.014% at tt), and the preset gave the loop a frequency step as well as the phase step. The charge balance agrees. The errors summed to -1117 ps over the 90 cycles, and with the pump's 39 uA and the filter's 34.3 pF that is -1.3 mV for a static offset of +0.95 ps, or -0.9 mV for -4 ps, against the -0.92 mV that vctrl moved.

A fit of the model to the ss record with two free numbers, a ring error and a static offset, reaches 1.5 ps at a ring error of 0.04% and an offset of -4 ps, against the +0.95 ps that the open-loop charge method gives. The ring error alone, set from the lock point (0.053%), reaches 4.9 ps, and the offset alone, at -8 ps, 4.3 ps. The records cannot separate the two better than that. Both are quantities of the locked transistor loop that no block run measures.

We have not found what moves the ring. With the pump idle, the ring in the whole synthesizer runs slow of the bench curve, not fast: with the detector held clear for 14 ns at 0.3060 V it read 7.9918 GHz against 7.9966 GHz from the static ring (-0.06%), and the opening of the loop bench's transistor run at ss points the same way (+0.045% on the fitted curve, read while the ring's own start jump still held vctrl about 1.9 mV high, worth +0.14%). In lock it runs 0.053% fast. The prescaler and counters divide in both cases, so the pump's activity or the vctrl ripple in lock (0.37 mV at the reference rate at tt in the first loop) is the next place to look, with the open-loop charge method run beside a running ring and prescaler for the offset.

Mend
~~~~

The model now takes the ring's share off its curve as a parameter of ``Loop``, ``start_count`` and ``phase_step`` (``error``, the same scale that ``set_error`` sets later in a run), and ``edge.lock_error`` gives that share from a lock point. ``make model`` reads the lock point from the record (``vctrl_v`` and ``fout_ghz`` over the last ten cycles), runs the model's ring that share off its curve from the start, and prints the figure on the curve as measured beside it. The share is a property of the ring at the lock point, which the run settles to whatever its step response looks like, and not a fit to the response. The static offset is left as the block runs measure it. On the same records the mend gives:

   * - Device
     - Size (slvt)
     - Role
   * - Nvi
     - 256 fins, 40 nm
     - V-to-I input, gate on vctrl, unchanged
   * - Ndeg
     - 7 fins, 110 nm, gate at vdd
     - source degeneration in triode, about 1.7 kOhm at tt, as the resistor it replaces
   * - Ndio
     - 9 fins, 100 nm, diode-connected
     - beside Ndeg, conducts from about 0.15 V on vi and straightens Ndeg's bend at the top of the window
   * - Nstand
     - 16 fins, 40 nm
     - standing current, unchanged
   * - Nsdeg
     - 2 fins, 100 nm, gate at vdd
     - the standing current's degeneration in place of 6 kOhm, about 45 uA at tt

A triode device alone bends over as vi rises, because its Vds reaches 0.3 V of a 0.5 V overdrive at the top of the window. A DC sweep gave half the slope at the top that it gave at the bottom. The diode-connected device conducts only near its threshold, so it adds slope where the triode device loses it, and the V-to-I's current slope stays within 1.25 of its least value at tt, ss and ff. The long channels keep the devices' flicker down. Nsdeg is of the same kind as Ndeg, so the standing current keeps its share of the tail current over the corners.

The price is the spread. A triode FinFET's conductance moves with temperature and supply far more than the ideal resistor moved with rscale: 0.64 times its tt value at ss and 1.47 times at ff, where the resistor gave 1/1.2 and 1/0.8 (DC runs, schematic). Every slope of the ring is now lower at ss and higher at ff. The overlap at ss and the Kvco at ff then pull the sizes in opposite directions, and the sizes above balance the two (doc/failures/ring-vi-fet-spread.rst).

Ring bench figures (``signoff sim signoff/gismon.toml ring``, schematic, 2026-12-23, ring of commit dae318a; the crossings with ``--at``). The resistor ring's figures are in brackets, at the corners from the CI run of commit 4e52e0f (README) and at the crossings from the first loop's runs (Crossing corners).

.. list-table::
   :header-rows: 1

   * - Figure (row)
     - tt
     - ss
     - ff
     - ss, -40 C
     - ff, 125 C, 0.665 V
   * - fmin_ghz (coverage_low, at most 5.0)
     - 3.275 (3.358)
     - 2.272 (2.409)
     - 4.603 (4.657)
     - 2.582 (2.63)
     - 3.738 (3.93)
   * - fmax_ghz (coverage_high, at least 8.0)
     - 11.23 (11.62)
     - 8.797 (9.489)
     - 13.43 (13.49)
     - 10.82 (11.10)
     - 10.34 (10.98)
   * - overlap_pct (band_overlap, at least 5)
     - 8.40 (10.09)
     - 7.03 (10.84)
     - 11.01 (10.41)
     - 7.32 (8.6)
     - 8.06 (10.1)
   * - kvco_ratio (kvco_even, at most 1.2)
     - 1.086
     - 1.056
     - 1.112
     - 1.312, missed
     - 1.087
   * - kvco_max_ghz_per_v (plan: at most 7)
     - 5.82 (6.26)
     - 4.51 (5.91)
     - 6.77 (6.41)
     - 6.67
     - 5.30
   * - floor_ghz (ring_floor, at least 1)
     - 3.098 (3.197)
     - 2.083 (2.199)
     - 4.448 (4.530)
     - 2.495 (2.56)
     - 3.440 (3.60)
   * - ring_cpu_s
     - 540
     - 418
     - 791
     - 431
     - 429

kvco_ratio now also holds the flattest segment (below), so its old figures (1.058, 1.053 and 1.061) are not comparable. The least overlap is between bands 0 and 1 at every corner. The CPU figures are about twice those of the signed-off design's runs because the machine ran about twelve other simulations beside them. A run of the resistor ring's bench at tt on the same machine that morning took 549 s.

At the slow and cold crossing band 0 flattens at the top of the window (segments of 6.44, 6.38, 5.22 and 4.25 GHz/V against a mean of 5.57), so kvco_ratio reads 1.312 and misses its 1.2. The steepest-slope figure would have read 1.156 and passed. Nvi and the PMOS diode run out of headroom there, with a cold threshold and 0.665 V. The crossing is run once outside CI and this case is not mended yet, so it is listed as open. Every other ring row holds at both crossings.

The power at 8 GHz fell from 2.55 to 2.31 mW at tt because the tails carry less current at the bottom of the window.

Model's sweep
~~~~~~~~~~~~~

The sweep now moves every resistor together. For each R of the sweep other than the corner's own, the model bench runs the bands that the channels choose at that rscale, at the two window points around each channel's lock voltage (the ends of the measured piece that holds it), in one short transient beside the noise runs (19 steps, 105 to 121 s of CPU a scale at tt). ``model.linear`` takes each channel's lock voltage and Kvco at that R from that run, and the pump current at that lock voltage scaled by rscale/R, since the pump's reference follows R. A missing run or a run whose points do not reach the channel fails the bench.

The bench prints ``kvco_swept_diff_pct``, the largest difference between the slope at the swept R and the corner's own slope, with no row. It reads 1.64% at tt, 2.09% at ss and 0.94% at ff. That is the ring bench's repeatability rather than the resistor. At tt the runs at rscale 0.8 and 1.2 agree within 0.003% in frequency, while both differ from the corner's full curves by up to 0.1% at a point (band 8 at 0.425 V, which the full sweep reaches soon after all four band bits change), and 0.1% is 1.6% of a 75 mV piece's slope. A ring whose slope followed R would read 25% at R -20% (pytest case in tests/test_linear.py).

Model bench figures with the corrected sweep (model with schematic block runs, 2026-12-23, commit 6775b93 for the sweep and dae318a for the ring and table; the crossings with ``--at``). The signed-off design's figures at the crossings, from the same bench with the old sweep, are in brackets.

.. list-table::
   :header-rows: 1

   * - Seed
     - ss, 8.8 GHz: ratios, headroom_mv (device)
     - ff, 10 GHz: ratios, headroom_mv (device)
   * - 1
     - 13, 22.8 (xm2.nhn)
     - 13, 50.8 (xm2.nhn)
   * - 2
     - 13, 45.4 (xs1.nsn)
     - 13, 88.2 (xs1.nsn)
   * - 3
     - 13, 25.1 (xm1.nhn)
     - 13, 60.0 (xm1.nhn)
   * - 4
     - 13, 45.8 (xs2.nhn)
     - 13, 90.3 (xm1.nsp)
   * - 5
     - 13, 27.0 (xs2.nhn)
     - 13, 56.1 (xs2.nsn)
   * - 6
     - 13, 43.9 (xs2.nhp)
     - 13, 91.2 (xs2.nhp)
   * - 7
     - 13, 43.4 (xs2.nhp)
     - 13, 88.1 (xs2.nhp)
   * - 8
     - 13, 40.4 (xm2.nhn)
     - 13, 83.3 (xm2.nhn)

The two runs took 4327 s of CPU at ss and 3785 s at ff, 430 to 560 s a seed against 190 s in the records before the change. Most of that is the shared machine, since the nominal divider bench took about the same CPU before and after the change (969 and 994 s at ss) under a similar load.

The planted ``modulus_inverted`` fault swaps mcp and mcn at the modulus switches of cml_latch_mc. Its patch was remade on the new file and applied to a scratch copy of the tree at commit 9d3961c, where the divider bench at ss counts 0 of 13 ratios (N = 20 gives 22, N = 29 gives 34, as 4P - S, and N = 31 and 32 give no whole period), with the headroom unchanged at 57.5 mV (985 s of CPU).

Two runs were not made on the new blocks: the loop bench at tt, and seven of the eight divider crossings (the 10 GHz case at every crossing, and the 8.8 GHz case at ss -40 C, ff 125 C 0.665 V and the ff passive crossing). The pump's reference half of the bias is unchanged, and the prescaler's current is unchanged because the replica sets it from the same swing and loads. The spur bench loaded vbn with 10 fF for the prescaler's tail gates, an estimate made for the 88 tail fins of the blocks before. There are now 176, and the estimate is now 20 fF (commit a4aa183), beside the bias block's own 100 fF on vbn.

   * - Record
     - Ring error from the lock point
     - Largest difference, curve as measured
     - Largest difference, with the ring error
     - Edges compared
   * - ss, N = 32, step 205.06 ps
     - +0.0533%
     - 14.21 ps (6.93%)
     - 4.87 ps (2.37%)
     - 90
   * - tt, N = 20, step 205.07 ps
     - +0.0141%
     - 5.40 ps (2.63%)
     - 2.56 ps (1.25%)
     - 90

These are ``make model`` runs (model with the logic in Icarus) on 2026-12-23 at commit 32c4a48, in a copy whose pump table, RTL table and test inputs were those of commit cabbbce, the design that the two records ran on.

Bandwidth at the passive crossings
----------------------------------

The model bench was run once at each passive crossing on the FinFET ring (``signoff sim signoff/gismon.toml model --corner ss --at rscale=0.8`` and ``--corner ff --at rscale=1.2``, ring and pump table of commit dae318a, 2026-12-23, model with schematic block runs on a shared machine). At ss with R −20% the bandwidth spans 7.17 to 8.83 MHz with 61.4 degrees and rj_ps 1.93 ps (1191 s of CPU), against 12.40 MHz on the resistor ring. At ff with R +20% it spans 8.91 to 10.80 MHz with 61.9 degrees and rj_ps 1.13 ps (1651 s of CPU). Both hold the 5 to 12 MHz rows and 55 degrees. The ff crossing read higher than the ff corner's own sweep, 7.31 to 8.80 MHz at the time; the pump's current is the cause (below), and the sweep now runs the pump at the swept R. It is the smaller margin (1.2 MHz) and should be looked at again before the fractional mode uses a lower pump code. The model bench at ss −40 °C and ff 125 °C 0.665 V is under Model bench at the temperature crossings below.

   * - Run
     - bandwidth_min_mhz
     - bandwidth_max_mhz
     - phase_margin_deg
     - rj_ps
     - kvco_swept_diff_pct
   * - tt
     - 7.59
     - 8.70
     - 61.7
     - 1.64
     - 1.64
   * - ss
     - 7.25
     - 8.87
     - 61.4
     - 1.86
     - 2.09
   * - ff
     - 7.31
     - 8.80
     - 61.5
     - 1.26
     - 0.94
   * - ss, rscale 0.8
     - 7.17 (10.66)
     - 8.83 (12.40)
     - 61.4
     - 1.93 (2.25)
     - 2.30
   * - ff, rscale 1.2
     - 8.91 (5.70)
     - 10.80 (6.31)
     - 61.9
     - 1.13 (1.20)
     - 0.91
   * - ss, -40 C
     - not run (6.89)
     - not run (8.69)
     - not run
     - not run (1.85)
     - not run
   * - ff, 125 C, 0.665 V
     - not run (7.17)
     - not run (7.71)
     - not run
     - not run (1.82)
     - not run

The model bench was not run at the two temperature crossings on the new ring, so those rows carry the old figures only. Every bandwidth and phase margin row holds at the three corners and at both passive crossings. At ss with rscale 0.8 the bandwidth is now 7.17 to 8.83 MHz, close to the 7.25 to 8.87 MHz of the CI sweep at ss, where the resistor ring gave 12.40 MHz against 9.50 MHz.

The crossing at ff with rscale 1.2 does not agree as well with the CI sweep at ff (8.91 to 10.80 MHz against 7.31 to 8.80 MHz). The ring is not the cause: its slopes at rscale 0.8 agree with its own within 0.9%. The pump is. The sweep scales the pump's current by rscale/R, as a V/R reference would, and that holds at ss (code 7 gives 68.60 uA at rscale 0.8 and 45.97 uA at 1.2, a ratio of 0.670 against 0.667), but not at ff, where the same code gives 75.22 uA at rscale 0.8 and 60.14 uA at 1.2, a ratio of 0.800 (the model bench's pump runs at 0.367 V). At ff with large R the bias block's reference current sits about 20% above V/R, as the bias crossing in Crossing corners also shows (8.53 uA). The row keeps 1.2 MHz of margin there, but the CI sweep at ff understates the bandwidth at R +20% by about 20%. The model bench now measures the pump at the channels' codes at each swept rscale in the same background run as the ring's runs at that scale (about 12 s of CPU a scale), and the sweep takes the pump's current from that run (doc/failures/sweep-pump-v-over-r.rst). With it the model bench at ff gives 7.36 to 10.81 MHz and 61.5 degrees (``signoff sim signoff/gismon.toml model --corner ff``, commit 392f651, 2026-12-23, model with schematic block runs), which agrees with the crossing's 10.80 MHz. A bias reference that follows V/R at ff would close the gap in the design itself; that is not done.

Evenness of the tuning slope
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``kvco_ratio`` was the steepest local slope of a band over the band's mean inside the window, so a curve that flattened somewhere passed. It is now the larger of the steepest slope over the mean and the mean over the flattest slope (``benches/ring.evenness``), and a segment that is flat or falls fails the bench. A band with slopes 2, 2, 2 and 1 reads 1.75 where it read 1.14 before. On the new ring the worst band is band 0 at tt (1.086, its steepest segment) and at ff (1.112, where its third segment, 5.64 GHz/V against a mean of 6.27, is the flattest and the old figure would have read 1.080).

The spur bench and the loop bench have not been run on the FinFET ring yet, so their rows are shown here only on the resistor ring.

Loop bench on the merged ring and bias
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the FinFET V-to-I ring, its pump table and the prescaler's new bias replica, the loop bench met every loop row at tt, ss and ff (``python3 benches/model.py --loop`` in each corner's signoff environment, commit 0b40e2a, 2026-12-23, schematic and model; run outside signoff's time-out, doc/failures/loop-bench-time-out.rst):

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling run: phase_error_ps, step_ps, static offset, vctrl started low by
     - Transistor run: fout_ghz, power_mw, count_error, sign_ok, mean error seen
     - step_error_pct (model against the settling run)
     - CPU: settling, transistor, whole bench
   * - tt
     - 4.66, 205.4, +3.95 ps, 4.37 mV
     - 8.00355, 3.09, 0, 1, +16.8 ps
     - 1.53
     - 460 s, 409 s, 1423 s
   * - ss
     - 5.57, 204.5, +4.86 ps, 3.20 mV
     - 8.00463, 2.04, 0, 1, +14.3 ps
     - 1.76
     - 449 s, 383 s, 1337 s
   * - ff
     - 1.41, 205.6, +1.07 ps, 5.43 mV
     - 8.00275, 4.62, 0, 1, +18.4 ps
     - 2.35
     - 478 s, 394 s, 1534 s

The machine ran two to three times slower than in CI, so the CPU figures are high. With the start corrected, the transistor ring read -0.021%, +0.005% and -0.037% of the fitted curve with the pump idle at tt, ss and ff, so the sign check had 14 to 18 ps of mean error to judge. The cubic fit of the new ring's curve leaves 4.8 MHz at tt and 11.2 MHz at ff (0.3 MHz on the old ring), which the settling run carries.

The whole runs of ``make loop`` at tt (N = 20), ss and ff (N = 32) on commit 576e5ec, the same design, were started at 09:05 UTC. They were paused while the loop benches ran and then stopped on the bench runner's own one-hour wall time-out for a single ngspice run (``ngspice ran past 3600 s``), so they left no record and ``make model`` against the merged design is still to be run. They need an unloaded machine, or a longer time-out for the whole run in ``benches/loop.py``.

Model bench at the temperature crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench was run once at each temperature crossing on the FinFET ring, the new bias replica and the sweep that runs the pump at the swept R (``signoff sim signoff/gismon.toml model --corner ss --at temp=-40 --at vdd=0.665`` and ``--corner ff --at temp=125 --at vdd=0.665``, commit 3b6c394 at ss and 392f651 at ff, 2026-12-23, model with schematic block runs, on a machine shared with three whole runs). Every row the bench prints held at both:

.. list-table::
   :header-rows: 1

   * - Crossing
     - bandwidth min / max, MHz
     - phase margin
     - rj_ps / rj_flicker10_ps
     - cold_lock_us, monitor_flag_us, false flags, windows
     - CPU
   * - ss, 0.665 V, −40 °C
     - 8.16 / 10.82
     - 61.9°
     - 1.70 / 2.00
     - 4.70, 6.452, 0, 64
     - 1153 s
   * - ff, 0.665 V, 125 °C
     - 7.41 / 8.45
     - 61.5°
     - 1.78 / 1.98
     - 4.70, 6.452, 0, 64
     - 1165 s

The widest loop at ss −40 °C (N = 26, band 4, R +20%, C +10%) sits 1.2 MHz under the 12 MHz row, the same margin as the ff passive crossing. The ring's uneven band 0 at ss −40 °C (kvco_ratio 1.312, Resistor spread above) does not reach these rows, since no channel at that crossing locks in band 0.

The first run at ss −40 °C stopped in the noise runs: the pump's noise deck found no operating point (gmin and source stepping both stopped on the bias block's vsr). Its deck carried the noise bench's 1 TOhm shunt on every node, which the held ring decks need at ss and ff. Without the shunt the same deck finds the operating point at the crossing, and at tt, ss and ff it gives the CI run's UP and DN currents within 0.02%, so the pump's deck now runs without it (commit 3b6c394).

Whole runs of the repaired design
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make loop`` locked at tt (N = 20), ss and ff (N = 32) on commit a4aa183 (2026-12-23, schematic, every block on transistors, three runs at once in the project's working tree). The whole run's ngspice run now may take seven hours of wall time (``WHOLE_TIMEOUT`` in benches/loop.py) inside the loop_whole bench's 480 minutes, so a loaded machine slows it rather than stopping it.

.. list-table::
   :header-rows: 1

   * - Corner, N
     - preset: band, code
     - phase_error_ps, fout_ghz, power_mw
     - make model: with the ring's share, plain (% of the step)
     - CPU of the whole run
   * - tt, 20
     - 9, 6
     - 3.02, 5.0001, 3.07
     - 1.43, 10.59
     - 5441 s
   * - ss, 32
     - 0, 7
     - 0.48, 8.00005, 2.04
     - 1.91, 14.47
     - 5482 s
   * - ff, 32
     - 6, 6
     - 1.07, 8.0001, 4.61
     - 1.98, 11.24
     - 5501 s

The ``make model`` figures come from commit 31cf48b on the test inputs of make cases on the repaired design. The plain figure is now larger than on the resistor ring (6.93% at ss) because the whole run's ring settles 0.08 to 0.11% off the test inputs' curve (0.05% before), so the model alone locks at a different vctrl and its step settles differently. Every figure is under the agreement row's 20%. Each whole run takes about 90 CPU-minutes, nearly twice the 48 of the resistor ring's runs; we have not traced which block costs the extra time.

Fractional sequence in the divider bench
----------------------------------------

In fractional mode the counters get a new N[k] every fb cycle, so the divider bench runs 32 cycles of the modulator's own sequence after its integer ratios, in the same transient. ``tb/frac_sequence.py`` compiles ``rtl/modulator.sv`` with ``tb/frac_sequence_tb.sv`` in Icarus at every run, clears the modulator on each of three fixed words as the fb domain does on a new bundle, and runs each for 32768 cycles with dither on. It then takes the first window of each segment below in which N changes every cycle, joined to the one before where N changes too. N = 16 comes only as 19 19 23 16 23 19 19 (doc/failures/frac-sequence-n16.rst), so its window is five cycles long.

.. list-table::
   :header-rows: 1

   * - Segment
     - Word
     - Cycles
     - Must hold
   * - N = 20 at the deepest accepted spread (depth 163)
     - 19.900635
     - 5
     - N = 16 (P = 5)
   * - the same run
     - 19.900635
     - 11
     - N = 17
   * - 25.5 + 2^-8
     - 25.503906
     - 4
     - P = 8
   * - 32 - 2^-8
     - 31.996094
     - 12
     - N = 35 (P = 11)

The bench fails if the joined sequence misses N = 16 or 35, any P from 5 to 11, or a change of N at some step. On the committed RTL it reads 19 23 16 23 19 20 21 17 23 18 21 19 20 21 19 20 25 27 24 26 34 30 33 31 33 32 31 33 31 34 29 35, which is 807 input periods.

P and S are driven as the logic drives them, from fb's falling edge. An adc_bridge senses fb at 0.4 and 0.6 vdd, a d_state steps on its fall, and dac_bridges with 20 ps edges drive the pins behind 1 kOhm. The pins cross vdd/2 355 ps after fb falls through vdd/2 at tt and ss and 180 ps at ff (``LAUNCHES`` in benches/divider.py), the routed logic's fb to P and S delay rounded up (doc/logic.rst), and the bench prints the delay it measured. The integer ratios are driven the same way, where they used to step 12 input periods after fb rose. We drive the pins with XSPICE rather than a PWL because fb's edges are known only as the run goes. A seventh output of the d_state marks the sequence's states.

Each fb period is counted in input cycles between fb's rising edges and judged against the pins at its first edge, which the fall before it set. ``frac_periods_wrong`` (``_fast`` at 10 GHz) counts the marked periods that do not divide by their own N[k] or carry another N, every period of the 32 that never came, and any marked period past them, so a run that stops short fails with the number of periods it missed.

.. list-table::
   :header-rows: 1

   * - Corner, input
     - frac_periods_wrong
     - ratios_correct
     - headroom_mv
     - launch measured
     - CPU, with the bench before the sequence
   * - ss, 8.8 GHz
     - 0
     - 13
     - 57.23
     - 79.3 to 80.2 ps
     - 720 s, 462 s
   * - ff, 10 GHz
     - 0
     - 13
     - 107.43
     - 78.9 to 79.7 ps
     - 709 s, 423 s

The figures come from ``signoff sim signoff/gismon.toml divider --corner ss`` and ``--corner ff`` (schematic, commit 1e83c43, 2026-12-23), two at once on the shared machine. The bench before the sequence (commit 877d3bf) was run the same way an hour earlier, so the sequence adds about 258 s of CPU at ss and 286 s at ff. The planted modulus fault was not run on this bench.

The bench's two runs are plain ngspice decks: ``benches/divider_count.cir`` counts every integer ratio and then the sequence in one transient, and ``benches/divider_headroom.cir`` holds the clock and prints ``headroom_mv`` with the device and the held state that set it. Both include ``benches/divider_chain.spice`` (splitter, prescaler, converter, bias and the loads) and place the counters on the P and S pins after it. The blocks bench's divider delay run includes the same file with the pins on the rails. benches/divider.py writes each run's state file into the run folder, passes the input frequency, the launch delay and the number of input cycles as ``ngspice -D``, and counts the fb periods from ``divider_count.dat``. Each deck can therefore be run with ngspice alone in the bench's run folder. For a mismatch seed, benches/divider_mismatch.py writes a cells.spice that defines the seed's prescaler and cml2cmos ahead of the blocks' own. ngspice keeps the first definition of a subcircuit, and the run fails unless its log shows that the later ones were ignored.

The decks drive the input from a pulse source. The PWL that the bench wrote before had its corners rounded to six significant digits, which is up to 0.5 ps late in the count run, so the launch and the headroom moved slightly. Both columns come from ``signoff sim signoff/gismon.toml divider --corner ss`` (schematic, 2026-12-25), run one after the other beside a CI run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Deck composed in Python (commit adb581b)
     - Decks in benches/
   * - ratios_correct
     - 13
     - 13
   * - frac_periods_wrong
     - 0
     - 0
   * - headroom_mv
     - 57.228316
     - 57.228319
   * - launch measured
     - 354.24 to 356.21 ps
     - 354.25 to 356.17 ps
   * - Newton iterations, count and headroom runs
     - 367575 and 18078
     - 367321 and 18079
   * - divider_cpu_s
     - 452.9 s
     - 465.3 s

The iterations fell by 0.07%, so the higher CPU comes from the machine's load. A run of the decks made before the counters were moved out of the chain file took 437.1 s and printed the same figures. The blocks bench's divider delay (``python3 benches/blocks.py divider`` with the ss run's corner files, schematic) reads 73.4972 ps on both trees, and its other figures print the same apart from the spread (0.45918 fs against 0.459194 fs). Seed 1 of the mismatch bench on the decks (``DIVIDER_SEEDS=1 signoff sim signoff/gismon.toml divider_mismatch --corner ss``, schematic, 2026-12-25) divides all 13 ratios and reads 22.7602 mV on xprescaler.xm2.nhn in held state 4, as its record in doc/runs/divider_mismatch_ss.json does.

Frac bench
----------

The frac bench (``benches/frac.py``, bench ``frac`` at every corner) measures its own blocks and runs the fractional rows. The pump fault reruns only the model bench, so the frac bench runs once a corner. It reuses the model bench's and the spur bench's routines by import.

Its blocks are those of a loop preset. Every band runs at vdd/2 in one ring transient, the search chooses a band for each N from 20 to 32 in steps of 0.5, and only the chosen bands (3 to 9 at tt) are run across the window. The pump is run at every code of the table, and the reset delay, the divider delay and each code's static offset at vdd/2 come from the blocks bench's and spur bench's routines. The fractional rows take the fractional table, which the logic drives while the modulator runs (each band's integer code less one, registers 0x15 to 0x1C), and the pump and the offsets are run at both tables' codes, since the cold start passes through the integer table's codes too. With the integer table the sampler's hold took the bandwidth to 12.10 MHz at ff (R +20%, C −10%, 55% duty, N = 30, band 7), over the 12 MHz row, and one pump unit less brings it to 9.73 MHz.

Bandwidth and phase margin come from the model bench's sweep (``model/linear.py``) over the 25 fractional channels, each at its own band and local Kvco, with R ±20% and C ±10% and the ring and pump run again at the swept R.

The pump's charge curve is the spur bench's open-loop charge method, taken at each channel's own band, code and lock voltage. The channels are grouped into points: a channel joins an earlier one on the same band and code whose lock voltage lies within 5 mV of its own, and the point's curves are measured at the first channel's lock. At tt this gives three points, listed below. Every run is in fractional mode: frac is high, so the detector stretches DN and the sampler holds the pump's charge while ref is high, at the band's own code on the detector's replica line, with ref at 45% duty at ss and 50% elsewhere. Two cycles are run at each of 9 offsets (fb edge less ref edge) of 3 output periods plus 0, ±0.15, ±0.5, ±1.5 and ±2.8 periods, alternating so that vctrl stays near lock, and the second cycle's charge into the filter and the hold capacitor is kept. The curve's zero is near the stretch, and its ends reach past the modulator's wander of two periods; the edge runs stay within about 90 to 640 ps. The sides of a curve (its UP and DN slopes and the kink) are now taken about the zero crossing, where both are UP pulses, so the kink measures the curve's bend at lock.

.. list-table::
   :header-rows: 1

   * - Point at tt
     - Band, code
     - vctrl (V)
     - Channels
   * - jitter point
     - 3, 6
     - 0.298
     - the jitter run (N = 31.5 + 2^-9), N = 31 + 0.5 + 2^-8
   * - spur point
     - 4, 6
     - 0.419
     - N = 31 plus 2^-6, 2^-8, 2^-10, 2^-12 and 2^-14
   * - near 8 GHz
     - 3, 6
     - 0.323
     - N = 31 plus 1 − 2^-8 and 1 − 2^-12

Seeds 1 to 20 draw their threshold offsets as in the spur bench (vt_sigma from the corner) and are screened once, at the point near 8 GHz, at 3 output periods and 1.2 periods either side only. The worst seed is the one whose three points stand furthest from their own least-squares line, which for three points is the middle point's distance from the chord of the outer two. A kink between the UP side (fb lagging) and the DN side moves that point by about 75 ps times the step in slope, and that step is what folds the modulator's noise. The point at 0 ps also sits in the steep middle of the curve (about 52 uA within ±15 ps against 48 uA outside at tt), which it weighs by the seed's own zero offset. The worst seed then gets the whole curve at every point, from the screen's operating point where it was screened and from its own elsewhere. Each point's nominal curve is whole as well. The charge runs go to four processes, which take them one at a time from a shared count, and so do the edge runs.

The edge model (``model/fractional.py``, on ``model/edge.py``) runs on a measured curve as follows. The pump carries the curve's least-squares slope on both sides and no static offset, and what the curve holds beyond that line, taken at each cycle's offset, goes onto C2 when the detector clears. N[k] comes from ``model/mash.py`` with dither on, and a new N is set at each fb edge for the count under way. The oscillator's excess phase over the mean N is sampled at every reference edge. Each run drops 2048 cycles and keeps 2^15 (131 µs, 7.6 kHz bins). Every channel runs on its own point's nominal and worst-seed curves, at its own band and lock.

- frac_jitter_ps is the worst of the four passive cases (R ±20%, C ±10%). In each case the random sources (``model/noise.py`` on the bench's own noise runs at N = 31.5 + 2^-9) are added in power to the edge run's rms jitter from 10 kHz to 100 MHz at that case, on the worse of the nominal and the worst seed's curve. A case's edge run takes the filter's R, C1 and C2 at that case, the ring's curve from its run at that R (carried on straight past the run's ends), and the charge curve scaled by the pump's current at that R over its current at the corner's own R, since the pump's reference current follows R. The bench prints each case and names the worst, with its random and edge parts as frac_jitter_random_ps and frac_jitter_edge_ps. The random part keeps the ring's slope at the corner's own R, as the model bench's estimate does. These eight runs share the edge runs' four processes.
- frac_edge_ps, frac_quantization_ps and frac_folding_ps stay at the corner's own passives. The worse curve's run there is repeated on its straight line with the same sequence, which gives the quantization alone (frac_quantization_ps) and, less it in power, the folding. The linear formula (2π)²/(12 fref)·|2 sin(πf/fref)|⁴·|H|² is printed beside it as frac_quantization_linear_ps.
- frac_spur_dbc is the largest tone from 10 kHz to 100 MHz of the whole output phase, at N = 31 plus 2^-6, 2^-8, 2^-10, 2^-12, 2^-14, 0.5 + 2^-8, 1 − 2^-8 and 1 − 2^-12, on both curves of each channel's point.

The tones of a fraction word F (the 24 bits below N's integer part) lie at k·fref·gcd(F, 2^24)/2^24, so their period is 2^24/gcd(F, 2^24) reference cycles: 64 for 2^-6, 16384 for 2^-14 (15.3 kHz). A record of 2^15 cycles holds two or more whole periods of every channel above, and ``fraction_tones()`` in ``model/fractional.py`` refuses one that does not. It takes off the record's mean and its drift from the mean of its first period to that of its last, which leaves every tone of that period as it was, and sums the record at each tone's own frequency from 10 kHz up, with no window. A tone at its own frequency over whole periods has no leakage and no scalloping, and whatever noise shares its bin is counted with it, so the figure is a bound on the tone. On the edge model's runs the quantization noise in a 7.6 kHz bin lies near −50 dBc, far under the tones. The bins between the tones are where a tone at any other frequency would show. The highest of them over every run is printed as frac_spur_floor_dbc, and frac_spur_dbc takes it if it stands above every tone.

Spread spectrum on an integer channel also runs the modulator, since the logic modulates when either the fractional or the spread bit is set. The bench therefore runs N = 32 with F = 0 and spread on (mode 0x06) at the depth register's value out of reset, 157 or 4791 ppm. The channel is placed by the top of its triangle, so it joins the point near 8 GHz by the usual rule and runs on both of that point's curves. Each run starts at the triangle's top and keeps 2^15 cycles, which is four whole periods of the triangle.

The phase of such a run is taken against the words' own phase, not against a fixed N, so the triangle is no error. At reference edge j that phase is the sum of W_k/2^24 up to count j, less count j's own frequency times the time by which the reference edge leads the divider's crossing (the curve's zero less the divider delay). Without that last term the 0.48% swing of about 2.2 cycles would read as a triangle of 0.01 cycles. ``modulated_phase()`` in ``model/fractional.py`` does the conversion, and a pure triangle comes out of it flat to 1e-9 cycles.

What the loop leaves is kept. A type-II loop follows a frequency step with no phase error, but a frequency ramp leaves a steady phase error, the ramp over s²G(s) at low frequency. The triangle is two ramps, so the error is a square wave at 30.52 kHz whose odd harmonics fall as 1/k. Those harmonics are the profile the loop delivers, which the ssc rows hold, and they are printed in frac_spur_ssc_dbc; frac_spur_dbc takes the tones off them. The bench prints beside each run what the linear loop gives for them, (H − 1) on the words' phase at the same point with the hold (``tracking_error()``), and the jitter that part alone carries.

A word that changes every cycle has no tone period, so ``fraction_tones()`` does not apply. ``tones()`` takes the whole record through one Hann window after a line is taken off. A tone is a bin that is the highest in its lobe (two bins either side) and stands 15 dB above the median of 32 bins either side of the lobe. Its level is the lobe's power, counted with the noise in it, so a tone between two bins still reads within 0.5 dB. With 12 dB over 16 bins either side, a white phase gave four false tones in the 13,000 bins of the band, and with 15 dB over 32 it gives none.

- frac_spur_ssc_dbc is the largest tone of the two runs from 10 kHz to 100 MHz, harmonics included, or the highest other bin where that is higher. frac_spur_ssc_off_dbc is the largest tone off the harmonics (the highest other bin when there is none). frac_spur_dbc takes the worse of frac_spur_ssc_off_dbc and the eight fractional channels.
- frac_jitter_ssc_edge_ps is the worse run's rms jitter from 10 kHz to 100 MHz against the words' phase. It is added in power to the highest random jitter of the four passive cases to give frac_jitter_ssc_ps, and frac_jitter_ps is the worst of that and the four passive cases.

On the made-up blocks of ``tests/cases/loop_blocks.py`` (4 GHz/V, 56 µA, 4.5 kΩ, 30 pF and 1.2 pF, a straight curve with its zero at 375 ps, sampler at 50% duty), the edge model reads a square wave of ±1.30 ps and −27.6 dBc at 30.52 kHz, within 0.05 dB of the linear loop. The run's edge jitter is 2.22 ps, of which 1.30 ps is the square wave, and the largest tone off the harmonics is −54.3 dBc. With a 3% bend on the late side of the curve the figures are −27.9 dBc and 2.24 ps. Each run costs about 5 s of CPU. The frac bench's own runs are in the section on the fractional mode off zero below.

Results
~~~~~~~

From ``signoff sim signoff/gismon.toml frac --corner CORNER`` (2026-12-23, model with schematic block runs on a shared machine):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
   * - bandwidth_min_mhz
     - 7.57 (N = 21, band 9, R −20%, C +10%)
   * - bandwidth_max_mhz
     - 8.74 (N = 24.5, band 6, R +20%, C +10%)
   * - phase_margin_deg
     - 61.7 (N = 21)
   * - charge curve, nominal: zero, slope, kink
     - +0.05 ps, 48.0 uA, +1.7%
   * - worst seed: zero, slope, kink
     - seed 12: +7.6 ps, 48.2 uA, −12.1%
   * - rj_ps (random sources at 7.8755 GHz)
     - 1.63
   * - edge run: worse curve, its line, linear formula
     - 3.07, 2.71, 2.25 ps
   * - frac_folding_ps
     - 1.44
   * - frac_jitter_ps
     - 3.48
   * - frac_spur_dbc
     - −33.9 (N = 31 + 2^-10, seed 12, 245.6 kHz); nominal curve −38.4
   * - frac_cpu_s
     - 1073

frac_jitter meets the 4 ps row and misses the 3 ps stretch. The quantization share on the curve's line is 20% above the linear formula. The formula takes the detector as a sampler with half a period of delay, while in the edge model each cycle's charge lands on C2 at its own time in the cycle, and R C2 (5.4 ns) is longer than the period. frac_spur misses the −40 dBc row on every curve but the nominal one at 0.5 + 2^-8 (doc/failures/frac-spur-charge-curve.rst).

The bench took 1073 s of CPU at tt against the plan's 7 minutes: charge curves 267 s (22 runs), edge runs 320 s (24 runs of 35,000 cycles and the modulator's own sequences), ring 137 s, divider 103 s, swept runs 103 s, reset 54 s, noise 46 s. The edge runs are the first to shorten, because the line runs for the spur could share one sequence per fraction if the two curves' slopes were taken as one.

At ss the same bench, in a run of 2026-12-23 before commit 411504a whose folder was not kept, gave a bandwidth of 7.21 to 8.92 MHz, 61.4° of phase margin, rj_ps 1.85, frac_jitter_ps 3.00 and frac_spur_dbc −33.7 (seed 1). At ff (commit 411504a, ``signoff sim signoff/gismon.toml frac --corner ff``) it gave 7.36 to 10.80 MHz, 61.5°, rj_ps 1.34, an edge run of 3.50 ps (3.10 on its line, 2.70 by the linear formula), folding 1.64 ps, frac_jitter_ps 3.75 and frac_spur_dbc −34.0 (seed 12), in 1429 s of CPU. The nominal curve's kink there is +2.5% and seed 12's −14.2%, with a slope of 64.5 uA against 48.0 at tt. The wider loop at ff passes more of the shaped quantization noise, so ff keeps the least jitter margin, 0.25 ps. Seed 16's operating point at ff failed at full tolerance and from the nominal circuit's nodes, and its transient started from the rough point (doc/failures/frac-operating-point-ff.rst).

With the spur taken as a bound (eight channels from 2^-14, each tone at its own frequency, curves at each channel's own band and lock voltage), the clean-clone CI run of bba039e (2026-12-24) gave frac_spur_dbc −34.3, −33.5 and −34.2 dBc at tt, ss and ff, seed 12 at every corner, and frac_jitter_ps 3.47, 2.86 and 3.74 ps, in 1372, 1097 and 1826 s of CPU. The per-channel tones are in doc/failures/frac-spur-charge-curve.rst. frac_jitter at ss moved from 3.00 to 2.86 ps. Its worse curve there is now seed 12's, where it was seed 1's, and every curve has 9 offsets in place of 13; we have not split the change between the two.

Fractional start with spread, model with logic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rows frac_cold_start, ssc_depth, ssc_rate and ssc_quiet come from the logic (Icarus) around the edge model, in ``tb/frac_rows.py`` and ``tb/frac_cases.py``. The frac bench starts them in a child process as soon as its blocks are measured, so they overlap every other run. The preset is completed first, because the logic's search visits bands outside it and SETTLE and SEARCH hold vctrl. The bands outside the preset are run across the window in one more ring transient, the hold is measured, and a table code without a pump run or an offset in the preset fails the bench. The completed blocks go to ``logic_blocks.json`` in the run folder.

The run starts from reset at vctrl = 0. P = 10, S = 1 and F = 2^23 + 2^15 are written (N = 31 + 0.5 + 2^-9), then the mode with fractional, spread and dither on at the default depth of 157. The harness runs with ``launch=True``, so each count takes the N launched on fb's previous falling edge (doc/failures/frac-rows-count-cut-short.rst). Once the sequencer is in LOCKED the sticky status bits are cleared and two spread periods (16384 reference cycles, 65.5 µs) are run. The model keeps a running count of output cycles across the divider's crossings, so the output phase is known at every reference edge.

- frac_cold_lock_us is the time from the release of reset to lock, or the run's whole 20 µs when lock never comes.
- ssc_depth_ppm is (max − min)/max of the output frequency averaged over each of the 256 runs of 64 reference cycles, which do not overlap. The top must lie within 100 ppm of the set frequency, or the spread is not a down-spread and the row is left unmeasured.
- ssc_rate_khz is the inverse of the period of the same points, timed between crossings of their mean in one direction, with 10% of their peak-to-peak as hysteresis.
- ssc_events counts the rises of lol and mon_flag and the falls of lock over the two periods, either pin already high at their start, and the sticky lol and monitor bits read at their end.

The triangle's step at this word is (W_set × 157) >> 27 = 618, so the offset runs from 618 to 4096 × 618 in units of 2^-24 on W_set. That is a depth of 4788 ppm and a top 1.2 ppm below the set frequency, at 250 MHz / 8192 = 30.518 kHz. The averaging can take up to 64/4096 off the depth, and the loop's own noise on each point adds a few ppm at each end.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, frac bench
     - tt, tests/cases/blocks_tt.json
   * - frac_cold_lock_us
     - 4.72 (band 3)
     - 4.72 (band 3)
   * - ssc_depth_ppm
     - 4795 (top −7.8 ppm)
     - 4795 (top −7.9 ppm)
   * - ssc_rate_khz
     - 30.525
     - 30.525
   * - ssc_events
     - 0
     - 0

The frac bench column is from ``signoff sim signoff/gismon.toml frac --corner tt`` at commit 8959771 on a shared machine, pinned to one core. The other is ``tb.frac_rows.figures()`` on the test inputs at commit 7800a76. On the ss and ff test inputs the same call gives 4.72 µs (bands 1 and 7), 4763 and 4776 ppm, 30.520 and 30.524 kHz and no events. The logic's part cost about 180 s of CPU in the frac bench at tt: 151 s for the ring transient of the nine bands outside the preset (45 steps), about 10 s for the hold and 18 s for the Icarus run with its build. The ring transient is most of it. It could be avoided only by taking the outside bands from the search's single point at vdd/2, which we have not done, because a neighbour tried after a missed attempt would then run on a curve that was never measured.

``make bist`` runs the same fractional start after its integer sequence and prints the bottom of the spread and the two periods' depth, rate and flags.

Sampling switch
---------------

In the fractional mode the detector holds every DN pulse t_off longer, so the pump brings the offset charge Icp t_off (20 to 30 fC) with UP and takes it back t_off later. On the filter alone that ripple would be a reference spur near -20 dBc. The sampler (``blocks/sampler.spice``) keeps it off the filter. The pump drives a hold capacitor Cs of 0.6 pF, and a transmission gate joins Cs to the filter only while ref is low, after both pulses have ended. The switch is closed whenever frac is low or hold or clear is high, so integer mode, the band search and loss of reference see the filter as before. The filter's C2 gave up the same 0.6 pF, so with the switch closed C2 plus Cs is still 1.2 pF.

The sizes come from three limits.

- Settling. The switch is 28 NMOS and 36 PMOS fins of slvt, about 260 Ohm at vdd/2 at ss and 290 Ohm at vdd/2 + 80 mV. Cs and C2 in series are 0.33 pF at ss, so the time constant is under 100 ps and the shared charge settles to 1e-4 of itself well inside 1 ns.
- Injection. Cs equals C2, so the two sides of the switch look alike and the channel charge splits evenly when it opens. A half-size dummy on the filter side takes back the filter's half. The hold side's half stays on Cs while the switch is open and comes back when it closes, so it never reaches vctrl on its own. Each dummy turns on only after both halves of the switch are off (the NMOS half opens first, then the PMOS half and the NMOS dummy, then the PMOS dummy), so it draws its charge from the filter alone.
- Swing. The pump's output rises by Icp t_off / Cs while UP runs alone, 46 mV at ss for 30 fC. The band search leaves the lock point within about 80 mV of vdd/2, so the peak stays under vdd - 0.2 V, where the UP source still has its headroom. A larger Cs would cut the swing but take more from C2 and spoil the even split.

The switch must open before the pump's current starts. ref drives a NAND with the static enable, which turns off the NMOS half in one stage, and an inverter turns off the PMOS half one stage later. The detector needs five stages and a pass gate from ref to upb, so the switch opens 16.6 to 30.9 ps ahead of it (table below, tightest at ff). It closes 11.6 to 15.3 ps after ref falls. A first cut with a third, aligning stage opened only 7.6 ps ahead at tt (doc/failures/sampler-open-delay.rst).

Deck
~~~~

``benches/sampler.cir`` is a plain ngspice deck. It is run in a folder that holds a corner's ``header.spice`` and ``.spiceinit``, such as the run folder of any ``signoff sim`` bench. Its first run puts the detector, a pump at code 6 and the bias on the same ref, with fb t_off later, and measures the ref to UP delay (ref to upb at half swing), the reset and the sampler's own opening and closing. The other runs replace the detector and pump by two pulse sources at 50 uA into Cs, UP for t_off plus the reset and DN from t_off later for as long, so that the net charge a cycle is zero. Their start and the reset are the detector's figures from the first run. t_off is 600 ps, three periods at 5 GHz, the largest offset. The filter starts at vdd/2, with 20 fF on vctrl for the ring's gate.

For each run the deck prints:

- q_open and q_close, the charge into the filter through a probe source across the opening (from 50 ps before ref rises until 50 ps before it falls) and across the closing (the next 1.05 ns)
- swing, the peak to peak of the pump's output from ref's rise to the closing
- a1, the 250 MHz fundamental of vctrl over the fifth cycle, and spur = 20 log10(Kvco a1 / (2 fref)) with Kvco = 2.5 GHz/V taken as an assumption. At the 7 GHz/V that the spur budget takes, every spur would read 8.9 dB higher.
- residue, from a last run with the filter's R opened so that only Cs and C2 share charge. The sixth cycle carries 10 fC more UP, and the residue is what is left of that cycle's step across the switch 1 ns after ref falls, less the same reading in the fifth cycle.

A run with frac low gives the ripple that the sampler removes. A1 over the ninth cycle in place of the fifth moved by 0.15% at tt, so five cycles are enough.

Results
~~~~~~~

From ``ngspice -b benches/sampler.cir`` on commit b18a631 (schematic, 2026-12-24, two runs at once). The corner headers and ``.spiceinit`` are those that ``signoff sim signoff/gismon.toml spur --corner C`` wrote into its run folders; those spur runs were stopped once the folders were written.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - detector ref to UP (ps)
     - 37.7
     - 50.0
     - 29.2
   * - ref to switch open (ps)
     - 15.4
     - 19.0
     - 12.5
   * - margin (ps)
     - 22.3
     - 30.9
     - 16.6
   * - ref to switch closed (ps)
     - 13.4
     - 15.3
     - 11.6
   * - q_open, 50% duty (fC)
     - 0.00001
     - -0.0004
     - -0.0005
   * - q_close, 50% duty (fC)
     - 0.0001
     - -0.0001
     - 0.0001
   * - settling residue at 1 ns
     - 1.6e-8
     - 1.4e-5
     - 6.5e-9
   * - pump output swing (mV)
     - 50.4
     - 45.8
     - 56.0
   * - A1, frac high, 50% duty (uV)
     - 0.97
     - 0.79
     - 1.20
   * - A1, frac high, 45% duty (uV)
     - 0.93
     - 0.76
     - 1.15
   * - A1, frac low (mV)
     - 7.48
     - 7.00
     - 8.08
   * - spur, frac high, 50% duty (dBc)
     - -106.3
     - -108.0
     - -104.5
   * - spur, frac high, 45% duty (dBc)
     - -106.7
     - -108.4
     - -104.8
   * - spur, frac low (dBc)
     - -28.5
     - -29.1
     - -27.9
   * - CPU (s)
     - 18.7
     - 17.4
     - 19.3

With frac low the offset ripple reads -28 to -29 dBc at 2.5 GHz/V, about -19 to -20 dBc at 7 GHz/V, as the plan expected. Sampled, vctrl keeps only the glitches of the switch's edges, whose fundamental is about 1 uV. Without its dummies the same switch gave 0.097 fC at opening and 90 uV at tt (-66.9 dBc), so the dummies take out 99.99% of the charge on a circuit without mismatch. That ratio will not hold with threshold mismatch, which the deck leaves out, and the frac bench's reference spur over 20 seeds is the figure to judge. A copy of the deck with the filter at vdd/2 + 80 mV and vdd/2 - 80 mV at ss read residues of 3.5e-5 and 9.1e-6, q_open of 0.0011 and 0.0003 fC and spurs of -116.9 and -101.9 dBc.

The truth table of the control (frac, hold, clear and ref, 16 states) was checked once at ss with a scratch operating-point deck: the switch opens only with frac and ref high and hold and clear low.

Not run yet: the sampler inside the loop, frac and spur benches and ``blocks/gismon.spice``, mismatch, the wire-load study and the corner crossings. Until the benches instantiate the sampler, every deck that places ``loop_filter`` alone sees C2 = 0.6 pF.

Fractional mode off zero
------------------------

While the modulator runs, the logic's ``frac`` output turns on three things together: the detector's DN stretch (DN stretch above), the sampling switch (Sampling switch above) and the fractional pump table. The loop then locks with fb late by about three output periods, so every cycle's pulses are an UP pulse of the stretch plus the reset against a DN pulse of the same length, and the modulator's ±2-period wander moves only the UP pulse's length. The detector never changes sides, so the kink between the UP and DN sides that set the spur at zero offset (doc/failures/frac-spur-charge-curve.rst) is gone from the curve the loop uses. What is left is the curve's own bend over about five periods.

The offset's charge leaves a stretch after UP brings it, so without the sampler vctrl would carry 7 to 8 mV at 250 MHz (the sampler's deck with frac low, about −28 dBc). The switch opens on ref's rise before the pump's current starts and closes on its fall, after both pulses have ended (the stretch's first ceiling), so the filter sees each cycle's net charge as one step. In the edge model the charge is held the same way (``sampling`` in ``model/edge.py``), and the linear model takes the hold as a delay of the time ref is high (``held_sweep`` in ``model/linear.py``, at 45% and 55% duty). The hold widens the loop: with the integer table the bandwidth reached 12.10 MHz at ff, so the fractional table takes one pump unit less on every band.

The figures below are from the clean-clone CI run of 9bf2a06 (2026-12-25, frac bench, schematic with mismatch for the charge runs, edge model and linear model on them).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Curve's zero, nominal, at the jitter point (ps)
     - 358.8
     - 335.7
     - 354.5
   * - Curve's slope, nominal and worst seed (µA)
     - 40.2, 58.2
     - 37.6, 50.5
     - 54.8, 61.3
   * - Bend about the zero, nominal and worst seed
     - +5.0%, +6.2%
     - +5.3%, +6.6%
     - +5.9%, +11.2%
   * - bandwidth_min_mhz, bandwidth_max_mhz
     - 6.63, 7.86
     - 6.32, 8.09
     - 6.51, 9.73
   * - phase_margin_deg (55% duty, R −20%, C −10% or R +20%, C +10%)
     - 56.9
     - 56.6
     - 56.7
   * - frac_spur_dbc
     - −50.4
     - −49.5
     - −46.1
   * - ref_spur_dbc (nominal)
     - −50.5 (−77.2)
     - −54.6 (−65.2)
     - −50.6 (−65.7)
   * - frac_jitter_ps (worst case)
     - 3.57 (R −20%, C −10%)
     - 3.45 (R −20%, C −10%)
     - 3.38 (spread only)
   * - frac_cpu_s
     - 1922
     - 1684
     - 2158

The curves' zeros lie at 2.6 to 3.0 output periods on the nominal pump and down to 2.5 on seed 17 at ff (a zero holds the detector's own static offset as well as the stretch). At tt the largest tone of every channel lies under the highest other bin of the records, so frac_spur_dbc is that bin. At ss it is a tone at N = 31 + 0.5 + 2^-8, 1953.1 kHz, on seed 6's curve, and at ff a tone at N = 31 + 2^-8, 976.6 kHz, on seed 17's curve, whose bend of 11 to 13% is the largest of any seed. frac_spur misses its −50 dBc stretch row at ss and ff. The spread-only run at N = 32 has no tone off the triangle's harmonics above −48.5 dBc, and its harmonics, the loop's square-wave error in following the triangle, read −26.9, −24.2 and −30.3 dBc at 30.5 kHz (frac_spur_ssc_dbc). The reference spur's worst seeds (1 at tt and ff, 8 at ss) are 8.5 to 23 dB above the nominal pump, so the switch's injection is set by the mismatch between the switch and its dummy, not by its sizes.

frac_jitter's worst case is the spread-only run at ff, whose edge jitter counts the square wave, and the passive case R −20%, C −10% at tt and ss, where seed 6's pump is 45% and 34% stronger than nominal and widens that case's loop to 11.4 and 10.1 MHz. At tt seed 6 is the worst seed by its curve's departure from a line (1.33 ps against seed 17's 1.30 ps at the screen), and the jitter follows the pump's strength, not the departure, so frac_jitter at tt moves with which of two near seeds the screen picks. The pump's share of the random jitter grows with the stretch, because both sources conduct for the stretch and the reset in place of the reset alone (doc/noise.rst, Fractional mode).

Whole fractional run
~~~~~~~~~~~~~~~~~~~~

With ``frac`` high the logic drives the fractional table's code, so the loop bench's ten-cycle fractional run and ``make loop MODE=frac`` now take that code for the band (code 5 in band 3 at tt, one less than the integer table) as well as the stretch and the sampler. The ten-cycle run still starts from the integer lock at N = 32, so it shows the count (315 clkout edges against the sum of the N[k], 0 periods off, 545 s of CPU at tt in ``signoff sim signoff/gismon.toml loop --corner tt``), not a correction from the fractional lock point. The lock itself is shown by the whole run.

With the stretch, fb settles about three output periods behind the reference, so the old test, every phase error within 2 periods of wander plus 50 ps, no longer applies. The whole run's lock test now takes the wander out exactly. Each fb period moves fb against the reference by its N[k] less the mean ratio, in output periods, and the logic's record gives the N[k] of every period, so the sum of those moves predicts the wander at each edge up to a constant. The constant and the stretch's offset go with the window's mean, and the residual that is left must stay within the integer run's 50 ps over the last 20 cycles. The offset is printed as the window's mean phase error, which is within 0.1 period of it, since the MASH's wander averages to within 2/20 of a period. The offset must lie within the stretch's 2.77 to 3.14 periods widened by that 0.1 period, so that the test fails if the stretch does not run.

``make loop MODE=frac CORNER=tt`` locked on this test (2026-12-25, schematic, every block on transistors, 2739 s of CPU for the transient, on adb581b before the stretch replica's vctrl input moved to rvt devices; not repeated after). The residual is 7.27 ps largest and 4.01 ps rms, with the offset at 2.88 output periods (365.8 ps), inside the 2.77 to 3.14 periods that the detector's bench gives for the stretch. The residual still falls by about 11 ps over the window, which is the tail of the step. The same record before the stretch (2026-12-23) gives 6.38 ps on the same test with its offset at −0.43 ps. The transient took 87% more CPU than that run (1463 s), as the stretch's replica line and the sampler add edges in every cycle.

``make model MODE=frac CORNER=tt`` runs the edge model on tests/cases/blocks_tt.json from the same step, with the sampler on and a stretch of three periods, and holds every fb period to the N[k] that the transistor run recorded (98 periods, each checked against the model's own count). Its residual over the same window is 7.09 ps largest and 3.86 ps rms, 0.30 ps rms from the transistor run's, and its offset is 3.05 periods, as the model's stretch is exactly three periods plus the detector's offset (doc/plots/model_frac_tt.png). On the record from before the stretch, with neither in the model, the two residuals differ by 0.28 ps rms.

CI time with the fractional mode
--------------------------------

With the fractional mode, one run of ``.ci/run`` in a clean clone took 2325 s of wall time and 219 CPU-minutes (2026-12-24, a development commit of the fractional mode whose work is in fe6bbe1). The bench phase ended with the frac bench at ff, whose rows come last in the limits file, so it starts after most other benches. The fault phase ended with the divider bench's rerun at ss, one ngspice transient of 650 s. Four changes shorten both. None of them drops a row, a corner, a seed or a simulated cycle; the last one trades step size for time, with the check below.

- The frac bench takes the operating point of the nominal charge curve first and then runs that curve's transient beside the seeds' screens. Four processes take the seeds one at a time from a shared count, so a seed whose operating point needs its fallbacks (seeds 4 and 16 at ff) no longer holds back the seeds behind it. The screens come back in seed order, and a missing seed fails the bench. The chosen bands' curves run as two transients at once, split after an even count of bands so that each band sweeps vctrl in the same direction as in one transient. Each curve's twelve edge runs go to three processes.
- The loop bench measures vctrl's start jump once and runs the fractional transistor run in a child process beside the integer transistor run, since it needs only the settled state and that jump. The child's CPU now also counts in the bench's model_cpu_s.
- The edge model's filter segment computes a single time in Python floats, and the quadrature asks it for vctrl alone. On 1500 cycles of the frac bench's jitter case, on both tt curves and their lines, the phase came out identical bit for bit and took half the CPU (3.1 s against 6.2 s).
- The divider bench's counting transient caps its step at 2 ps where it capped it at 1 ps, with ngspice's truncation error control below that. Setting xtrtol=7, as the loop bench does beside its XSPICE instances, left the 1 ps run unchanged at 619,678 iterations, so the cap was what set the step.

The frac bench at ff (``signoff sim signoff/gismon.toml frac --corner ff``, schematic, 2026-12-24, on a machine shared with the other runs below) took 10.2 minutes of wall time, where an intermediate form with the seeds in four fixed groups of five and the nominal curve ahead of them took 18.3. Every figure stayed the same except the two that read the chosen bands' curves: bandwidth_min_mhz went from 7.36357 to 7.36186 MHz and phase_margin_deg from 61.5034 to 61.5020. At tt the screens and edge processes alone took the bench from 20.2 to 10.4 minutes, with every figure the same. The loop bench at tt gave every figure as in the CI run before, with 14.4 minutes of wall time for 21.0 minutes of CPU. The model bench at tt gave the same cold_lock_us (4.696), monitor_flag_us (6.452) and monitor figures, and ``make bist`` printed the same events. The divider bench at 2 ps counted all 13 ratios and every period of the modulator's sequence at ss (8.8 GHz) and at ff (10 GHz), and the P and S launch read 354.2 to 356.2 ps at ss (354.3 to 355.2 at 1 ps) and 178.9 to 180.7 ps at ff (179 to 180 in the CI run). It took 804 s of CPU at ss, against 1218 and 1293 s for two runs at 1 ps on the same shared machine, whose CPU figures read about twice those of CI. The headroom run, with the clock held, keeps its 1 ps step. ``make divider-mismatch`` and the crossings take the same counting transient, so they now run at 2 ps too; the records in doc/runs come from runs at 1 ps.

One run of ``.ci/run`` in a clean clone with an empty HOME on commit 8d16bad (2026-12-24) ended in SIGNOFF OPEN with exit 0 after 4133 s, with every row met as before but frac_spur, which stays open, five faults caught and 1289 pytest cases passed (README). The machine ran about 2.3 times slower than in the run before: the ring, spur, logic and flow benches, which no change touched, took 2.34, 2.43, 2.14 and 2.28 times their CPU of that run. The divider bench took 1.49 times, which agrees with the third that the 2 ps cap saved in the runs above. The bench phase took 2783 s against 1632 and the fault phase 1271 s against 659, 1.71 and 1.93 times. Divided by 2.3 the run would take about 30 minutes, an estimate that no run at the earlier speed has checked. Every figure of the earlier run held to the digits the README prints, but frac_bandwidth_high at ss, which the split of the chosen bands' curves moved from 8.92 to 8.95 MHz; frac_bandwidth_low at ff read 7.36186 MHz as in the ff run above. The fault phase now ends with the pump fault's model bench at ff. signoff started it only when the same fault's run at tt had ended, and its own longest path is the ring curves' two halves (about four minutes of its eight at ff on this machine) and then the logic's runs and the noise runs. Running the ring curves as four transients, and the swept scales each in a process of its own, are the next levers; neither is done.

A second CI run, on commit 0e18512, ended in SIGNOFF FAIL (exit 2, 4226 s). Every figure it printed equals the run of 8d16bad and the five faults were caught, but the divider bench at ff was stopped by its 30-minute wall time-out. The ff run is not among the first eight that signoff starts. It began 10 minutes in, beside the frac benches' screen and edge processes, the loop benches' two transistor runs and the flow's four threads, with a load of up to 29 on 8 cores, so its single ngspice transient had about a quarter of a core. In the run of 8d16bad it had ended 29.6 minutes after its start, so the margin was already gone there. The parallel processes that shorten the frac and loop benches take their share from the single-process benches that run beside them. The divider bench now has a 60-minute time-out (commit a3a6b7a). Alone, on that commit, it took 15.9 minutes of wall time and 949 s of CPU at ff and gave 13 ratios, 0 periods wrong and 107.4 mV. The whole CI has not been run again. Fewer frac processes while the divider runs, or the divider's ff run among the first eight, would also give it room; neither is done.

The project's CI on 746641e then ended with exit 2 after 3864 s: setup_slack failed without the planted fault, so crossing_bound_ns could catch nothing. The part of its output that was seen does not show the spec section, and the flow bench gave setup slack 0.0891 ns and hold slack 0.0184 ns in both CI runs here and alone afterwards, so the cause is not known. A wall time-out is the one these runs do not rule out (doc/failures/ci-wall-time-outs.rst). The wall time-outs now stand at about twice each bench's longest wall time in the CI runs here (loop 75 minutes, frac 60, divider 60, model 45, flow 60; the flow's ORFS run 55 and its steps 15, commit af4c1a5). One run of ``.ci/run`` in a clean clone with an empty HOME on af4c1a5 (2026-12-24) ended in SIGNOFF OPEN with exit 0 after 3757 s: 2639 s for the benches and 1071 s for the faults, about 337 and 89 CPU-minutes, 1288 pytest cases passed, spec 47 of 48 with frac_spur open and faults 5 of 5. Its spec/values.csv equals that of 8d16bad in every figure. The divider bench at ff again ran for 29 minutes from its start, and the flow for 12.4. The largest memory in use, sampled every 3 s, was 4.3 GB.
