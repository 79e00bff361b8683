CI: benches stopped or failed on a loaded machine
=================================================

Two runs of ``.ci/run`` after the fractional mode ended in SIGNOFF FAIL with every measured figure as in the green run of 8d16bad (README, CI time).

- The clean-clone run of 0e18512 here (2026-12-24, 4226 s): signoff stopped the divider bench at ff on its 30-minute wall time-out. That run began 10 minutes in, beside the frac benches' screen and edge processes, the loop benches' two transistor runs each and the flow's four threads, with a load of up to 29 on the 8 cores. In the run of 8d16bad the same bench had ended 29.6 minutes after its start.
- The project's CI on 746641e (exit 2 after 3864 s): the fault ``crossing_bound_ns`` was judged unable to catch anything, because ``spec:setup_slack`` failed without the fault too. Only the last lines of that run's output were seen, and they do not include the spec section, so we do not know whether the flow bench gave a negative slack, no figure or a time-out.

Cause
-----

The first is a wall time-out: one ngspice transient that takes 954 s of CPU got about a quarter of a core while the machine was at its most loaded.

The second is not known. The flow bench gave the same figures (setup slack 0.0891 ns, hold slack 0.0184 ns, no violation) in the CI runs of 8d16bad and 0e18512 here, loaded, and alone on the machine afterwards on 746641e (``signoff sim signoff/gismon.toml flow --corner tt``, 2026-12-24, 1520 s of CPU, 600 s of wall time). So the flow gives the same layout whatever the load on this machine. Its wall time was 12.6 and 13.1 minutes under load, against a 30-minute time-out. A time-out is the one cause these runs do not rule out. It needs the flow to run about 2.4 times slower than here, as the divider bench already did. A memory limit is unlikely: the frac and loop benches at tt together held about 0.6 GB, and the detailed router peaks at 3.3 GB, on a 24 GB machine. A layout that differs on another machine would also explain it, and nothing here can test that.

Fix
---

The wall time-outs now stand at about twice the longest wall time that each bench took in the two CI runs here: loop 75 minutes (35 seen), frac 60 (26), divider 60 (29.6 and over 30), model 45 (15, the pump fault's rerun at ff) and flow 60 (13). Inside the flow bench, the whole ORFS run may take 55 minutes and each timing, library or area step 15 (``flow/flow.py``). No limit, row, corner or seed changed. A time-out still fails the bench.

The design's own margins are left as they are: 89 ps of setup slack on the recovery of the reset into the falling-edge P and S flops, and 18 ps of hold slack at the fast corner, against the flow's 20 ps hold margin. A layout that differs on another machine would most likely show up there first.

Result
------

One run of ``.ci/run`` in a clean clone with an empty HOME on af4c1a5 (2026-12-24) ended in SIGNOFF OPEN with exit 0 after 3757 s, with every figure of its spec/values.csv equal to the run of 8d16bad. The divider bench at ff ran for 29 minutes from its start, so the old 30-minute time-out would have stopped it again. The flow ran for 12.4 minutes and gave setup slack 0.0891 ns. The largest memory in use, sampled every 3 s, was 4.3 GB. Whether the project's CI failed on the flow's time-out is still not shown.
