# Measurement code

The benches turn ngspice output into figures with this package. It reads `wrdata` text and raw files (binary or ascii), finds threshold crossings, and reduces the divided phase and the supply currents to the loop figures. Every quantity is in SI units (seconds, volts, amperes, watts) until the figure is printed.

## Loop figures

| figure | function | definition |
|---|---|---|
| `loop.settle_cycles` | `loop.settle_cycles` | first reference cycle after the step from which the divided phase stays within 15 ps of its final value |
| `loop.residual_ps` | `loop.residual` | worst deviation of the divided phase from its final value over the last eight reference cycles |
| `loop.power_mw` | `loop.average_power` | power delivered by the supplies, averaged over a whole number of reference cycles |
| `loop.agreement_pct` | `loop.agreement` | largest per-cycle difference of the model and transistor step responses, as a share of the step |
| `loop.count_min`, `loop.count_max` | `loop.cycles_per_period` | fewest and most ring rising edges in one fb period after the release, an edge on an fb edge counting in the period it closes |
| `loop.correction_right_sign` | `loop.correction_signs` | 1 when, in every cycle with more than 20 ps of error, the filter's charge C1 V_C1 + C2 V_C2 moves across the detector pulse with the sign of the error |

The final value is the mean of the last eight reference cycles. A run whose last eight cycles are not all inside the 15 ps band has not settled, and `settle_cycles` then returns 1000 plus the number of cycles, so it fails any limit while still showing the run length. Fewer than 16 cycles raise an error.

The divided phase of a cycle is the fb rising edge minus its reference edge, so it is positive when fb lags. Each fb edge is paired with the reference edge nearest to it once the expected lag is taken off (`lag`). When fb is compared with `ref_in`, the lag is the delay of ref_delay (about 2.5 ns), because the detector sees the delayed edge. A reference cycle with no fb edge or with two of them is a missing edge or a cycle slip and raises `PhaseError`.

The correction window opens 0.2 ns before the earlier of ref_out and fb and closes 0.2 ns plus the detector's reset width (1.5 ns, the slowest corner's with margin) after the later one. Only windows that lie inside the run are judged, and fewer than three judged cycles raise an error.

For `agreement`, each response is taken relative to its own final value by default, so a static phase offset of the transistors does not count.

## Conventions

- ngspice reports a source current as positive when it flows into the source's + terminal. A supply that delivers power therefore shows a negative current, and `average_power` sums -V I.
- Edge times are linearly interpolated. With hysteresis, an edge counts only after the signal has gone from one side of the band to the other, and its time is the last crossing of the threshold itself.
- A missing file, a truncated or garbled file, a missing vector, time that goes backwards and a value that is not finite all raise `WaveError`.

## Command line

A bench can run the package on a file and read back `name = value` lines:

```
python -m measure loop run.raw --reference ref_in --feedback fb --level 0.6 \
    --hysteresis 0.12 --lag 2.5e-9 --step-time 200e-9 \
    --supply 'avdd=2.5:i(vavdd)' --supply 'dvdd=1.2:i(vdvdd)'
python -m measure edges run.raw ph0 --negative ph4 --edge rising
```

It exits with status 1 and a message on standard error when an input is missing or broken.
