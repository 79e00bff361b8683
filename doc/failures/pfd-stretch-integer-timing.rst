PFD: the DN stretch slowed the integer detector's DN by 1.2 ps
==============================================================

The first cut of the stretch put a 16-fin foot under the two-fin DN arm reset device, a
four-fin stretch pull-down on dn_arm and a one-fin latch input on reset. With frac low, the
detector's reset run (``blocks.py reset`` through a copy of the configuration under build/,
schematic) read DN 1.2 to 1.4 ps longer at tt and 1.6 to 1.8 ps longer at ss than before
the change, and UP 0.2 ps longer. The foot's series resistance slowed the arm's fall, and
the new gate and drain loads did the rest.

A 64-fin foot and a two-fin pull-down still left DN 0.5 to 0.6 ps long at tt. With no foot
at all the loads alone cost 0.4 ps on DN and 0.2 ps on UP, so the loads had to be paid
back, not only the foot made wider. The fix gives the arm's reset device three fins over a
five-fin foot, which pulls the arm down slightly faster than two fins alone did, and takes
the DN arm's series pull-up (Ndn_arm_preset) from three fins to two, so reset carries the
same gate load as before with the latch input added. The stretch pull-down has three fins.
Every reset figure then moved by 0.29 ps or less at tt, ss and ff (doc/design_notes.rst,
DN stretch).
