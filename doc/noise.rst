Random jitter estimate
======================

ngspice has no periodic noise analysis and its devices are silent in transient, so the random jitter of Gismon is an estimate. We build it from simulated sensitivities and device noise at the lock point, shape every source by the linear loop model and integrate from 10 kHz to 100 MHz at 8 GHz. The ASAP7 cards carry no noise parameters, so every figure on this page uses BSIM-CMG's default noise parameters, and the model bench also prints the jitter with every flicker coefficient at ten times the default (``rj_flicker10_ps``, below). The jitter of a noiseless transient (``dj_pp_ps`` of the loop bench) is deterministic jitter and never enters this estimate.

The runs are in ``benches/noise.py`` and the arithmetic is in ``model/noise.py``. The model bench calls ``measure(where, setting)`` at each corner with the lock at N = 32 and then ``estimate(sources, n=32, filter=..., rscale=...)`` twice, once as measured and once with ``flicker_scale=10``.

Sources
-------

.. list-table::
   :header-rows: 1

   * - Source
     - Run
     - Model
   * - ring devices
     - One transient of the ring with the ring bench's splitter, buffer, prescaler and loads, with 30 kicks of 2 fC into stage node s1, each 3.6 periods after the last so that the phase walks round the cycle. The edge times of s1 are fitted with a period, a slow drift term and one phase step a kick. Stage 1 is then held at 12 points of the unkicked cycle (s0 and s1 forced, tail gates at their mean) and ``.noise`` gives the short-circuit noise current into s1 up to four times the oscillation frequency. Each ``.noise`` run keeps its summary, which gives every FinFET's own flicker at s1.
     - Hajimiri and Lee with the cyclostationary ISF. White noise enters as the cycle mean of Γ² times the white level at each phase, read at the fundamental. Flicker enters device by device: each FinFET's flicker amplitude through the cycle is weighted by Γ, its cycle mean is that device's effective Γ_dc, and the devices add in power (next section). The three stages are equal and uncorrelated, so the node's L is tripled.
   * - ring bias chain
     - A second copy of the ring with its tail gates free. The noise on pbias and nbias is referred to vctrl through an ac run, and half of each side is summed in one ``.noise`` run, so a device common to both sides (the V-to-I device and its degeneration, the PMOS diode and the standing-current devices) adds coherently. The summary of that run gives the chain's flicker part.
     - FM noise through the local Kvco, L = Kvco² S_v / (2 f²), then the error transfer.
   * - charge pump
     - ``.noise`` of the pump and bias block with UP and DN both on and out held at the lock vctrl, with its summary for the flicker part. Two more operating points give the UP and DN currents.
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

The ISF normalisation q_max is the charge drawn from the ring's supply per stage and cycle (splitter and bias chain included). It cancels in L, but it makes Γ_rms read about 2.0 to 2.4 rather than the textbook 0.5 to 1 of a node normalised to C·V. The kicks are small enough: at tt, kicks of 1, 2 and 4 fC gave Γ_rms of 2.385, 2.388 and 2.390 and Γ_dc of 0.090, 0.082 and 0.082, with fit residuals under 0.2 fs (hand runs, 2026-12-22).

The supply is ideal, and the splitter's and buffer's own noise is left out. That noise is white edge jitter spread up to 4 GHz, of which the 10 kHz to 100 MHz band holds 2.5%, so even 0.2 ps an edge would add about 0.03 ps.

Every source is computed for the four combinations of R ±20% and C ±10% around the nominal filter, with the pump current moved by rscale over R as in the linear model, and the worst combination is printed. At every corner that is R +20%, C +10%.

Ring flicker by device
----------------------

The devices of a ring stage do not conduct at the same time. The PMOS devices of stage 1 (its tail, its fixed leg and the inverter's PMOS) carry the current while s1 rises, and the NMOS devices while it falls, where Γ has the opposite sign. Each device's flicker is one noise source whose amplitude follows the cycle, so it reaches the phase through its own effective Γ_dc, the cycle mean of Γ times that amplitude. Different devices are uncorrelated, so their terms add in power.

The estimate reads each FinFET's flicker at s1 from the ``.noise`` summary at every bias point (the vectors ``onoise_n.xstage.DEVICE_1overf``), fits c/f to it over the band, and weights the amplitude √c by the ISF, interpolated round the cycle. The devices are typed by their model (``pmos_*`` or ``nmos_*``), never by name, so a resized or replaced device needs no change here. A stage with no PMOS or no NMOS flicker, a device of unknown model, a subcircuit nested in the ring (the summary would name its devices differently) or flicker groups holding more noise than the whole stage fail the run. White noise needs no split, since its weight, the cycle mean of Γ² times the level, is the same for the sum as for the parts.

The first estimate summed the stage before weighting, so a single cycle mean of Γ·√S_flicker stood for both sides and their terms cancelled (doc/failures/noise-flicker-cancellation.rst). pytest holds the known answer of the fix. With Γ = sin 2πx over 400 phases, flicker F only on the first half for the PMOS group and only on the second half for the NMOS group, each group brings (∫ sin 2πx dx over its half)² F = F/π², so the two give 2F/π². The summed mean gives zero and leaves the white floor, which lies 16 dB lower at 10 kHz in that case.

On the model bench's own sources the fixed legs (Npfloor1 and Nnfloor1, gates at the rails) give 96 to 98% of the stage's flicker power at every corner, and the controlled tails and the inverter devices most of the rest. Each side's effective Γ_dc is close to one in magnitude with opposite signs, while the ISF's own mean is under 0.1:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Γ_rms, Γ_dc of the ISF
     - 2.25, 0.087
     - 1.96, 0.069
     - 2.04, 0.015
   * - effective Γ_dc, PMOS side, NMOS side
     - +1.005, −1.005
     - +0.901, −0.910
     - +0.905, −0.975
   * - flicker power reaching phase, device by device over the summed mean
     - 73
     - 45
     - 59
   * - ring's 1/f³ corner
     - 173 kHz
     - 104 kHz
     - 299 kHz
   * - rj_ring_ps with its flicker set to zero, as estimated
     - 0.937, 0.957
     - 1.138, 1.153
     - 0.631, 0.654

The ring's flicker now shows in its share, but only a little, because its 1/f³ corner sits far below the loop bandwidth (7.2 to 8.9 MHz over the corners) and the loop removes the ring's noise below the bandwidth. At ss it adds 0.015 ps to the ring's 1.14 ps. The bias points are coarse for devices that switch within the cycle, so a run with 24 points in place of 12 was made once at tt (hand run on the model bench's tt folder of commit 7731977, 2026-12-23). It moved the ring's flicker power by 4.4% and rj_ps by 0.2%.

Flicker sensitivity
-------------------

BSIM-CMG's default flicker parameters (NOIA 6.25e39, NOIB 3.125e24, NOIC 8.75e7 in the kit's version 111 source) are not fitted to this process, so the model bench prints ``rj_flicker10_ps``: the jitter with every flicker coefficient of the ring's devices, its bias chain and the pump at ten times the default. It is printed beside rj_ps and gates nothing.

The factor is applied in the model, not by model parameters in the deck. BSIM-CMG's flicker PSD is linear in NOIA, NOIB and NOIC taken together (both its strong- and weak-inversion terms scale with them), so ten times every coefficient is ten times each device's flicker PSD. The estimate adds nine times the flicker part that the ``.noise`` summary gives to each spectrum (each stage device, the bias chain's vctrl-referred spectrum and the pump's output current) and keeps the white part, which costs no runs. We checked this once at tt against the deck: the stage, bias chain and pump noise runs were repeated with NOIA, NOIB and NOIC at ten times their defaults added to a copy of the TT cards, and every spectrum matched the measured one plus nine times its flicker part to 1.1e-12 relative (hand run on the model bench's tt folder of commit 7731977, 2026-12-23). The detector and divider stages keep the default, since their noise is integrated from 100 kHz and lies under 0.1 ps with its flicker. The filter resistor and the reference floor carry no flicker.

.. list-table::
   :header-rows: 1

   * - Share (ps)
     - tt, default
     - tt, flicker ×10
     - ss, default
     - ss, flicker ×10
     - ff, default
     - ff, flicker ×10
   * - rj_ps (total)
     - 1.654
     - 1.994
     - 1.867
     - 2.166
     - 1.274
     - 1.541
   * - ring devices
     - 0.957
     - 1.121
     - 1.153
     - 1.279
     - 0.654
     - 0.829
   * - ring bias chain
     - 1.061
     - 1.416
     - 1.232
     - 1.546
     - 0.748
     - 1.017
   * - charge pump
     - 0.640
     - 0.657
     - 0.582
     - 0.601
     - 0.649
     - 0.663

The bias chain's share moves most, by 0.36 ps at tt (1.06 to 1.42 ps) and 0.31 ps at ss, since its vctrl-referred noise already has its 1/f corner at 270 to 430 kHz at the default, against about 10 kHz for the pump. Its flicker comes mostly from the standing current's triode device Nsdeg (two fins, 35% at tt), the PMOS diode Npdiode (27%) and the V-to-I triode device Ndeg (23%) (tt run's ``noise_ring/bias_flicker.dat``). The ring devices' share moves by 0.16 ps at tt, 0.13 ps at ss and 0.18 ps at ff, and the pump's by under 0.02 ps. The worst corner reads 2.17 ps (ss) with ten times the flicker, under the 4 ps row and the 3 ps stretch.

Results
-------

The model bench (``signoff sim signoff/gismon.toml model --corner tt``, likewise ss and ff, 2026-12-23, commit 7731977 with the ring's V-to-I on FinFETs) gave the figures below, with its own lock point, pump current and detector figure. Model, from schematic noise runs, BSIM-CMG default noise parameters. The worst passive case is R +20%, C +10% in every column. The ring now carries no resistor, so its Kvco does not follow the passive spread (``kvco_swept_diff_pct`` 1.6% at tt, 2.1% at ss and 0.9% at ff), and the estimate keeps the lock's own Kvco in every passive case.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - lock point (band, vctrl, Kvco, code)
     - 3, 0.323 V, 4.96 GHz/V, 6
     - 0, 0.282 V, 4.37 GHz/V, 7
     - 6, 0.321 V, 4.94 GHz/V, 6
   * - Icp, pump on-time used
     - 48.9 µA, 84.0 ps
     - 45.3 µA, 110.1 ps
     - 63.7 µA, 66.5 ps
   * - rj_ps
     - 1.654
     - 1.867
     - 1.274
   * - rj_flicker10_ps
     - 1.994
     - 2.166
     - 1.541
   * - rj_ring_ps
     - 0.957
     - 1.153
     - 0.654
   * - rj_bias_ps
     - 1.061
     - 1.232
     - 0.748
   * - rj_pump_ps
     - 0.640
     - 0.582
     - 0.649
   * - rj_filter_ps
     - 0.521
     - 0.536
     - 0.451
   * - rj_detector_ps
     - 0.042
     - 0.070
     - 0.032
   * - rj_divider_ps
     - 0.019
     - 0.035
     - 0.015
   * - rj_reference_ps
     - 0.093
     - 0.092
     - 0.095
   * - CPU of the bench's noise part, both estimates (s)
     - 128
     - 105
     - 109

The ring before its V-to-I moved onto FinFETs (commit ab3e70d, same bench, same day) gave rj_ps 1.682, 1.965 and 1.321 ps and rj_flicker10_ps 1.911, 2.165 and 1.543 ps at tt, ss and ff. Its bias chain had resistors and a 1/f corner near 180 kHz.

The model bench passes the detector's ``reset_delay`` as the pump's on-time. That figure runs from the later input edge to the end of the pulses, so it holds the detector's input delay too, and it is about twice the UP and DN overlap that ``on_time()`` measures (37.2 ps at tt, 48.4 ps at ss in the hand runs of 2026-12-22). The pump's share above is therefore high by about 1.5 times.

The worst corner is ss at 1.867 ps, under the 4 ps row and the 3 ps stretch row, and 2.17 ps with ten times the flicker. Against the plan's budget the pump and filter (0.79 ps at ss), the divider and detector (0.08 ps) and the reference (0.09 ps) are well inside their shares, while the oscillator's share (ring devices and bias chain together) is 1.69 ps at ss against its 1.5 ps. Its largest part is the bias chain, of which 94% of the power is white noise at the default flicker.

The lever is the bias chain's current. The tails copy it at 320:64, so its noise current is multiplied by five along with its signal. On a scratch copy of the earlier netlist with resistors (hand runs of 2026-12-22, not kept), the chain's devices at 2.5 times their fins and its resistors at 1/2.5 of their values, so that the tails mirror at 2:1, kept the bias voltages and the gains from vctrl to the tail gates to five digits, so Kvco too, and the chain's share fell from 1.31 to 0.83 ps at ss. By the device comments' currents the chain then draws about a third of a milliwatt more at tt. The ring devices' share falls as the ring's power rises, and the power row leaves room (3.09 mW at tt in the CI run of commit 4e52e0f, against 20 mW). Most of the ring devices' flicker comes from the fixed legs, and most of the chain's from its two triode devices and the PMOS diode, so those are the devices to lengthen or widen if the flicker proves larger than the default.

Phase noise by source at tt and ss is in ``doc/plots/phase_noise_tt.png`` and ``doc/plots/phase_noise_ss.png``, each titled with its run. The ring and bias curves peak near 2.5 MHz, where the oscillator's 1/f² noise meets the error transfer's rise, and the pump dominates below about 300 kHz.

Fractional mode
---------------

The frac bench runs the same estimate at its jitter point, N = 31.5 + 2^-9 (7.88 GHz), on its own noise runs at that point's band and fractional code. While the modulator runs, both pump sources conduct for the stretch as well as the reset, so the pump's on-time a cycle is the reset delay plus three output periods (465 ps at tt against 84 ps in integer mode), and its share grows by the square root of that ratio. The fractional table's lower current also lets the loop pass a little more of the ring's and the bias chain's noise. The figures below are from the clean-clone CI run of 682574d (2026-12-24, frac bench, model from schematic noise runs, BSIM-CMG default noise parameters), each at the worst passive case of rj_ps (R +20%, C −10% at tt and ff, R +20%, C +10% at ss). frac_jitter_ps adds the edge model's quantization and folding to these per passive case (doc/design_notes.rst, Fractional mode off zero).

.. list-table::
   :header-rows: 1

   * - Share (ps)
     - tt
     - ss
     - ff
   * - ring
     - 1.00
     - 1.22
     - 0.70
   * - bias chain
     - 1.08
     - 1.29
     - 0.95
   * - pump
     - 1.57
     - 1.29
     - 1.67
   * - filter
     - 0.58
     - 0.59
     - 0.46
   * - detector, divider, reference
     - 0.04, 0.02, 0.09
     - 0.07, 0.03, 0.09
     - 0.03, 0.01, 0.09
   * - rj_ps
     - 2.23
     - 2.27
     - 2.10

The pump is now the largest source at tt and ff. Its on-time is the reset delay plus the nominal three output periods, not the stretch measured on the detector (2.5 to 3.0 periods on the charge curves' zeros), and ``.noise`` holds both sources on at the lock's DC point, so the share carries the same approximation as in integer mode (above).

Notes on the runs
-----------------

- KLU breaks ``.noise``, so the noise decks use ngspice's default sparse solver.
- ``.noise`` with an output on a node inside a subcircuit stops ngspice with an internal error, so the ring and the PFD are copied from the netlist with the wanted internal nets added as ports (``exposed()`` and ``fragment()``).
- The summary's vectors are named from the instance path (``onoise_n.xstage.npfloor1_1overf`` for Npfloor1 of the held stage). ngspice stops with "no such vector" when one is missing, and the bench also checks each column's name, so a device the summary does not hold fails the run.
- The held decks can warn of a singular matrix at their first Newton step at ss and ff, and ngspice completes by gmin stepping. The noise runs read that warning alone as no failure, and a shunt of 1 TΩ on every node (4kT/R ten orders below the devices) helps the operating points. Failed stepping, an abort or a missing vector still fail the run.
- The hand runs set signoff's corner variables themselves from a model bench folder's header and netlist and called the functions of ``benches/noise.py`` with the lock point of that folder's ``noise_sources.json``.
