Bias: the tail replica no longer copied the latch
=================================================

The CML tails take vbn from a replica of one latch's conducting side in blocks/bias.spice (Rrep, Nrd, Nrc, Nrt), which an amplifier holds at vsr, so the swing is 0.357 vdd at any load spread. When the latch pairs went from five to ten fins for matching (doc/failures/divider-mismatch.rst), the replica's sample device Nrd stayed at five. It needed about 55 mV more Vgs than the latch's conducting device at ss, so its tail saw 49 mV less Vds than the latch tails did. The amplifier then set vbn for the replica's tail, and the latch tails, with more Vds, carried 32.9 uA where the replica carried 31.5 uA. Every latch swung 11 mV more than the replica, and a pair device's Vds is its Vgs less the swing. The divider bench's headroom_mv read -1.56 mV at ss (``signoff sim signoff/gismon.toml divider --corner ss``, commit cabbbce, 2026-12-23, schematic), -37.8 mV on the worst mismatch seed and -25.0 mV at the ss passive crossing.

Fix
---

The replica now copies the latch device for device, flavour and fins included. Copying alone was not enough, because the ten-fin rvt pairs themselves sat at their Vdsat at ss (5.2 mV in attempt 1 below). So the latch changed too:

.. list-table::
   :header-rows: 1

   * - Device
     - Before
     - After
     - Reason
   * - cml_latch Nsp/Nsn, Nhp/Nhn; cml_latch_mc Nhp/Nhn, Nqp/Nqn
     - rvt, 10 fins
     - sram, 20 fins
     - the higher threshold raises the pair's Vgs and so its Vds; the fins halve the density, so Vdsat falls and the pair offset sigma goes from 8.9 to 6.3 mV
   * - cml_latch_mc Nsp/Nsn (Q1 pair, half current)
     - rvt, 6 fins
     - sram, 12 fins
     - as the other pairs
   * - tails (Ntail, Ntailh, Ntailm; Ntails at half)
     - lvt, 16 fins (8)
     - rvt, 32 fins (16)
     - the sram pairs take Vds from the tail, and low loads at ss call for 57 uA. The wider tail has a lower Vdsat, and rvt lifts vbn to the amplifier's mirror node, so the amplifier's systematic offset stays under 7 mV
   * - bias Nrd, Nrc, Nrt
     - rvt 5, slvt 8, lvt 16
     - sram 20, slvt 8, rvt 32
     - as the latch's sample device, clock switch and tail

The clock switches and the modulus stack keep their sizes, so the splitter's load is unchanged. The current is unchanged too, since the replica sets it from the same swing and load.

Attempts
--------

Each attempt was judged with the divider bench's held-clock headroom deck alone (``least_headroom`` in benches/divider.py, about a minute of CPU), on scratch copies of the blocks from commit cabbbce (schematic, 2026-12-23). The passive crossing is ss with rscale 0.8, cscale 0.9 and rload 0.7, where the replica asks for 57 uA. The least device is named in parentheses.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - ss (mV)
     - ss passive crossing (mV)
     - ff (mV)
   * - 0
     - blocks as before
     - -1.6 (hold pair)
     - -25.0
     - 38.0
   * - 1
     - Nrd at 10 fins
     - 5.2 (hold pair)
     - 16.4 (modulus tail)
     - 44.1
   * - 2
     - 1, with the pairs and Nrd at 40 nm
     - 4.3 (hold pair)
     -
     -
   * - 3
     - 1, with sram pairs and Nrd at 10 fins
     - 43.5 (modulus tail)
     - -55.1 (modulus tail)
     -
   * - 4
     - 1, with sram pairs and Nrd at 20 fins
     - 54.8 (hold pair)
     - -0.3 (modulus tail)
     -
   * - 5
     - 4, with 32-fin lvt tails
     - 48.6 (hold pair)
     - 16.9 (modulus tail)
     -
   * - 6
     - 5, with the amplifier at 40 nm and its mirror at 100 nm
     - 54.2 (hold pair)
     - 22.1 (modulus tail)
     - 106.4
   * - 7
     - 6, with rvt tails
     - 62.1 (hold pair)
     - 22.0 (modulus tail)
     - 108.9
   * - 8
     - 5, with rvt tails and the amplifier as before (kept)
     - 57.2 (hold pair)
     - 16.1 (modulus tail)
     - 107.4

Longer pairs (attempt 2) gain nothing, because their Vdsat rises with their Vgs. The sram flavour moves about 78 mV of the stack from the tail to the pair, which is too much at ten fins (attempt 3). The 32-fin lvt tails pulled vbn down to 241 mV at ss, 63 mV under the amplifier's mirror node, and its offset grew to 16 mV of extra swing (attempt 5). Attempts 6 and 7 raise the amplifier's gain, but attempt 7 gains its passive-crossing margin from a swing 9 mV under the intended one, so we kept attempt 8. Its replica output sits within 7 mV of vsr at ss, ff and every crossing we ran (5.6 mV at ss, 1.0 mV at ff, 0.3 mV at the passive crossing). It also reads 97.5 mV at ss, -40 C (modulus tail) and 52.7 mV at ff, 125 C, 0.665 V (hold pair).

Results
-------

The divider bench on the kept design (``signoff sim signoff/gismon.toml divider --corner ss`` and ``--corner ff``, schematic, commit 6e6cd25, 2026-12-23) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss (8.8 GHz), before and after
     - ff (10 GHz), before and after
   * - ratios correct
     - 13 and 13
     - 13 and 13
   * - headroom_mv
     - -1.56 and 57.23 (hold pair)
     - 37.95 and 107.43 (hold pair)
   * - divider_cpu_s
     - 969 and 994
     - 373 and 984

The figures before come from the same command at commit cabbbce for ss and from the CI run of commit 4e52e0f (doc/datasheet.rst) for ff. Today's runs shared the machine with several others, where ngspice took about twice the CPU of the CI run (969 s at ss before the change, against 448 s in CI), so the CPU after the change should be compared with the 969 s and not with the CI figures. With mismatch (``make divider-mismatch SEEDS=8``) the worst seed went from -37.8 to 22.8 mV at ss and from -19.1 to 50.8 mV at ff, with every ratio correct at every seed, and the ss passive crossing from -25.0 to 16.1 mV with 13 ratios. The design notes (Prescaler headroom and the bias replica) have each seed and the runs.
