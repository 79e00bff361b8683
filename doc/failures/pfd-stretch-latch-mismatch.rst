PFD: the stretch's latch failed to set on a mismatch draw
=========================================================

The first frac bench run with the stretch (``signoff sim signoff/gismon.toml frac --corner tt``,
schematic, 2026-12-24) screened seed 1 with a kink of −112%, ranked it worst and then stopped,
because its curve at the next point never crossed zero. A copy of its screen deck with the
detector's nodes saved showed DN set at the first fb edge and never cleared: the hold latch
never set, so no edge went down the replica line and nothing ended the stretch.

The latch was ratioed. Reset pulled holdb low through a one-fin NMOS against the one-fin PMOS
keeper, which was on while hold was low, and a 20 mV threshold draw on one fin was enough to
let the keeper win. The clear side was ratioed the same way, three fins against one.

Each pull-up in the way is now cut by the signal that sets or clears the latch: a one-fin
PMOS gated by reset sits above the holdb keeper, and one gated by the line's end above the
hold pull-up. Seed 1 (with the new devices' own draws) and seed 2 then stretched every cycle
by about 350 ps at band 3, 0.323 V, and all 20 seeds were screened again at three corners
(doc/design_notes.rst, DN stretch). Reset carries one more PMOS fin of gate load, which moves
the integer detector's reset timing by the amount given there.
