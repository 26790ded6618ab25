# Bias start-up took over 100 ns

In the first whole-loop run the reference delay never toggled: istarve sat at 0.15 V and ib_sf at
0.28 V. The loop deck starts from zero with a 1 ns supply ramp, because an operating point of the
whole deck does not converge, and the bias block had not started by the time the relock began.

The start-up device that pulls pg down was 0.5/1 um, a few tens of uA against about 3 pF of output
mirror gates on pg, so the core took 100 to 300 ns to reach its current. The sense copy that ends the
kick was 1 um wide and slow to lift run.

We widened the kick device to 1.5/0.45 um and the sense copy to 4 um. With diode loads on all 27
outputs (uic, 1 ns supply ramp, tt) pg is within 5 % of its final value at 30 ns and within 3.5 % at
40 ns, and the kick is off by 30 ns. The loop bench presets for ten reference cycles, which covers
this and the DAC's charging of C1.

The bias block has since lost its 20 outputs for the tap and lane buffers, whose tails are resistors. pg now carries about 0.8 pF of gates by estimate, and with diode loads on all seven outputs (hand runs, schematic, 200 ns supply ramp, en rising at 1 us, runs build/runs/CORNER/bias_outputs) ib_cp is within 1 % of its final value 9 to 29 ns after en at the five corners, against 28 to 104 ns with the 27 outputs (runs bias_outputs_before). Its overshoot is under 0.7 %. The supply current at tt fell from 1.543 mA to 0.525 mA.
