Logic harness: a bus write raced the reference edge
===================================================

With the monitor count read from its shadow, ``make bist`` read a count of 0 at the end of both
quiet windows and called them flagged, while the logic bench's own reads gave 1024 (tt,
2026-12-23). The bist and the model bench read a window's count exactly eight reference periods
after its end, which is a reference edge's time. ``ClosedLoop.run(until=...)`` stops at that time
without raising ``ref_clk``, so the capture write then set ``reg_we`` and raised the clock in the
same time step, and Icarus ran the register's flop before the decoded capture strobe had
settled. The capture was lost and the shadow kept its reset value. The old reads were
combinational, so nothing had shown it before.

``ClosedLoop.write()`` now sets the bus 1 fs before it runs to the next reference edge. The bist
then read 1024 in both windows and every event came in order.
