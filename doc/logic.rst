Control logic
=============

The logic is not built yet. This page holds the rules it must follow, so that the RTL in ``rtl/`` and its bench in ``tb/`` start from them. It runs on the kit's standard cells, clocked by the reference (``ref_clk``, 250 MHz) and by the divider output (``fb_clk``). Counts that cross domains are Gray-coded and sampled through two-flop synchronisers.

Sequencer
---------

After reset the sequencer waits 64 reference cycles for the bias, runs the band search, then acquires and enters locked. If acquisition does not lock within 2 us, it steps one band toward the count error and retries. It enters a fail state (``cal_fail`` and status) when both neighbours fail too. A write of P or S restarts it at the band search.

Loss of lock is a report only. The sequencer stays in locked, the pump keeps running and the monitor keeps counting, so a steady frequency error is flagged by the monitor within its two windows.

Band search
-----------

Hold ties vctrl to vdd/2. Four binary steps follow, from the most significant bit: set the trial band, wait 16 cycles, count feedback edges over 128 reference cycles (0.8% a count), and keep the bit if the count is at least 128. A fifth step counts the kept band's neighbour on the target's side and keeps whichever count is nearer 128. When every bit was rejected, band 0 itself has not been counted yet, so the fifth step counts band 0 and compares it with band 1's stored count. Neighbour steps saturate at bands 0 and 15, and no comparison ever uses a count that was not taken.

Lock and loss of reference
--------------------------

Lock is taken from a cycle-slip counter, the running difference between reference and feedback edge counts since acquisition began. Lock is asserted when it stays within 1 for 256 reference cycles, and loss of lock when it moves by 2 from its value at lock.

Loss of reference is detected in the feedback domain, when 16 feedback cycles pass with no reference edge. The detector then forces hold and resets the PFD directly, drives the ``lor`` pin and forces the ``lock`` pin low, all without passing through ``ref_clk``, which has stopped. A sticky flag reaches the status register in the reference domain. When reference edges return, hold and the PFD reset are released and the sequencer restarts at the band search.

Monitor
-------

The monitor counts feedback edges over 1024 reference cycles and flags a count off by 3 or more. A 0.5% error gives 5.1 counts, so the flag rises within two windows (8.2 us). The first window starts when the sequencer enters locked. Any restart of the sequencer aborts the window in progress, and each entry to locked begins a new one, so no window holds search or relock counts. The counter saturates rather than wraps.

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Contents
   * - 0x00
     - control
     - start, force band, monitor enable
   * - 0x01
     - p
     - P (6 to 10)
   * - 0x02
     - s
     - S (0 to 2)
   * - 0x03
     - band
     - forced band (write), found band (read)
   * - 0x04 to 0x0B
     - pump table
     - two 4-bit codes a byte, bands 0 to 15
   * - 0x0C
     - status
     - lock, lol, lor, mon_flag, cal_fail, write error, sequencer state
   * - 0x0D, 0x0E
     - monitor count
     - last window's count, 11 bits

A write of P outside 6 to 10 or S outside 0 to 2 is refused. It keeps the old value and sets the write error bit.
