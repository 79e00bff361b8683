Loop bench: signoff's 40-minute time-out on a loaded machine
============================================================

The loop bench was run at tt, ss and ff at once on the merged design (``signoff sim signoff/gismon.toml loop --corner X --out build/signoff/merged_loop_X``, commit 576e5ec, 2026-12-23, from 09:05 UTC), beside ``make cases`` and the three whole runs of ``make loop``, all held to four of the machine's eight cores while other work kept its load average between 9 and 15. All three benches were stopped by signoff's time-out ("had not finished after 40 minutes") in their settling runs, so no loop row was measured in that attempt.

Cause
-----

The bench's ``minutes = 40`` is wall time. On that machine every run took two to three times the CPU that the same run took in the CI runs of the README (the old settling deck at ss took 448 s against 156 s), and the benches got well under a core each. The settling run also does about a quarter more work at the spur bench's tolerances (doc/failures/loop-settling-start-jump.rst and the design notes).

Fix
---

For the record, the three benches were run again outside signoff with the corner's environment and the header and cell netlist that signoff had written for them (``SIGNOFF_*`` variables set as signoff sets them, ``python3 benches/model.py --loop``), with the whole runs paused meanwhile. The 40-minute time-out in ``signoff/gismon.toml`` is left as it is. In an unloaded CI run the loop bench at ff took 682 to 798 s, and the tolerances should add about 100 s to it.

The three whole runs of ``make loop`` on the same design (commit 576e5ec), paused meanwhile, then stopped on the runner's own limit in ``benches/ngspice.py`` (one hour of wall time for one ngspice run), since their 360 ns run had only 2 to 10 minutes of CPU when paused. They left no record.
