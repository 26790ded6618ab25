# Transient start fails with several summer and delay pairs

## What failed

The summer bench places one state_feedback and one ref_delay for every summer input. With one pair the transient ran, but with two or more the initial transient solution under the default sparse solver returned NaN on every node (tt), while a plain operating point of the same deck converged.

## Cause

Each state_feedback holds nodes that have no DC path in some states (the floating coupling plates b1 and b2, the hold node with its switch open, the branches of codes that are off). Repeated pairs make the matrix badly conditioned, and the sparse solver fails at the first time point.

Once the output switch was corrected to hold outside the sample pulse (it is open at the operating point), the hold node also had no DC path, and the deck failed under KLU as well.

## Fix

The relock benches that contain state_feedback run with `.options klu rshunt=1e12`. The 1 TOhm shunts change the held istarve by far less than the droop of the hold node over a cycle. A deck that contains state_feedback, the top-level loop included, needs the same options (KLU is unsuitable only for .noise). No element was added inside the block to give those nodes a DC path.
