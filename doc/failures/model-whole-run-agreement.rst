Model against the whole transistor run at ss
============================================

The edge model followed the settling run within 1.9% of the step at every corner, but ``make model CORNER=ss N=32`` against the whole transistor run of 2026-12-23 (commit ac00c48, schematic) read 14.2 ps, 6.93% of the 205 ps step. The model overshot to +21.8 ps where the whole run reached +7.6 ps, and at 360 ns it read +5.4 ps against 0.0 ps. At tt, N = 20, the same comparison read 2.63%.

Cause
-----

The whole run did not settle at its preset vctrl. Its ring, with the prescaler and counters dividing and the pump running, locked 0.92 mV lower at ss (0.30556 V against 0.30648 V), where the ring's bench curve runs 0.053% slow. The preset therefore gave the whole loop a frequency step as well as the phase step, and the loop spent part of its correction on it, which took most of the overshoot away. The model, started on the curve, saw a phase step alone. The ring's bench curve is right for a ring alone (a static run agreed within 0.02%), and with the pump idle the ring in the whole synthesizer ran 0.06% slow of it, so the shift belongs to the locked loop and its mechanism is still open. A two-number fit also puts the whole run's static offset near -4 ps, against +0.95 ps from the open-loop charge method.

Fix
---

``model/edge.py`` runs the model's ring a stated share off its curve from the start (``error`` in ``Loop``, ``start_count`` and ``phase_step``, and ``lock_error`` for the share at a lock point). ``make model`` takes the share from the record's settled vctrl and fout, so the model sees the same frequency step as the whole run, and prints the figure on the curve as measured beside it. On the same records the figure came to 2.37% at ss (4.87 ps) and 1.25% at tt (2.56 ps), 90 edges each (``make model``, 2026-12-23, model with the logic in Icarus). The static offset is left as the block runs measure it, and it is most of what remains.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Model change, ss record
     - Largest difference
   * - 1
     - Kvco near lock scaled by 0.9, 0.8 and 0.7
     - 15.8, 18.0 and 25.3 ps (worse)
   * - 2
     - static offset alone, -20 to +4 ps
     - 4.3 ps at -8 ps
   * - 3
     - ring error alone, 0 to 0.07%
     - 3.8 ps at 0.07%, 4.9 ps at the lock point's 0.053%
   * - 4
     - ring error and static offset together
     - 1.5 ps at 0.04% and -4 ps
   * - 5
     - ring error from the lock point, kept (``make model``)
     - 4.87 ps, 2.37%
