# Random jitter estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the jitter row is an estimate. The noise bench (benches/run_noise.py, decks in benches/noise/) builds it from the ring's impulse sensitivity, the .noise of each block at its bias point, and the model's narrow loop. It prints `jitter_rms_ps` and each source's share, integrated from 10 kHz to 62.5 MHz at 2.5 GHz (N = 20), in lock with the feedback codes at zero. Each run folder holds its deck with the corner's header and the cells beside it (header.spice, cells.spice), so `ngspice -b deck.spice` repeats it by hand.

## Ring

- **Impulse sensitivity.** The loaded ring of the ring bench runs at the lock band and the lock voltage of the corner. One run has twenty charge kicks of 2 fC into ph0, 2.35 cycles apart, so that they land on twenty phases a twentieth of a cycle apart. A run without kicks is the reference, and each kick's phase shift is the step in the edge-time difference of ph0 - ph4 between the two runs, read a cycle after the kick. A third run with seven 4 fC kicks checks the linearity: the median ratio of its sensitivities to those of the 2 fC run, read at its own phases, must lie within 10 % of one.
- **Noise currents.** Every ring output is held for AC by 1 F at the balanced operating point, and .noise reads the short-circuit current of the held nodes: the difference of a stage's two outputs, their sum, and the sum over all eight. These carry the load resistors' thermal noise, the collector and base shot noise of the track, latch and tap input devices, and the tails' noise.
- **Phase noise.** With h the sensitivity in rad/C, the one-sided phase noise is S_phi(f) = [4 (h_odd^2 S_diff(f0) + h_even^2 S_sum(2 f0)) + h_mean^2 S_all(f)] / (2 pi f)^2. This is Hajimiri's L = Gamma_rms^2 / q_max^2 (i_n^2/df) / (2 dw^2) per source with L = S_phi / 2, written without q_max because the kicks give h = Gamma / q_max directly. The complementary output's sensitivity is the same curve half a cycle later, so the odd harmonics see the current difference and the even ones the sum.
- **Control path.** The control mirrors set every stage's tail current together, which moves the frequency rather than injecting charge. Their noise is read by .noise at the track and latch mirror gates (xring.itn, xring.ilat), referred to vctrl, and the two are added, which bounds their effect from above. It reaches the phase through the ring gain.

The noise of the balanced point is applied over the whole cycle. A transistor carries half its tail there, where the sensitivity peaks, and more or none elsewhere, so the estimate is on the high side. Each stage's own tail devices are counted only as injected charge, not as a change of that stage's delay.

## Reference side and filter

- **Narrow pump.** .noise of the current into a held vctrl at the lock voltage and the lock code, with both switches on and with both off. A short transient of the detector, level shifters and pump with ref and fb together gives the overlap of up and dn (about 0.9 ns at tt). The on-state noise is gated by that duty, and the gate's harmonics fold the noise near each reference harmonic down to the offset.
- **ref_delay.** With ref_in high, each of the three ramp nodes is held at mid-supply with its starved inverter's input high, which is the bias of the nmos discharges that carry the rising edge. The summer sits at its zero-code output and its hold tracks. .noise reads stage 1's current and the sum of all three, which splits the noise into a part common to the stages (the summer, istarve line and mirrors) and each stage's own. A stage's edge moves by its ramp time over its current times the mean noise current over the ramp, and the reference samples it once a cycle. The ramp time is the part of the delay that goes as 1/I in the relock bench's delay curve.
- **R1.** Thermal noise of the filter's measured R1 at the corner's temperature, divided against C1 and C2 onto vctrl.

The reference source, the detector, the level shifters and the dividers are not counted.

## Loop

The model's narrow_loop_gain, with the pump current at the lock code and the corner's filter and ring gain, gives the open-loop gain G. Reference-side sources (pump, ref_delay) reach the output through G/(1+G), oscillator-side ones (ring, control path, R1) through 1/(1+G). Each density is integrated as a power law between points.

## Results

Estimate from the schematic and the model, noise bench runs build/runs/CORNER/noise_* with the block figures of the loop bench's block stage at the same corner (hand runs of loopblocks.measure(20), two ngspice processes at a time).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| jitter_rms_ps | 4.40 | 4.64 | 4.11 |
| ring devices | 3.35 | 3.53 | 3.14 |
| ring control path | 1.36 | 1.23 | 1.43 |
| narrow pump | 0.91 | 1.03 | 0.78 |
| R1 | 0.45 | 0.42 | 0.44 |
| ref_delay | 2.30 | 2.50 | 2.05 |
| Ring alone at 1 MHz (dBc/Hz) | -82.1 | -81.8 | -82.4 |
| Sensitivity rms (rad/fC) | 0.0108 | 0.0126 | 0.0091 |
| 4 fC against 2 fC kicks | -0.5 % | +0.4 % | -0.4 % |
| Pump overlap (ps) | 894 | 1221 | 664 |
| CPU minutes | 2.98 | 3.16 | 3.19 |

The specification allows 8 ps. doc/phase_noise.png shows the tt spectra by source (benches/plot_phase_noise.py). The ring's devices lead above the loop bandwidth, and ref_delay's flicker leads in band. The starving devices are 0.5 um long for the hold's settling, which costs 1/f noise.

## Bench faults met on the way

- A kick pulse with a zero top gave ngspice's default pulse width, the whole run, so the first kick left 0.6 mA flowing into ph0 and the period went from 399 to 456 ps (run noise_try_isf, tt). Each kick now has a 1 ps top.
- Kicks of +3 fC and -3 fC differenced against each other put the two runs' kicks at phases up to 11 ps apart, because each run's shifts add up (runs noise_isf_plus and noise_isf_minus, tt). The sensitivity falls steeply just after each crossing, so the linearity check against 6 fC kicks read up to 37 % off at single kicks, with about 3 % elsewhere. Each run is now read against a run without kicks, at its own phases, and the linearity check takes the median ratio.
- Twenty kicks 3.35 cycles apart at 100 steps a cycle took 98 CPU seconds a run at tt. The swing recovers within one cycle (shifts read 1.0, 1.5 and 2.0 cycles after a kick agree within 10 fs), so the kicks are now 2.35 cycles apart.
- At 50 steps a cycle the sensitivity read about 5 % low where it is smooth, against 100 and 200 steps, which agree within 2 % there (tt, runs build/runs/tt/steps100 and steps200). The rms over the cycle came to 0.0098, 0.0108 and 0.0101 rad/fC at 50, 100 and 200 steps, because the kicks land at slightly different phases and the sensitivity falls steeply just after each crossing. Twenty kicks therefore leave the ring's share uncertain by about 5 %. The bench runs 100 steps a cycle.
