Control logic
=============

The control logic is the SystemVerilog top ``gismon_logic`` in ``rtl/``, one module a file, with the file order in ``rtl/gismon_logic.f``. It runs on two clocks. The reference (``ref_clk``, 250 MHz) clocks the registers, the sequencer, the lock detector and the monitor. The divider output (``fb_clk``, fout/N) clocks a feedback edge counter, the loss-of-reference detector and, in fractional mode, the modulator that sets P and S for every count. The sequencer calibrates the ring's band at start-up, then releases the pump and waits for lock. After that the logic only reports: loss of lock, loss of reference and frequency errors seen by the monitor.

Start-up
--------

``rst_n`` clears every register at once and is released in each clock domain by its own two-flop synchroniser, so both clocks should run during reset. The sequencer then starts in SETTLE with ``hold`` and ``clear`` high. The pump ties vctrl to vdd/2 and the PFD is held cleared for 192 reference cycles (768 ns). The pump's hold settling took 668 ns at ss in the model bench (``hold_settle_ns``), the worst of the three corners.

SEARCH finds the band with vctrl still held at vdd/2. Each step sets a trial band, waits 16 cycles for the ring and the synchronisers to settle, then counts fb edges over 128 reference cycles. A count of 128 means fb is exactly at the reference, and one count is 0.8%. Four binary steps run from the most significant bit, and a trial bit is kept when its count is at least 128, since band 0 is the fastest and a kept trial is never slower than the target. A fifth step then counts the kept band's slower neighbour (kept + 1) and takes it if its count is strictly nearer 128. When every bit was rejected, band 0 has not been counted yet, so the fifth step counts band 0 and sets it against band 1's count from the last binary step. Band 1 wins only when it is strictly nearer. When band 15 is kept there is no fifth step. The rule is the same as ``model/search.py`` (``choose_band``).

For example, at N = 32 with the tt table in ``model/pump_table.csv`` a count is fout / 62.5 MHz:

.. list-table::
   :header-rows: 1

   * - Step
     - Band
     - Frequency at vdd/2 (GHz)
     - Count
     - Result
   * - 1
     - 8
     - 5.60
     - 89
     - rejected
   * - 2
     - 4
     - 7.66
     - 122
     - rejected
   * - 3
     - 2
     - 9.10
     - 145
     - kept
   * - 4
     - 3
     - 8.35
     - 133
     - kept
   * - 5
     - 4
     - 7.66
     - 122
     - band 3 stays (5 from 128 against 6)

The search takes 720 cycles (2.9 us) with the fifth step. A count may read one more than the whole part shown, depending on the divider's phase, so a band near a tie (bands 3 and 4 here) can go either way, and both reach 8 GHz inside the tuning window.

ACQUIRE drops ``hold`` and ``clear`` and restarts the lock detector. If lock is not declared within 500 reference cycles (2 us), the sequencer looks at how the slip count (reference edges less fb edges) moved during the attempt. A growing slip count means fb is slow, so the next faster band (band - 1) is tried, and otherwise band + 1. If that attempt misses too, the found band's other neighbour is tried, and then the sequencer gives up in FAIL with ``cal_fail`` high and the pump held again. A neighbour outside 0 to 15 counts as a miss. With ``force_band`` set, the search is skipped, ACQUIRE starts on the band register's value, and a miss goes straight to FAIL.

The sequencer enters LOCKED on the edge after the lock detector declares lock. From reset with fb on target, the start-up takes about 192 + 720 + 258 = 1170 reference cycles (4.7 us).

The first 1024 cycles in LOCKED still belong to the attempt. A loss of lock inside them counts as a miss, exactly as a time-out in ACQUIRE does, and the sequencer goes on to the neighbour toward the slip error, to the other neighbour or to FAIL. The direction is taken from the slip's move since entering LOCKED, as the lock detector saw it on the edge that it dropped lock. This span is needed because the 256-cycle lock alone passes a steady error under 0.78% (see the lock detector below). A band whose top end falls 0.5% short of the target, for example, holds vctrl on the rail, locks once at about cycle 286 and slips by 2 a few hundred cycles later. With the span, it is stepped and the sequencer ends in FAIL. Lock still rises after 256 cycles, so the cold start keeps its 4.7 us, and after the span a loss of lock is only reported.

The sequencer's states are summarised below. Every state goes to SETTLE on a restart or a loss of reference.

.. list-table::
   :header-rows: 1

   * - State
     - Code
     - ``hold``, ``clear``
     - Leaves
   * - SETTLE
     - 0
     - high
     - after 192 cycles, to SEARCH, or to ACQUIRE on the band register's value with ``force_band``
   * - SEARCH
     - 1
     - high
     - after four or five counts of 144 cycles, to ACQUIRE on the band found
   * - ACQUIRE
     - 2
     - low
     - to LOCKED on lock, or after 500 cycles without it to ACQUIRE on a neighbour or to FAIL
   * - LOCKED
     - 3
     - low
     - on a loss of lock in its first 1024 cycles, as ACQUIRE does on a time-out, and never on its own after that
   * - FAIL
     - 4
     - high
     - only on a restart (``cal_fail`` is high here)

Lock detector
-------------

The fb edges are counted in the fb domain by a 12-bit Gray counter, which the reference domain samples through two flops and converts back to binary. The detector works on the 8-bit difference D between the reference edge count and that fb count. On entering ACQUIRE it sets its anchor to D. Each reference cycle in which D stays within 1 of the anchor adds one to a stable count, and any other cycle moves the anchor to D and restarts the count. A stable count of 256 declares lock and remembers the anchor as the lock value.

A steady frequency error makes D drift, so it does not qualify for long. A loop railed 1% low, for example, moves D by one every 100 cycles. An error e moves D by one every 1/e cycles, so D can stay within 1 of a fresh anchor for up to 2/e cycles, which is more than 256 when e is under 0.78%. Such an error is declared locked and then lost within 2/e cycles of lock, which is what the sequencer's 1024-cycle span catches (an error of 0.2% is lost within 1000 cycles).

Monitor
-------

With ``monitor_enable`` set, the monitor counts fb edges over windows of 1024 reference cycles while the sequencer is in LOCKED. The first window starts on the edge that enters LOCKED, so no search or acquisition count reaches it, and each window starts as the last one ends. The count saturates at 2047. A count 3 or more away from 1024 raises ``mon_flag`` until the next window ends and sets the sticky status bit. The last window's count is kept for the bus. A 0.5% error gives 5 counts, so the flag rises at the end of the second window at the latest. Leaving LOCKED aborts the window, and a partial window reports nothing.

Loss of lock
------------

Once locked, a move of D by 2 or more from the lock value drops ``lock``, raises ``lol`` and sets the sticky lol bit. Qualification starts again from the present D, and a fresh lock of 256 cycles sets ``lock`` and clears the ``lol`` pin. The sticky bit stays until it is cleared. In the first 1024 cycles of LOCKED the loss steps the band, as described under start-up. After that, loss of lock is a report only. The sequencer stays in LOCKED, the pump keeps running and the monitor keeps counting, so a steady error is still flagged by the monitor.

Loss of reference
-----------------

A stopped reference also stops every flop that could notice it, so the detector runs in the fb domain (design review finding 10). The ring's floor keeps fb above 31 MHz even with vctrl at 0 V. The reference domain runs a 4-bit Gray count of its edges, which the fb domain samples through two flops. When 16 fb cycles pass with no change, the fb domain sets ``lost``. Fewer than 16 reference edges fit in one fb cycle, so a running reference can never look unchanged.

``lost`` drives ``lor``, forces ``hold`` and ``clear`` high and forces ``lock`` low through gates, not through any ref_clk flop. It also clears the lock detector, the lock flag and the monitor window of the reference domain asynchronously, through a reset synchroniser (``lost_ref``) whose release follows ref_clk. While ``lost_ref`` is high the sequencer sits in SETTLE and the sticky lor bit is set. The last monitor count is kept.

The release is a handshake, because the fb domain sees returning reference edges within a few ns while the reference domain needs a few edges to react (finding 17). A ref_clk flop captures ``lost_ref`` as an acknowledge, so it reads 1 only after real reference edges. The fb domain samples it through two flops and clears ``lost`` only when the sampled reference count has moved again and the acknowledge is 1. ``lost_ref`` then falls two reference edges later, the sequencer starts again from SETTLE with a full band search, and ``lock`` stays low until a fresh lock.

Reading the monitor count
-------------------------

The count is 11 bits wide and is read as two bytes, so it is read from a shadow. Writing 1 to the capture bit of the control register copies the last window's count into the shadow, and registers 0x0D and 0x0E both read the shadow until the next capture. Without it a locked loop, whose count moves between 1023 (0x3FF) and 1025 (0x401) across a byte carry, could read 0x4FF or 0x300 when a window ends between the two reads. The capture write must carry the control register's other bits as they stand, with start at 0, for example 0x0C to keep the monitor enabled with no forced band. It changes nothing else, so a read never restarts the loop or cuts a monitor window short.

Fractional mode and spread spectrum
-----------------------------------

In fractional mode the divider ratio changes every fb cycle, so that its mean is the whole word W = N.F = 3P + S + F/2^24 in steps of 2^-24 (14.9 Hz at 250 MHz). A third-order MASH modulator in the fb domain (``rtl/modulator.sv``) turns W into a count N[k] for every cycle, and the counters get P[k] = N[k] div 3 and S[k] = N[k] mod 3. Spread spectrum subtracts a triangle from W, so the output sweeps down from the set frequency and back. The modulator runs when the fractional bit or the spread bit is set, and we call that modulating. With both clear the logic is in integer mode, and ``p`` and ``s`` come straight from the P and S registers, exactly as before.

The modulating flag also leaves the logic as the output ``frac``, from a ref_clk flop that follows the mode register one reference cycle after the write. The analog side uses it for the detector's DN stretch, the sampling switch and the choice of pump table, so that spread on an integer channel gets the same offset as a fractional channel. A flop rather than a gate drives it, because a mode write from fractional to spread alone would otherwise let the OR of the two bits glitch.

.. list-table::
   :header-rows: 1

   * - Mode register (0x12)
     - Setting
     - ``frac``
   * - 0x04
     - integer
     - 0
   * - 0x05
     - fractional
     - 1
   * - 0x06
     - spread on an integer channel
     - 1
   * - 0x07
     - fractional with spread
     - 1

The word
^^^^^^^^

The reference domain forms the word W = (3P + S)·2^24 + F, a 30-bit number with F counted only while the fractional bit is set, and the spread step (W·D) >> 27, truncated, where D is the depth register. With the spread bit clear the step is sent as 0, so the depth register then reaches nothing. For example, 7.875 GHz is N = 31.5, which is P = 10, S = 1 and F = 0x800000, so W = 528482304 and, with the reset depth D = 157, the step is 618.

The word, the step and the spread and dither bits cross to the fb domain together through a toggle handshake (``rtl/word_sender.sv``). When the registers no longer match the bundle last sent and no request is in flight, the sender loads the bundle into its own flops and toggles the request. The fb domain samples the request through two flops, takes the bundle on the edge after and returns the request level as the acknowledge, which the reference domain samples through two flops. The bundle stays still from the toggle until the acknowledge is back, so it needs no synchroniser of its own. A transfer takes about three fb cycles and four reference cycles. A run of writes can send an intermediate setting, but the last bundle always matches the registers. The bundle also carries a renew bit, set when anything but the step differs from the bundle sent before.

On taking a bundle with the renew bit set, the fb domain restarts the triangle on the next edge and holds the modulator clear for three edges. The word reaching the modulator then belongs wholly to the new bundle, and the modulator starts from its seed. A clear sets the accumulators and carry delays to 0, the PRBS to 0x0001 and N to the integer part of the word. In integer mode the modulator is held clear, so its N is the integer part. A bundle that brings only a new step (a depth write with spread on) clears nothing, and the triangle takes the step at its bottom (below).

The modulator
^^^^^^^^^^^^^

The modulator is a MASH 1-1-1 on the fraction of the word it is given, W_k. Three 24-bit accumulators run in cascade, each adding the one before it after its update, and the carries are combined as c1 + (1 - z^-1)·c2 + (1 - z^-1)^2·c3. The result y_k runs from -3 to +4, and N[k] = floor(W_k/2^24) + y_k is registered on fb's rising edge. With the dither bit set, bit 14 of a PRBS15 (x^15 + x^14 + 1) is added to the first accumulator's input, but only while W_k has a fraction, so an integer word such as N = 32.0 gives N[k] = 32 every cycle. N[k] runs from 16 to 35 (P[k] from 5 to 11) over every setting with spread.

The dither is one-sided, so the mean of N[k] sits half an LSB above the word: +7.45 Hz at the output on every fractional and spread channel, about 1 ppb at 7.875 GHz. We keep it on purpose. A symmetric ±1/2 LSB dither gives the exact mean, but with no drift left in the accumulators the modulator falls into the rational word's own long cycle, and at N = 31 + 2^-6 the frac bench's largest bin rose by 1.9 dB to −32.5 dBc at fref/128 on the worst mismatch seed (doc/failures/dither-symmetric-spur.rst).

The triangle
^^^^^^^^^^^^

The triangle (``rtl/spread.sv``) has a 13-bit phase that steps once an fb cycle and wraps after 8191, so one period is 8192 fb cycles, 30.52 kHz in lock. The phase folds into t = 0 to 4095 and back, and the offset is (t + 1) times the step. The word given to the modulator is W_k = W - offset in spread mode, registered, and the subtraction borrows into the integer part, so integer channels spread too. The peak offset is 4096 steps, D·2^-15 of W, which is 4791 ppm at the reset depth. At N = 20.0 the step is 392 and N.F sweeps down to 19.904, with N[k] down to 17 or 16. The offset register adds or takes off one step a cycle, and it holds across the two turning points (phase 4095 to 4096 and 8191 to 0), so no multiplier sits in the fb path.

A depth write in lock with spread on sends a new step without the renew bit. The triangle keeps its phase and its old step until the bottom, and on the edge from phase 8191 to 0, where the offset is one step, it loads the new step as the offset and counts on with it. The word then moves by the difference of the two steps, at most 163/2^27 of W (1.2 ppm), and the sweep carries on with the new depth. The earlier design cleared the modulator and restarted the triangle at its bottom, a jump of up to 4800 ppm (design review finding 36).

While the sequencer is in SETTLE or SEARCH, the phase is held at 2048 (offset 2049 steps, half the depth), so the band search counts the middle of the sweep. The sequencer's state sets a reference-domain flop whose level crosses through two fb flops. When it falls, the phase runs on from 2048.

Falling-edge launch
^^^^^^^^^^^^^^^^^^^

The modulator's N[k], registered on a rising fb edge, is split into P[k] and S[k] by a table on the next rising edge and launched on the falling edge after that. The launch flops drive ``p`` and ``s`` through a multiplexer with the register values, and its select is the fb domain's modulating flag, moved on the same falling edge. The counters read s1 at the reload and again one prescaler cycle later while fb is high. A launch just after the rising edge would reach that second read, and each count would be off by s1[k+1] - s1[k]. The mean ratio stays right, but the unshaped one-cycle error gives about 16 ps rms at N = 31.5. fb falls after that second read, and the next reload comes at least 13 input periods later (1.3 ns at 10 GHz), so every count runs on the values launched before its reload. Reading the pins after each falling edge therefore gives the modulator's sequence, one fb cycle behind N (N[k] registered on rising edge k appears on the pins after the fall that follows rising edge k + 1).

The split has its own register because fb is high for one prescaler cycle only, 300 ps at 10 GHz, which is too short for the table behind the modulator's flops at the slow corner (doc/failures/flow-modulator-adders.rst). The flow times the rise-to-fall path against a fall 300 ps after the rise and bounds the launch from fb's fall at the ``fb_clk`` pin to the ports at 500 ps. In the routed design of commit 27bc340 (flow bench, 2026-12-23; a development commit of the fractional mode whose history was lost, whose work is in fe6bbe1) the launch flops reach the ports 344 to 353 ps after the fall at the slow corner and 175 to 178 ps at the fast corner, clock tree included. The select flop's paths take up to 372 and 191 ps. A bench that drives the counters' pins for the logic should take these delays.

Settings and restarts
^^^^^^^^^^^^^^^^^^^^^

A write of P, S, any byte of F or the mode register is judged on the whole setting it would leave: 20 <= 3P + S and 3P + S + F/2^24 <= 32, with the other registers as they stand. F counts only while the fractional bit is set or is being set by the write, because the loop never sees F in integer mode. In fractional mode N = 32 takes only F = 0, and a mode write that sets the fractional bit with 3P + S = 32 and F other than 0 is refused. A refused write keeps the old value and sets the write error bit. The depth register takes D from 0 to 163 (4974 ppm), and a larger D is refused in the same way. To reach N = 31.5 from reset (N = 32), for example, S = 1 is written first, then F[23:16] = 0x80 and then the mode register with the fractional and dither bits (0x05).

Leaving fractional mode keeps F in its register, so the channel can go back to it. From N = 31.5 a write of 0x04 to the mode register gives integer N = 31, and S = 2 then gives N = 32 with F = 0x800000 still held. The earlier design judged F in every mode and refused that write, so the 8 GHz channel was lost after any fractional use (design review finding 32). A write of 0x05 at that point is refused, since it would give 32.5.

Only an accepted write that changes P, S, F or a mode bit restarts the sequencer, and a write of the same value does not. A depth write never restarts. With spread on it reaches the triangle through the handshake as above, and with spread off it changes the register alone. In the example above each of the three writes restarts the sequencer, and the band search follows the last one.

Restarts
--------

The sequencer restarts in SETTLE on a write of 1 to ``start``, on an accepted write that changes P, S, F or a mode bit (on the same edge as the write), and on the release of a loss of reference. A write of the control register with ``start`` at 0 (a capture, for example) does not restart it. A restart clears ``lock``, the ``lol`` and ``mon_flag`` pins and ``cal_fail``, and aborts the monitor window. Sticky status bits are kept.

A write of P or S is judged on the setting it would leave. The byte must be in range (6 to 10 for P, 0 to 2 for S), and N = 3P + S with the other register as it stands must lie in 20 to 32. Otherwise the write is refused: the old value stays, the write error bit is set and the sequencer is not restarted. In fractional mode with a fraction set, N = 32 is refused too (see above). Only P = 6 with S = 0 or 1 (N = 18 or 19) lies outside, so every valid setting is reached by writing P first and then S, except a setting with P = 6, which needs S = 2 and is reached by writing S = 2 first and then P = 6. Going from P = 10, S = 0 (N = 30) to N = 20, for example, takes S = 2 (N = 32) and then P = 6. Each write that changes a register restarts the sequencer, and the last one decides the search's target. The band in use is kept through SETTLE, so the ring stays where it was until the first trial. After reset the band is 8, the first trial, which keeps the ring near mid range and inside what the divider counts while it settles.

Clock domains and crossings
---------------------------

Every signal that crosses between the domains is one of the crossings in the table below. The outputs ``lock``, ``hold`` and ``clear`` combine a reference-domain flop with ``lost`` in a gate, and ``p`` and ``s`` select between reference-domain registers and fb-domain flops, which is intended.

.. list-table::
   :header-rows: 1

   * - Signal
     - From
     - To
     - Crossing
   * - ``rst_n``
     - pin
     - both
     - reset synchroniser in each domain (asynchronous assert, two-flop release)
   * - fb edge count
     - fb
     - ref
     - 12-bit Gray count from flops, two flops
   * - reference edge count
     - ref
     - fb
     - 4-bit Gray count from flops, two flops
   * - ``lost``
     - fb
     - ref
     - reset synchroniser (``lost_ref``)
   * - acknowledge
     - ref
     - fb
     - single-bit level, two flops
   * - word request
     - ref
     - fb
     - toggled level from a flop, two flops
   * - word bundle (word, step, spread, dither, modulating, renew)
     - ref
     - fb
     - flops held still while the request is in flight, taken after the request's two flops
   * - word acknowledge
     - fb
     - ref
     - toggled level from a flop, two flops
   * - search (SETTLE or SEARCH)
     - ref
     - fb
     - single-bit level from a flop, two flops

Because the Gray counts are sampled a few cycles late, every count in the search and the monitor is taken as the difference of two samples, which cancels the delay.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - ``ref_clk``
     - in
     - 1
     - reference, 250 MHz
   * - ``fb_clk``
     - in
     - 1
     - divider output (fout/N)
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, low active
   * - ``reg_addr``
     - in
     - 5
     - register address
   * - ``reg_wdata``
     - in
     - 8
     - write data
   * - ``reg_we``
     - in
     - 1
     - write strobe, taken on the ref_clk rising edge
   * - ``reg_rdata``
     - out
     - 8
     - read data of ``reg_addr``, combinational from reference-domain registers
   * - ``band``
     - out
     - 4
     - ring band (0 is the fastest)
   * - ``code``
     - out
     - 4
     - pump DAC code, the entry for ``band`` of the integer pump table, or of the fractional one while ``frac`` is high
   * - ``p``
     - out
     - 4
     - P (6 to 10), or P[k] (5 to 11) from fb's falling edge while modulating
   * - ``s``
     - out
     - 2
     - S (0 to 2), or S[k] from fb's falling edge while modulating
   * - ``hold``
     - out
     - 1
     - pump hold, ties vctrl to vdd/2
   * - ``clear``
     - out
     - 1
     - holds both PFD states cleared
   * - ``lock``
     - out
     - 1
     - lock flag, forced low by loss of reference
   * - ``lol``
     - out
     - 1
     - loss of lock
   * - ``lor``
     - out
     - 1
     - loss of reference, from the fb domain
   * - ``mon_flag``
     - out
     - 1
     - the last completed monitor window was off by 3 or more
   * - ``cal_fail``
     - out
     - 1
     - sequencer in FAIL
   * - ``frac``
     - out
     - 1
     - modulating flag (fractional or spread bit), from a ref_clk flop, for the detector's stretch, the sampling switch and the pump table's choice

The top also carries ``seq_state``, the sequencer's state code, for the cocotb harness.

Registers
---------

Writes are taken on the ref_clk rising edge, and reads of unused addresses (0x15 to 0x1F) return 0.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
   * - 0x00
     - control
     - [0] start (write 1 to restart, reads 0), [1] force_band, [2] monitor_enable, [3] capture (write 1 to copy the monitor count into its shadow, reads 0)
     - 0x04
   * - 0x01
     - p
     - [3:0] P. A write of a byte outside 6 to 10, or one that leaves 3P + S under 20 or over 32, is refused, and so is one that leaves 3P + S + F/2^24 over 32 in fractional mode.
     - 10
   * - 0x02
     - s
     - [1:0] S. A write of a byte outside 0 to 2, or one that leaves 3P + S under 20 or over 32, is refused, and so is one that leaves 3P + S + F/2^24 over 32 in fractional mode.
     - 2
   * - 0x03
     - band
     - write: forced band [3:0], read: band in use
     - 0
   * - 0x04 to 0x0B
     - pump table
     - address 0x04 + k holds band 2k in [3:0] and band 2k + 1 in [7:4]
     - ``model/pump_table.csv``
   * - 0x0C
     - status
     - [0] lock, [1] lol, [2] lor, [3] mon_flag, [4] cal_fail, [5] write error
     - 0
   * - 0x0D
     - monitor count low
     - captured count [7:0], from the shadow
     - 0
   * - 0x0E
     - monitor count high
     - captured count [10:8] in [2:0], from the shadow
     - 0
   * - 0x0F to 0x11
     - fraction
     - F[7:0], F[15:8] and F[23:16]. In fractional mode a write that leaves 3P + S + F/2^24 over 32 is refused. In integer mode every value is taken.
     - 0
   * - 0x12
     - mode
     - [0] fractional, [1] spread, [2] dither. A write that sets the fractional bit with 3P + S = 32 and F other than 0 is refused.
     - 0x04
   * - 0x13
     - spread depth
     - D, the down-spread depth in steps of 2^-15 (30.5 ppm). A write over 163 is refused. A write in lock with spread on takes effect at the triangle's next bottom, without a restart.
     - 157
   * - 0x14
     - sequencer
     - [2:0] state: SETTLE 0, SEARCH 1, ACQUIRE 2, LOCKED 3, FAIL 4
     - 0
   * - 0x15 to 0x1C
     - fractional pump table
     - address 0x15 + k holds band 2k in [3:0] and band 2k + 1 in [7:4], used while modulating
     - each band's code in ``model/pump_table.csv`` less one, at least 1

In the status register, lock and cal_fail are live and the other bits are sticky. Writing 1 to a sticky bit clears it, and an event on the same edge wins. Both pump tables' reset values are in ``rtl/pump_table_pkg.sv``, which ``python3 rtl/pump_table_pkg.py`` writes from ``model/pump_table.csv`` and which must be regenerated whenever the table changes. The fractional table's rule is ``fractional_codes()`` in ``model/pump_table.py``. The sampler's hold widens the loop, and one pump unit less brings the fractional bandwidth back inside its window. With today's table that gives code 6 on band 0 and code 5 on bands 1 to 15.

Connection to the analog top
----------------------------

The outputs drive the pins of ``blocks/gismon.spice`` bit for bit, least significant bit first.

.. list-table::
   :header-rows: 1

   * - Logic output
     - gismon.spice pins
   * - ``band[0]`` to ``band[3]``
     - ``b0`` to ``b3`` (``b3`` switches eight units of bank capacitance)
   * - ``code[0]`` to ``code[3]``
     - ``c0`` to ``c3``
   * - ``p[0]`` to ``p[3]``
     - ``p0`` to ``p3``
   * - ``s[0]``, ``s[1]``
     - ``s0``, ``s1``
   * - ``hold``
     - ``hold``
   * - ``clear``
     - ``clear``
   * - ``frac``
     - ``frac`` (the detector's DN stretch and the sampling switch)

``code`` is taken from the fractional pump table while ``frac`` is high and from the integer table otherwise. The choice is made by the same flop that drives ``frac``, so ``code``, the stretch and the sampling switch change on the same reference edge. A mode write restarts the sequencer on its own edge and reaches ``frac`` and ``code`` one edge later, during the settle wait, so the band search already runs on the new code.

Checks
------

The RTL checks below run on Icarus Verilog 13 and Yosys 0.69 and need no ngspice. The closed-loop cases against the edge model are in the cocotb bench in ``tb/``. The results are from commit 27bc340, with the fractional mode. Its own cases in the logic bench are not written yet, and the 23 cases below run in integer mode.

.. list-table::
   :header-rows: 1

   * - Check
     - Command
     - Result (2026-12-23)
   * - Generic synthesis
     - ``python3 tb/synth.py build/synth``
     - 4933 cells, 0 latches
   * - Reset test
     - ``python3 tb/reset.py build/reset``
     - 0 output bits unknown after reset
   * - Directed start-up, retries, loss of lock in the first locked cycles, loss of reference, 1% error, capture and register writes on a toy oscillator
     - ``python3 -m pytest -q tests/test_sequence.py``
     - 12 cases pass
   * - The logic closed around the edge-by-edge model on the tt, ss and ff blocks, 23 cases (bench ``logic``)
     - ``signoff sim signoff/gismon.toml logic --corner tt``
     - 0 failures in 23 cases
   * - The same bench with the nine fractional cases below, 32 cases in all
     - ``signoff sim signoff/gismon.toml logic --corner tt``
     - 0 failures in 32 cases, 110 s of CPU (2026-12-23)
   * - The same bench with the four cases of the fractional repairs, 36 cases in all (commit 7b7f578)
     - ``signoff sim signoff/gismon.toml logic --corner tt``
     - 0 failures in 36 cases, 123.2 s of CPU (2026-12-24)
   * - The routed logic of commit 7b7f578 (flow bench)
     - ``signoff sim signoff/gismon.toml flow --corner tt``
     - setup slack 0.054 ns (slow), hold slack 0.017 ns (fast), 0 routing, slew and capacitance violations, 2971 um^2, 1541 s of CPU and 604 s of wall time (2026-12-24)
   * - The same 36 cases with the one-sided dither kept (commit d822715)
     - ``signoff sim signoff/gismon.toml logic --corner tt``
     - 0 failures in 36 cases, 139.7 s of CPU beside the frac and flow benches (2026-12-24). With ``modulator_carry_late`` applied to a copy, 9 of the 36 fail
   * - The routed logic of commit d822715 (flow bench)
     - ``signoff sim signoff/gismon.toml flow --corner tt``
     - setup slack 0.072 ns (slow), hold slack 0.020 ns (fast), 0 routing, slew and capacitance violations, 2915 um^2, 1522 s of CPU and 627 s of wall time (2026-12-24)
   * - The 37 cases with the fractional pump table (commit 3597444)
     - ``signoff sim signoff/gismon.toml logic --corner tt``
     - 0 failures in 37 cases, 0 latches, 0 outputs unknown after reset, 54.7 s of CPU (2026-12-24). ``fractional_table_follows_the_mode`` takes under 0.1 s
   * - The routed logic with the fractional pump table (commit 4760afd, flow bench)
     - ``signoff sim signoff/gismon.toml flow``
     - setup slack 0.060 ns (slow, modulation.modulating to the ``s[0]`` port, a path the change did not touch), hold slack 0.019 ns (fast), 0 routing, slew and capacitance violations, 3149 um^2, 883 s of CPU and 370 s of wall time (2026-12-24)

The 36-case run shared the machine with other runs, and its 30 cases that did not change took 1.20 times the CPU they took in a run of the parent commit (18a754e) earlier that day. Scaled by that, the cases come to 95 s and the dither case's Icarus run adds 2.4 s, against 99.5 s for the parent's 32 cases. ``modulator_full_range`` runs shorter (N[k] = 17 in place of 16 at N = 20, half a triangle period at N = 32) and the closed-loop depth write in ``spread_switched_in_lock`` runs 1000 reference cycles in place of 2500, which pays for the new cases.

Fractional cases
----------------

The fractional cases compare the N[k] that the logic launches with ``model/mash.py``, which is written from the modulator's equations and not from the RTL. N[k] is read as 3p + s after every fb falling edge, together with the word's acknowledge and the fb domain's search level. The model replays the triangle from the capture of the last word, taking the search level edge by edge, and starts a cleared modulator on the count four fb edges after the capture (three edges of clear and one for the registered word). Every count from there to the end of the run must agree exactly.

Two cases run on plain clocks, both at 250 MHz with fb 1.3 ns behind ref, because the closed loop costs about 0.25 s of CPU a microsecond. ``modulator_sequence`` runs 10^5 counts at N = 31 + 0.5 + 2^-9 with dither. Before the exact match, it judges the accumulated phase error, the sum of N[k] - W_k/2^24. Its spectrum must rise at 40 ± 5 dB/decade between 0.002 and 0.02 of the fb rate, taken from the power in the two halves of that band, and its power there must lie within 3 dB of a third-order MASH's, (1/6) |2 sin(pi f)|^4. The design gives 40.2 dB/decade and +0.13 dB. ``modulator_full_range`` sets N = 20 and then N = 32 with the deepest spread (depth 163) and runs until N[k] = 17 is seen, so N[k] covers 17 to 35 and P covers 5 to 11. It used to wait for 16, which took 19748 counts. ``tb/frac_sequence.py`` takes N[k] = 16 from the modulator's RTL at the bottom of the same triangle, and the divider bench runs it.

The closed-loop cases run with the harness's ``launch`` option. The model then takes the p and s present at each reload, which are those launched on the previous fb falling edge, and the harness stops the model at every fb fall to read them.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
   * - ``fraction_written_in_lock``
     - F and the fractional bit written at N = 31 in lock restart the sequencer, and it relocks on the new word. Rewriting the mode with its own value restarts nothing.
   * - ``integer_fractional_integer``
     - N = 26 to 26 + 1/3 and back. In integer mode every count launches 26 and the pins read the registers' P and S.
   * - ``spread_switched_in_lock``
     - The spread bit restarts the sequencer and N[k] carries the triangle's offset. A depth write sends one bundle and clears nothing, with no restart and no loss of lock over the next 1000 reference cycles.
   * - ``full_range_near_20_and_32``
     - N = 20 + 2^-16 and N = 32 - 2^-24 with the deepest spread hold lock, with P from 5 to 11.
   * - ``spread_on_integer_channels``
     - At N = 20 and N = 32 with F = 0 the word borrows into the integer part (design review finding 27), and N[k] averages the words' mean just under N.
   * - ``reference_loss_while_modulating``
     - A 1 us loss of reference with spread on raises lor, hold and clear as in integer mode, and the loop relocks. The modulator runs on through it.
   * - ``refused_fractional_settings``
     - F = 2^-24 or 0.5 at N = 32, a depth of 164 or 255, and P = 6 or S = 3 at N = 21.5 are refused. Nothing changes, nothing restarts, no word is sent and the write error bit is set.

Five more cases cover the repairs of design review findings 32, 35, 36 and 39 and the fractional pump table. Four run on plain clocks, on which the lock detector also sees lock, and one runs the modulator alone.

In fractional mode the closed-loop cases drive the fractional table's codes into the model, so the test blocks carry the pump currents and offset of code 5 as well as codes 6 and 7. ``make cases`` measures the integer table's codes only, so code 5 was measured at each corner with ``python3 tools/pump_codes.py CORNER RUN --out DIR`` on the header and cells of a ``cases`` run of the same commit (schematic, 2026-12-24), and the tool records this in each file's ``generated_by``. The same run gave codes 6 and 7 the committed currents exactly and offsets within 0.16 ps of the committed ones. A new ``make cases`` drops code 5 again until the cases bench measures both tables' codes, and the fractional cases then fail on the missing code.

.. list-table::
   :header-rows: 1

   * - Case
     - Checks
   * - ``integer_n32_after_fractional``
     - From reset, S = 1, F = 0x800000 and mode 0x05 are taken. Mode 0x04 then launches N = 31, and S = 2 is taken with no error bit and launches 32. Mode 0x05 at that point is refused: the error bit is set, the mode reads 0x04, N stays 32 and nothing restarts.
   * - ``frac_flag_per_mode``
     - ``frac`` reads 0 after reset and 0, 1, 1, 1 and 0 for modes 0x04, 0x05, 0x06 (spread on the integer channel N = 31), 0x07 and 0x04.
   * - ``fractional_table_follows_the_mode``
     - Registers 0x15 to 0x1C read the fractional table's reset values, and 0x9A written to 0x18 reads back with no other table byte changed. With band 7 forced, ``code`` is the integer table's entry in mode 0x04, the fractional table's (0xA, as written) in modes 0x05 and 0x06, and the integer table's again in mode 0x04. At every cycle from each mode write on, ``code`` is the entry of the table that ``frac`` names, so it never changes a cycle before or after ``frac``.
   * - ``dither_mean_offset``
     - ``rtl/modulator.sv`` runs alone in Icarus (``tb/dither_mean.py``) for 2^18 counts on N = 31.5 + 2^-9 from a clear. The mean of N[k] less the word must equal the PRBS's ones over the run in LSBs, exactly, and lie within 0.1% of half an LSB (2^-25 cycles, 7.45 Hz).
   * - ``depth_written_in_lock``
     - In LOCKED at N = 31.5 + 2^-9 with spread, the depth goes from 157 to 100. Over the next 8256 fb cycles the modulator is never cleared, the sequencer stays in LOCKED and the phase steps by one every cycle. The offset is (t + 1) times 618 up to the bottom and (t + 1) times 393 from there. With spread off, a depth write of 60 sends no bundle, restarts nothing, and N[k] still agree with the model from the mode write on.

The mean of N[k] over a run is the word plus the change in the modulator's state, which is a few counts at most, so over 2^18 counts a mean taken plainly resolves only about 2^-16 cycles. The testbench therefore also prints the state that the run leaves. Over K counts from a clear, the first accumulator's inputs add up to 2^24·(ΣN[k] - K·floor(W) - c2[K-1] - c3[K-1] + c3[K-2]) + acc1, and that less K·F is the dither's own sum, so the mean is exact at any length. 2^18 counts (eight PRBS periods and 8 cycles) cost about 2.4 s of CPU. ``tests/test_dither_mean.py`` checks the same sum against the PRBS over 4096 counts.

The planted fault ``modulator_carry_late`` (``tests/faults/modulator_carry_late.patch``) takes the second stage's carry one cycle late. The first stage's error is then shaped by (1 - z^-1)^2 instead of being cancelled. On a copy with the patch, 8 of the 32 cases fail: every fractional case except the refused settings, which run at F = 0. ``modulator_sequence`` reads 2.1 dB/decade and +23.75 dB there. On commit 7b7f578 the fault fails 9 of the 36 cases, the eight above and ``depth_written_in_lock``, whose spread-off part compares N[k] with the model. ``dither_mean_offset`` passes under the fault, since a late carry still adds up to the same mean. The fault ``band_search_reversed`` fails 25 of the 36.
