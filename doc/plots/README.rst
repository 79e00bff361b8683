Plots
=====

Every plot is a generated file. All but logic_routed.png are made from schematic runs.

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
     - ``python3 benches/loop.py --replot build/signoff/loop_whole_tt/spec/loop_whole/tt doc/plots/lock_tt.png``, from the folder of the whole transistor run of ``make loop CORNER=tt N=32``
   * - lock_frac_tt.png
     - vctrl and the phase error at each reference edge after the 205 ps step in fractional mode, N = 31 + 8421376/2^24, with the fractional logic's RTL in the loop
     - ``python3 benches/loop.py --replot build/signoff/loop_whole_frac_tt/spec/loop_whole/tt doc/plots/lock_frac_tt.png``, from the folder of the whole transistor run of ``make loop MODE=frac CORNER=tt``
   * - phase_noise_tt.png, phase_noise_ss.png
     - random jitter estimate at 8 GHz by source, shaped by the loop, at tt and at the worst corner (ss), from .noise and the ring's ISF with BSIM-CMG default noise parameters and the ring's flicker device by device. A dashed line gives the total with every flicker coefficient at ten times the default. The title names the run's corner, date and commit.
     - ``python3 benches/noise.py build/signoff/final_tt/spec/model/tt doc/plots/phase_noise_tt.png --bench "model bench"``, from the folder of ``signoff sim signoff/gismon.toml model --corner tt --out build/signoff/final_tt``, which holds ``noise_sources.json`` (ss likewise)
   * - phase_noise_frac_ss.png
     - fractional mode at N = 31.5 + 2^-9 by source: the random sources of the jitter estimate, the quantization from the edge model on the pump charge curve's straight line beside the linear formula, the folding (the run on the worse measured curve less its line) and the total. The title names the run's corner, date and commit.
     - ``python3 benches/frac.py --replot build/ss/spec/frac/ss doc/plots/phase_noise_frac_ss.png``, from the folder of ``signoff sim signoff/gismon.toml frac --corner ss --out build/ss``, which holds ``frac_spectra.json``
   * - step_response_tt.png
     - phase error at each reference edge after the step, N = 32: the edge-by-edge model over the loop bench's settling run (schematic detector, pump, filter and bias, behavioural oscillator and dividers)
     - ``python3 benches/model.py --replot build/signoff/gismon.sim.loop/spec/loop/tt doc/plots/step_response_tt.png``, from the folder of the loop bench's tt run
   * - model_step_tt_n20.png
     - phase error at each reference edge after the 205 ps step, N = 20: the edge-by-edge model with the logic in ACQUIRE on the forced band (cocotb, Icarus) over the whole transistor run
     - ``make model N=20 STEP=phase``, from ``doc/runs/whole_tt_n20.json`` and ``tests/cases/blocks_tt.json``
   * - model_frac_tt.png
     - fractional mode at N = 31 + 8421376/2^24: the phase error after the 205 ps step of the whole transistor run and of the edge-by-edge model driven by the same recorded N[k], and both residuals over the lock test's last 20 edges after the wander that the N[k] predict and the offset
     - ``make model MODE=frac CORNER=tt``, from ``doc/runs/frac_whole_tt.json`` and ``tests/cases/blocks_tt.json``
   * - logic_routed.png
     - the routed control logic from the stock OpenROAD flow on asap7 (die outline and metals M1 to M7), 34.7 um square
     - ``make flow-plot``, from the 6_final.gds of the last ``make flow``
