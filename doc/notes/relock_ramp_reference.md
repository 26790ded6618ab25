# Relock pump ramped by its reference current

## Design

The relock pump is now one pmos source of 2560 um and one nmos sink of 1280 um under a cascode of
the same width, sized for 4 mA at code 63. Neither switches on or off with the code. The boost bits
close the drains of six small mirrors of ib (8 uA per LSB), and their sum passes a splitter of eight
equal common-gate units. The ramp bits steer one, two and four of those units into avdd, so the
source diode, an eighth of the source, carries (8 - r)/8 of the DAC current. A ramp step therefore
only moves the two gate lines by a few tens of millivolts, and every output device stays biased.

- The sink takes its gate from a diode fed by a replica of the source, so the sink follows the
  source at every code and ramp step.
- A drain amplifier holds the replica's drain, through a follower, at vc1. Below about 0.9 V it
  rests at ground, where the source is far from its knee.
- The rdump buffer and the amplifier take their currents from the pump's own gate lines. They
  scale with the code and the ramp and draw nothing in lock.
- While relock is low, the DAC's gate line, vs, gp and gn are held at the rails and rdump rests on
  vc1 through a transmission gate. Without this the operating point failed at ss_cold and ff_cold,
  where the gate lines only rested on leakage.

| Port | Level | Function |
|---|---|---|
| boost5 .. boost0 | 2.5 V, static | relock pump code, 64 uA per LSB |
| ramp2 ramp1 ramp0 | 2.5 V, static between steps | ramp step r, current (8 - r)/8 of its value at r = 0 |
| relock | 2.5 V | enables the relock pump and its vc1 switches |

The ramp ports come right after boost0. The relock control is expected to step r once a reference
cycle from 0 to 7, with boost held at its preset, and then drop relock. In the pump bench each step
reaches the pump through a level shifter 150 ps after a reference edge, and the first cycle of the
step is the next edge.

## Results

Schematic, pump bench, runs pump2_relock_1p25 (ramp steps at zero error, after the error sweep) and
pump2_ramp_step (500 ps of error at every step), code 31, vc1 at 1.25 V.

| Corner | Worst ramp gain error (% of full scale) | Worst zero-error charge of a step (fC) |
|---|---|---|
| tt | 3.8 | -180 |
| ss_hot | 4.7 | -164 |
| ff_cold | 3.6 | -192 |
| ss_cold | 3.8 | -121 |
| ff_hot_low | 4.8 | -184 |

The charge per ns follows (8 - r)/8 within 5 % of full scale from the first cycle of every step, at
every corner. The zero-error charge does not meet 4 fC. At tt it grows from -2 fC at r = 0 to
-180 fC at r = 7, and at the other corners it starts from the relock pump's own zero-error charge
(see the note on the relock pump's zero-error charge) and moves the same way. Why it grows as the
current falls has not been traced.

## Since then

With the relock pump gated by the detector difference, a cycle without error switches nothing on
vc1, and the zero-error charge of every ramp step is the tail of the 500 ps cycle before it, about
1 to 1.5 fC (schematic, pump bench, run pump2_ramp at each corner). Ramp step 0 now comes from the
relock run at 1.25 V (pump2_relock_1p25), and steps 1 to 7 from pump2_ramp. The relock dump
buffer's larger tails load the gate lines and slow each step (see the note on the relock dump
recovery), which took the worst ramp gain error at ff_cold from 3.8 to 4.4 % of full scale.
