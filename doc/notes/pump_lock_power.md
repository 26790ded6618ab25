# Pump current in lock

## What failed

With the relock pump gated by the detector difference, the pump drew 0.81 mA from avdd in lock,
against 0.41 mA before (schematic, pump bench at tt, run pump2_lock). Relock is low in lock, yet
the P and Q chains that form the relock windows, with their 36 um final inverters and the
three-input gates behind them, still switched twice in every reference cycle.

## Fix

The first stage of each chain takes relock as a second input, on the edge that does not open or
close a window, so both chains rest while relock is low. The pump then draws 0.48 mA at tt and
0.44 mA at ss_hot (runs pump2_lock).

## Status

The pump, bias and DAC together draw 1.29 mA at tt (lock_supply_ma) against about 0.9 mA in the
power budget. The bias block draws 0.52 mA and the DAC 0.28 mA in their own runs (pump2_bias and
pump2_vref_dac), so the two alone come to 0.81 mA, and the bias figure includes the 50 uA of
ib_cp that the pump's run also counts. In the pump the dump buffer's tails take 144 uA and the
reference branches 100 uA.
