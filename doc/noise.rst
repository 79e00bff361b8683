Random jitter estimate
======================

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter of Gismon is an estimate. We build it from simulated sensitivities and device noise at the lock point, shape every source by the linear loop model and integrate from 10 kHz to 100 MHz at 8 GHz. The ASAP7 cards carry no noise parameters, so every figure on this page uses BSIM-CMG's default noise parameters. The jitter of a noiseless transient (``dj_pp_ps`` of the loop bench) is deterministic jitter and never enters this estimate.

The runs are in ``benches/noise.py`` and the arithmetic is in ``model/noise.py``. The model bench calls ``measure(where, setting)`` at each corner with the lock at N = 32 and then ``estimate(sources, n=32, filter=..., rscale=...)``.

Sources
-------

.. list-table::
   :header-rows: 1

   * - Source
     - Run
     - Model
   * - ring devices
     - One transient of the ring with the ring bench's splitter, buffer, prescaler and loads, with 30 kicks of 2 fC into stage node s1, each 3.6 periods after the last so that the phase walks round the cycle. The edge times of s1 are fitted with a period, a slow drift term and one phase step a kick. Stage 1 is then held at 12 points of the unkicked cycle (s0 and s1 forced, tail gates at their mean) and ``.noise`` gives the short-circuit noise current into s1 up to four times the oscillation frequency.
     - Hajimiri and Lee with the cyclostationary ISF. White noise enters as the cycle mean of Γ² times the white level at each phase, read at the fundamental. Flicker, fitted over the band, enters as the square of the cycle mean of Γ times the flicker amplitude (the effective Γ_dc). The three stages are equal and uncorrelated, so the node's L is tripled.
   * - ring bias chain
     - A second copy of the ring with its tail gates free. The noise on pbias and nbias is referred to vctrl through an ac run, and half of each side is summed in one ``.noise`` run, so a device common to both sides (Nvi, Rvi, the PMOS diode, Nstand and Rstand) adds coherently.
     - FM noise through the local Kvco, L = Kvco² S_v / (2 f²), then the error transfer.
   * - charge pump
     - ``.noise`` of the pump and bias block with UP and DN both on and out held at the lock vctrl. Two more operating points give the UP and DN currents.
     - Both currents reach the filter only for the detector's pulse width in lock, so the PSD is scaled by that pulse width over the reference period. It is referred to the input through 2π/Icp and shaped by N·H.
   * - filter resistor
     - none
     - 4kTR at the corner's temperature, through C1/(C1 + C2 + sRC1C2) to vctrl, through Kvco to phase and through the error transfer.
   * - detector input stages
     - The reference input inverter of the PFD held with its output at vdd/2, rms output noise integrated to 1 THz, over the slope of its output edge for a 50 ps reference edge behind 100 Ω.
     - White edge jitter once a reference cycle, counted twice (the fb input stage is the same inverter), through N·H.
   * - divider output stage
     - The same method on the counters' fb inverter, loaded by the PFD's fb input and the swallow gate, driven by a 20 ps ramp.
     - As the detector.
   * - reference
     - none (the specification gives no reference noise)
     - A −150 dBc/Hz floor through N·H.

The rms-noise-over-slope method overstates an inverter's edge jitter, since the output spends only part of its noise settling time near the threshold. It leaves out the prescaler, the converter and the retiming flip-flop. Both stages come out below 0.1 ps of output jitter, so neither simplification moves the total.

The ISF normalisation q_max is the charge drawn from the ring's supply per stage and cycle (splitter and bias chain included). It cancels in L, but it makes Γ_rms read about 2.4 rather than the textbook 0.5 to 1 of a node normalised to C·V. The kicks are small enough: at tt, kicks of 1, 2 and 4 fC gave Γ_rms of 2.385, 2.388 and 2.390 and Γ_dc of 0.090, 0.082 and 0.082, with fit residuals under 0.2 fs.

The ring's flicker noise does not show in its share (the share is the same to three digits with the flicker part set to zero), because the loop removes the low offsets where it would matter. The supply is ideal, and the splitter's and buffer's own noise is left out. That noise is white edge jitter spread up to 4 GHz, of which the 10 kHz to 100 MHz band holds 2.5%, so even 0.2 ps an edge would add about 0.03 ps.

Every source is computed for the four combinations of R ±20% and C ±10% around the nominal filter, with the pump current moved by rscale over R as in the linear model, and the worst combination is printed. At every corner that is R +20%, C +10%.

Results
-------

The model bench (``signoff sim signoff/gismon.toml model``, 2026-12-22) gave the figures below at tt and ss, with its own lock point, pump current and detector figure. At ff that run stopped in the ring curves (timestep too small on vctrl at 33.9 ns), before the noise runs, so the ff column comes from the noise functions run by hand under the same corner settings at the first loop's preset, with the pulse width measured by ``on_time()``. Model, from schematic noise runs, BSIM-CMG default noise parameters. The worst passive case is R +20%, C +10% in every column.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, model bench
     - ss, model bench
     - ff, by hand
   * - lock point (band, vctrl, Kvco, code)
     - 4, 0.413 V, 5.43 GHz/V, 5
     - 1, 0.307 V, 5.84 GHz/V, 6
     - 6, 0.323 V, 4.76 GHz/V, 6
   * - Icp, pump on-time used
     - 41.6 µA, 84.0 ps
     - 39.0 µA, 110.1 ps
     - 63.7 µA, 30.6 ps
   * - Γ_rms, Γ_dc
     - 2.39, 0.080
     - 2.36, 0.094
     - 2.02, 0.017
   * - rj_ps
     - 1.68
     - 1.95
     - 1.15
   * - rj_ring_ps
     - 0.96
     - 1.18
     - 0.64
   * - rj_bias_ps
     - 1.05
     - 1.21
     - 0.72
   * - rj_pump_ps
     - 0.67
     - 0.69
     - 0.43
   * - rj_filter_ps
     - 0.59
     - 0.67
     - 0.44
   * - rj_detector_ps
     - 0.04
     - 0.08
     - 0.03
   * - rj_divider_ps
     - 0.02
     - 0.04
     - 0.01
   * - rj_reference_ps
     - 0.09
     - 0.10
     - 0.09
   * - CPU: kick transient, ring .noise, pump .noise, edge runs (s)
     - 39.4, 1.1, 1.3, 0.4
     - 51.3, 0.4, 1.0, 0.4
     - 47.5, 1.5, 1.9, 0.4
   * - CPU of the whole noise part in the bench (s)
     - 42.4
     - 42.8
     - 57.5 with the pulse width run

The model bench passes the detector's ``reset_delay`` as the pump's on-time. That figure runs from the later input edge to the end of the pulses, so it holds the detector's input delay too, and it is about twice the UP and DN overlap that ``on_time()`` measures (37.2 ps at tt, 48.4 ps at ss). The pump's share above is therefore high by about 1.5 times. With the overlap, the hand runs at the first loop's preset gave 1.61 ps at tt and 2.03 ps at ss (pump 0.45 and 0.46 ps, and ss there at code 5 with 32.6 µA).

The worst corner is ss at 1.95 ps (model bench), under the 4 ps row and the 3 ps stretch row. Against the plan's budget the pump and filter (0.97 ps at ss, 0.87 ps with the overlap as on-time), the divider and detector (0.08 ps) and the reference (0.09 ps) are well inside their shares, while the oscillator's share (ring devices and bias chain together) is 1.69 ps at ss (1.82 ps in the hand run at code 5) against its 1.5 ps. Its largest part is the bias chain, and more than 95% of that is white noise. Taken alone, the NMOS side of the chain (which adds Npmirror and Nndiode) gives 0.73 ps at tt and the PMOS side 0.44 ps (hand run).

The lever is the bias chain's current. The tails copy it at 320:64, so its noise current is multiplied by five along with its signal. We tried this on a scratch copy of the netlist (not kept): Nvi, Npdiode, Npmirror, Nndiode and Nstand at 2.5 times their fins and Rvi and Rstand at 1/2.5 of their values, so the tails mirror at 2:1. The bias voltages and the gains from vctrl to the tail gates stay the same to five digits, so Kvco does too, and the chain's share falls from 1.31 to 0.83 ps at ss (1.05 to 0.67 ps at tt) in the hand runs. The total there becomes 1.75 ps at ss and the oscillator's share 1.52 ps. By the device comments' currents the chain then draws about a third of a milliwatt more at tt. The ring devices' share falls as the ring's power rises, and the loop draws 3.4 mW at tt against a 13 mW budget. Neither change has been made to ``blocks/ring.spice``, since the ring bench's rows depend on the ring as it is.

Phase noise by source at tt and ss is in ``doc/plots/phase_noise_tt.png`` and ``doc/plots/phase_noise_ss.png``. The ring and bias curves peak near 2.5 MHz, where the oscillator's 1/f² noise meets the error transfer's rise, and the pump dominates below about 300 kHz.

Notes on the runs
-----------------

- KLU breaks ``.noise``, so the noise decks use ngspice's default sparse solver.
- ``.noise`` with an output on a node inside a subcircuit stops ngspice with an internal error, so the ring and the PFD are copied from the netlist with the wanted internal nets added as ports (``exposed()`` and ``fragment()``).
- The held decks can warn of a singular matrix at their first Newton step at ss and ff, and ngspice completes by gmin stepping. The noise runs read that warning alone as no failure, and a shunt of 1 TΩ on every node (4kT/R ten orders below the devices) helps the operating points. Failed stepping, an abort or a missing vector still fail the run.
- The hand runs set signoff's corner variables themselves, with a header and a netlist built as signoff builds them, and called ``measure()`` with the band, vctrl and Kvco of the first loop's preset.
