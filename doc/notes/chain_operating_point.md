# Divider chain operating point stalls

## What failed

The divider chain bench stopped before the transient at M = 8 (all program bits low) with "Transient op failed, timestep too small", naming the npn pair of the tap stand-in. M = 9 and M = 12 at the same corner ran. Starting guesses on single nodes (`.nodeset`) fixed some decks and not others, and gmin or source stepping did not help.

## Cause

The deck holds four CML latches, two TSPC cells and the converters, with no DC path at the dynamic TSPC nodes and several nodes that sit exactly at avdd when a program bit is low. Newton iteration on the operating point wanders between latch states and the solver gives up. The circuit itself is sound, since any small change in the starting point lets it converge.

## Fix

The bench sets `.options rshunt=1e9`. One gigaohm on every node is negligible against the smallest signal current in the chain (tens of microamps), and with it every case at every corner reaches its operating point. The blocks carry no change.

## Later

The divider bench no longer asks for an operating point. With the bias block in the deck the operating point converged at four of the five corners, and which corner failed changed with small changes to the cells, so every run now starts from zero with a supply ramp and rshunt is gone (see the note on the divider bench start).
