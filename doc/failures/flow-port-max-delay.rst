Flow: the crossing bound to the status outputs came out negative
================================================================

The first routed run of the logic (ORFS on asap7, NUM_CORES=2, 2026-12-23) ended with a worst
setup slack of -798 ps at the slow corner. Every failing path started at ``feedback.lost`` and
ended at lock, lor, hold or clear, which the fb domain's lost flag reaches through one gate and
an output buffer in about 200 ps. We had bounded those paths with the same 1000 ps
``set_max_delay`` as the synchroniser inputs, but OpenSTA takes the port's output delay
(1600 ps) off a max_delay bound that ends on a port, so the required time was -600 ps.

The bound to those four ports is now the crossing bound plus the output delay, so the lost
flag has the same 1000 ps to reach the pin as it has to reach a synchroniser. The next run
reported 707 ps of slack on lor at the slow corner (timing.tcl on a development run, 2026-12-23).

The same run also showed that a pattern which matches nothing is dropped with only a warning
(STA-0363). ``feedback.ack_sync.stage/D`` missed the synthesised name
``feedback.ack_sync.stage$_DFF_PN0_``, which left the acknowledge crossing timed as an ordinary
2000 ps path. The pattern now ends in ``stage*/D``, and flow.py stops on any STA-0363 in its
timing logs.
