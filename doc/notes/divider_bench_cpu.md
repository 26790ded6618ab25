# Divider bench run time

The divider bench must stay under 6 CPU minutes a corner, summed over its ngspice processes. Its deck holds the chain, tap buffer 0, four lane buffers and the bias block, about 1,700 equations, and at ss_cold a time point costs 5 to 6 ms of CPU. Taking out the four lane buffers saved a quarter of that and taking out the two TSPC cells a third (20 ns at ss_cold, schematic), but both are part of what the chain sees and stay in.

## What failed

The first bench on the bias block ran one ngspice process per input frequency and stepped M from 8 to 12 within it, at 50 steps a cycle. It took 5.55 CPU minutes at tt with the corner header's reltol of 1e-4, and 6.19 at ss_cold with reltol at 1e-3 (build/runs/tt and build/runs/ss_cold, schematic). Its start was still too short for the bias block at the hot corners.

## Cause

The time step is capped at a fraction of the input period, so the cost goes with the number of input cycles simulated. A run holds the start-up, then for each M the period cut by the program change, one period left to settle and the period that is counted. The start-up is long because the bias block comes up slowly: with diode loads on all its outputs it reaches 5 % of its final current after 100 ns at ss_hot and 93 ns at ff_hot_low, and 13 to 53 ns at the cold corners and tt (1 ns supply ramp, schematic).

## Fix

- reltol is ngspice's default of 1e-3. At tt, 5.7 GHz this cut the CPU by 37 % and moved no count, delay or junction voltage by more than 0.1 ps or 1 mV.
- The step is a thirty-second of the input period, at most 12.5 ps. At ss_cold, 5 GHz, 40 steps gave the same counts as 50 with delays within 0.1 ps, and at ff_hot_low 32 steps gave delays within 1.6 ps of 40.
- Counting starts at 22 ns, or 36 ns above 85 C, where the chain's first right period begins with the margin of one settling period.
- The moduli run in the order 12, 8, 9, 11, 10, so one program bit changes at a time and the period cut by a change is short.
- ngspice reruns, when they happen, are counted in the bench's CPU time.

## Result

The CPU minutes of the final runs are in the divider chain results note. The figures move by up to a fifth from one run to the next with the load on the machine, so a corner near 6 minutes should be read with that in mind.
