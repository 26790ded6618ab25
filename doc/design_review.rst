Design review
=============

The plan was read against the specification by readers who had no part in writing it. They worked
concrete cases through it (headroom, range, stability and start-up at the worst corner, the logic's
sequences, the CPU time of the longest run) and reported only faults they could show with a failing
case. The plan was fixed before design work started. A second reading of the fixed plan added DR10 and
DR11. The table keeps each fault, the fix and the test or run that covers it. Where that test or run is
not built yet, the row says so and the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - With the relock charge into vctrl, a ring gain read 20% high puts the relock poles at
       \|z\| = 0.75, and 30% high at \|z\| = 1, so lock is never declared. Short count windows, the
       secant slope and a PTAT pump all give errors of that size.
     - high
     - Relock charge goes into vc1 (poles within \|z\| = 0.33 for 20% error). Calibration counts
       1024 cycles at three presets around the lock point and measures the loop gain with forced
       pump periods. The pumps take a resistor-referenced current.
     - Model sweep of the loop-gain error from 0.8 to 1.2 printing the pole radius. Calibration
       and its integer counts are not built yet (pending).
   * - DR2
     - With the charge into vctrl, C2 reaches the pump's compliance after about 80 ps of pulse, so a
       90 degree step slews for 11 to 38 cycles.
     - high
     - Relock pump into vc1, where C1 keeps the deadbeat linear up to about 1 ns of pulse. Narrow
       pump 50 uA, relock pump 2.0 mA. The model holds compliance and delay range.
     - Loop bench at each corner (90 degree step on transistors). The sweep of lock voltage and N
       in the model is not built yet (pending).
   * - DR3
     - Retaking V_R at lock detect moves the reference edge by the offset it was meant to remove,
       about 100 ps on an N step, so the N step misses 1% in 16 cycles.
     - high
     - V_R is the held V_C1 for a relock at the same N and the DAC's predicted lock voltage for a
       new N. The retake then trims only the prediction error.
     - The relock control implements both sources of V_R. The model's N step runs are not built
       yet (pending).
   * - DR4
     - Opening the gear switch after the ramp puts 20 to 80 fC into the filter, and each fC on C2
       moves the divided phase by about 2.6 ps.
     - high
     - Gear is R1/4, its switch sits on the vc1 side of R1b with half-size dummies and a slow gate
       edge, and it opens at the ramp step of least pole radius.
     - Relock bench: charge into vctrl and vc1 at vctrl 0.5, 1.25 and 2.0 V, rows gear_charge_vctrl
       (1 fC) and gear_charge_vc1 (10 fC) at every corner.
   * - DR5
     - The modulus from the TSPC cell back to the CML cell had no converter, so N = 18 and 22
       divided by 16 and 20.
     - high
     - New leaf block cmos_to_cml, whose delay counts in cell 1's timing window.
     - Divider chain bench at M = 8 to 12 up to the top of the highest band, row divider_count at
       every corner.
   * - DR6
     - The feedback codes were derived for states sampled at the reference edge, while the circuit
       sampled at the falling edge, so the poles sat at \|z\| 0.21 to 0.34 and moved with duty.
     - medium
     - The sample is taken 2.5 ns after ref_out through a fixed delay, and the model builds the
       plant with that instant.
     - Model sweep of the sample instant by 0.5 ns either way and of the reference duty from 40 to
       60%, printing the pole radius.
   * - DR7
     - The current-starved delay is not linear and its gain spreads over corners, and a 20% gain
       error puts the poles at \|z\| = 0.63.
     - medium
     - Delay centred at 2.5 ns with a 1.0 to 4.0 ns range, the model uses the measured curve, and
       calibration measures the gain through the delay's oscillator.
     - Relock bench gives delay against summer input at each corner. The model run at 0.7 and 1.3
       times the gain and the calibration are not built yet (pending).
   * - DR8
     - A rate change needs six register writes with no commit, so the loop can drift at the old N
       or the gains can change inside the deadbeat.
     - medium
     - Shadow registers committed in one reference cycle by the relock request, and a write during
       relock or handover is held and flagged.
     - Register block and its bench are not built yet (pending).
   * - DR9
     - The CI plan added up to 49 minutes, and the transistor loop had no margin at 25 minutes a
       corner.
     - medium
     - Benches run side by side, and a corner over 20 minutes switches to the two-run fallback.
       The loop bench runs its block benches four at a time and its two runs side by side.
     - The loop bench prints the CPU time of each run at each corner.
   * - DR10
     - After a loss of lock the filter has drifted (the reference paused for 100 cycles and V_C1
       fell near 0 V). Taking V_R from the held V_C1 then asks for 1.6 ns of extra delay, beyond
       the 1.5 ns the delay has, so the state feedback saturates and the 2 mA loop loses its damping.
     - high
     - After a loss of lock V_R comes from the DAC at the calibrated lock code. The held V_C1 serves
       only a relock requested while the loop is still locked.
     - The relock control's testbench checks the source of V_R after a loss of lock. A transistor or
       model run of the paused reference is not built yet (pending).
   * - DR11
     - The firmware must recompute the codes for a new N from the calibration results, but the
       register map offered one count per band. The presets, the loop gain and the delay gain had no
       register, so firmware would assume nominal values and overwrite good codes.
     - medium
     - The register map gets read-only registers for the three counts and the preset code of each
       band, the forced-pump result and both delay-oscillator counts. The firmware comparison takes
       its inputs only through the register map.
     - Register block and firmware are not built yet (pending).
