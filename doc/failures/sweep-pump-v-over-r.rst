Model sweep: the pump's current taken as V/R at the swept resistor
==================================================================

The model's passive sweep moves every resistor together (rscale 0.8 and 1.2). It took the
pump's current at a swept R as the corner's own current times rscale/R, as a reference
current of V/R would give. The ring's slope at the swept R already came from its own runs.

At ff that assumption fails. The corner's own rscale is 0.8, and code 7 gives 75.22 uA there
and 60.14 uA at rscale 1.2 (model bench pump runs, 0.367 V, schematic, 2026-12-23). That is a
ratio of 0.800, where V/R gives 0.667. At ss it holds (68.60 against 45.97 uA, 0.670). The
bias block's reference current at ff with large R sits about 20% above V/R, so the pump's
current falls less than R rises. The CI sweep at ff therefore read a bandwidth_max of
8.80 MHz, while the model bench run at the passive crossing itself (ff with rscale 1.2)
read 10.80 MHz. The 12 MHz row held in both, but the CI figure understated the widest loop
at ff by about 20%.

Fix: the model bench now runs the pump at the channels' codes at each swept rscale, in the
same background process as the ring runs at that rscale and through the same copy of the
corner's header (``benches/model.py``, ``swept_runs``). ``model/linear.py`` reads the pump's
up and down currents at each case's lock voltage from that run, and a missing run, a run
without the channel's code or a garbled run fails the sweep (pytest cases in
``tests/test_linear.py`` and ``tests/test_model_bench.py``). It adds one pump run of about
12 s of CPU per swept rscale.

With the fix the model bench at ff read bandwidth_min_mhz 7.36 and bandwidth_max_mhz
10.81 MHz, the latter at N = 30, band 7, R +20%, C +10%, with a phase margin of 61.5 degrees
(``signoff sim signoff/gismon.toml model --corner ff``, 2026-12-23, model with schematic
block runs, 1533 s of CPU on a shared machine). That agrees with the crossing run's
10.80 MHz. The bias reference's excess over V/R at ff is unchanged in the design.
