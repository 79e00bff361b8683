Plots
=====

Both plots are generated files, made from schematic runs at tt.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
     - Generator
   * - ring_tuning_tt.png
     - output frequency of all 16 bands across the tuning window
     - ``python3 benches/ring.py --replot build/signoff/gismon.sim.ring/spec/ring/tt/command.log doc/plots/ring_tuning_tt.png``, from the output of ``signoff sim signoff/gismon.toml ring --corner tt``
   * - lock_tt.png
     - vctrl and the phase error at each reference edge after the 205 ps step, N = 32
     - ``python3 benches/loop.py --replot build/signoff/gismon/spec/loop/tt doc/plots/lock_tt.png``, from the folder of the loop bench's tt run
