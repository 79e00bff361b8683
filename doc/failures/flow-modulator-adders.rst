Flow: the modulator and the P and S split missed the fb cycle
=============================================================

The first routed run with the fractional mode (ORFS on asap7, NUM_CORES=2, 2026-12-23) ended
with a worst setup slack of -314 ps at the slow corner. Every failing path ran from the
modulator's word register into its N register, through the three cascaded 24-bit sums. The
kit's adder map (``ADDER_MAP_FILE``) turns every sum into a ripple chain of full- and half-adder
cells, and the chain took 2.26 ns against the 2 ns fb cycle.

With ``ADDER_MAP_FILE`` left empty, Yosys maps the sums itself and ABC restructures them. OpenSTA
on the synthesised netlist (slow libraries, ideal clocks) then gave +297 ps on that path, but
the split of N into P and S came out at -168 ps. That path ran from the modulator's N register
into the falling-edge launch flops, so it had only the 300 ps from fb's rise to its fall, and
the ``/ 3`` and ``% 3`` operators had become a ten-level divider. A table on five bits of N
brought it to -10 ps after routing, and a 30 ps setup margin in the flow's repair
(``SETUP_SLACK_MARGIN``) to -4 ps. A table that takes N over 31 on its two lowest bits and launch
flops without reset gave -27 and -10 ps on the synthesised netlist but -22 ps after routing, so
the margin was too thin to rely on.

The split now has a rising-edge register of its own between the modulator and the launch flops.
The table has a whole fb cycle, and the rise-to-fall path is a flop driving a flop. Every count
then runs on the N computed one fb cycle earlier than before, which changes nothing in the
modulator's sequence or its noise shaping.
