Mismatch writer refused the spur bench's loop filter
====================================================

The divider's mismatch run needed each FinFET's draw by its path, so ``model/mismatch.py`` gained ``drawn()``, and ``apply()`` was rewritten to call it. ``drawn()`` raises on an instance that holds no FinFET, because such a copy would carry no mismatch. The spur bench copies the loop filter (resistors and capacitors only) along with the detector, pump and bias, so every spur run stopped with "xfilter (loop_filter) holds no FinFET". The first whole ``.ci/run`` after the change (commit 94032ce, 2026-12-23) failed the spur and spur_samples rows at all three corners with no value, while every other row was met and the four faults were caught.

``apply()`` now passes ``passive_ok=True``, so a passive instance is copied as it is, and the divider's run keeps the strict check. Against the code before the change, ``apply()`` writes the same netlist text for the spur bench's four instances at seeds 1, 7 and 20 (compared on the tt netlist of that run). A pytest case now copies a passive instance through ``apply()``.
