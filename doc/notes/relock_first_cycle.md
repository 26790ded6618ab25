# Relock pump slow to start

## What failed

When relock rises 3 ns before a reference edge, the relock pump delivers almost nothing in the next three cycles. With a 500 ps error in each cycle, the charge into vc1 was under 5 % of the steady value in all three (schematic, charge bench pump2_charge_first_relock at tt).

## Cause

The boost decode turns each relock source and sink off by switching its gate to the rail. When relock rises the gates are connected back to the reference diodes, which carry 50 uA, while the gates of the 2 mA devices add up to a few picofarads. They take tens of nanoseconds to charge.

## Status

Partly mended. The relock control held relock high through the preset, but the boost code was zero
there, so every source and sink gate still sat at its rail until the relock began. The control now
applies boost_preset through the preset, and in the loop bench the pump is warm at the first relock
cycle.

A relock requested from MONITOR or LOST, a phase step while locked, still starts with a cold pump,
because boost is zero in lock. Keeping the sources on at all times would cost about 8 mW in lock
(pump_relock_avdd_w at tt). A fast gate driver for the source and sink gates would fix it without
that cost. The same slow gates make each step of the code ramp late where a bit turns on.

## With the pump ramped by its reference

The relock pump no longer switches its output devices with the boost bits, but while relock is low
its gate lines are held at the rails and the DAC draws nothing, so relock still starts it cold.

The pump bench of ab938e2 measured this case. Its lock run (pump2_lock) raised relock 3 ns before a
reference edge with 500 ps of error, after the lock sweep, and the first cycle delivered between
-7 % and -2 % of the charge of a warm pump (schematic, figure relock_first_cycle_ratio at the five
corners). That pump was not yet gated by the detector's difference. The cold relock cycle was taken
out of the pump bench in ac37798, the commit that brought in the gating, to keep the bench's CPU
time down (see the note on the pump bench's CPU time). The present bench's pump2_lock keeps relock
low, so the cold start of the gated pump has not been measured.

The relock input is slow in itself. Its level shifter drives about 0.28 pF of pump gates and takes
about 5.5 ns from 10 to 90 % at tt and 9 ns at ss_hot, and it crosses half supply 2.6 ns (tt) and
4.0 ns (ss_hot) after its dvdd input (schematic, hand runs of the level shifter driving the pump's
relock input alone, netlists of 3617505). A relock raised 3 ns before a reference edge therefore
reaches the pump's gating only around that edge.
