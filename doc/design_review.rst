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
     - Model sweep of the loop-gain error from 0.8 to 1.2 with integer counts at presets 4 and 16
       DAC steps from the lock point (make model-dr1, doc/model_sweeps.md). The logic counts 1024
       cycles at 16 steps either side. The logic bench's cold starts at N = 16, 20 and 24 at every
       corner check its codes against the model's design from the same counts (codes_match_model)
       and lock on them.
   * - DR2
     - With the charge into vctrl, C2 reaches the pump's compliance after about 80 ps of pulse, so a
       90 degree step slews for 11 to 38 cycles.
     - high
     - Relock pump into vc1, where C1 keeps the deadbeat linear up to about 1 ns of pulse. Narrow
       pump 50 uA, relock pump 2.0 mA. The model holds compliance and delay range.
     - Loop bench at each corner (90 degree step on transistors). Model sweep of plus and minus
       90 degree steps at lock voltages 0.6 to 1.9 V and N 16 to 24 (make model-dr2). The transistor
       relock at the sweep's worst case is not run yet (pending).
   * - DR3
     - Retaking V_R at lock detect moves the reference edge by the offset it was meant to remove,
       about 100 ps on an N step, so the N step misses 1% in 16 cycles.
     - high
     - V_R is the held V_C1 for a relock at the same N and the DAC's predicted lock voltage for a
       new N. The retake then trims only the prediction error.
     - The relock control implements both sources of V_R. Model N steps 20 to 22 and 22 to 20 and a
       relock from loss of lock (make model-dr3), and the model bench's row nstep_settle at every
       corner. Logic bench, rate change from N = 20 to 22: the commit takes V_R from the DAC at the
       code computed from the calibration counts (vr_from_dac), and the plant's frequency is judged
       against the 1 % band (frequency_within_1pct_in_16).
   * - DR4
     - Opening the gear switch after the ramp puts 20 to 80 fC into the filter, and each fC on C2
       moves the divided phase by about 2.6 ps.
     - high
     - Gear is R1a with the closed switch across R1b, about R1/3.8 at tt (R1/3.4 at ss_hot and
       R1/4.0 at ff_cold, from the switch's on-resistance). The switch sits on the vc1 side of R1b
       with half-size dummies and a slow gate edge, and it opens at the ramp step of least pole
       radius.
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
     - Relock bench gives delay against summer input at each corner. Model runs at 0.7 and 1.3
       times the gain (make model-dr7), and the calibration accuracy that follows from them
       (make model-accuracy). The logic bench's cold starts run the calibration of the delay gain
       through the plant's oscillator at each corner's measured periods.
   * - DR8
     - A rate change needs six register writes with no commit, so the loop can drift at the old N
       or the gains can change inside the deadbeat.
     - medium
     - Shadow registers committed in one reference cycle by the relock request, and a write during
       relock or handover is held and flagged.
     - Logic bench, rate change from N = 20 to 22: the shadow writes leave the pins alone
       (shadow_writes_leave_pins), the request commits them in one cycle (commit_in_one_cycle), and a
       write in the middle of the relock is held off the pins and lands in its shadow after the
       handover (write_held_flag, held_write_kept_off_pins, held_write_in_shadow). The logic's own
       testbench (tests/rtl/faiplace_logic_tb.sv) writes during every phase of a relock.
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
     - The relock control's testbench checks the source of V_R after a loss of lock. Model run of
       the paused reference (make model-dr10). Logic bench, reference paused for 100 cycles: loss
       of lock, then a relock with V_R from the DAC (vr_from_dac) and lock again. A transistor run is
       not built yet (pending).
   * - DR11
     - The firmware must recompute the codes for a new N from the calibration results, but the
       register map offered one count per band. The presets, the loop gain and the delay gain had no
       register, so firmware would assume nominal values and overwrite good codes.
     - medium
     - The register map gets read-only registers for the three counts and the preset code of each
       band, the forced-pump result and both delay-oscillator counts. The firmware comparison takes
       its inputs only through the register map.
     - The register block has CAL_COUNT0 to CAL_COUNT2 and CAL_PRESET per band, CAL_PUMP and
       CAL_DELAY0 and CAL_DELAY1 (doc/registers.md). In the logic bench's rate change the bench reads
       them over the bus and computes the codes for N = 22 with the model (firmware_finds_codes).
       The firmware itself is not built yet (pending).

Review of the first transistor loop
-----------------------------------

The first transistor loop locked at tt but relocked in 61 cycles at tt and 70 at ff_cold, did not lock
at ss_hot, and its model disagreed with the transistors by 60 to 106 %. Its netlists, benches and model
were read against the plan and the specification, with short block runs at tt and ss_hot. The sampled
plant itself (states, signs, sample instant) matched the circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR12
     - Nothing held the delay at 4 ns: ref_delay followed about 0.63 + 33/I(uA) ns and reached
       11.6 ns, and the summer's gain was 1.57 ns/V below zero and 2.36 above.
     - high
     - A reciprocal HBT cell between the summer and the starved stages makes the delay linear in the
       summer input and clips it at both ends (1.36 to 3.01 ns at tt, 1.17 to 3.83 ns over the
       corners and crossings). The model clips at the measured limits.
     - Relock bench at every corner: rows delay_low_limit, delay_high_limit, k1_symmetry and
       k2_symmetry. The planted fault summer_limit_replica (a narrow limit replica) must fail
       delay_high_limit in sign-off.
   * - DR13
     - The handover ramp stepped boost by (7 - i)/8 and switched cold bits on, which put 150 to
       300 fC into vc1 each ramp cycle.
     - high
     - The relock pump ramps by its reference current through the ramp code (ramp2 to ramp0), so its
       output devices stay on.
     - Pump bench: gain and zero-error charge at each ramp step, every corner.
   * - DR14
     - The relock pump's gain was 1.34, 1.86 and 1.75 mA at vc1 = 0.5, 1.25 and 2.0 V, and it
       netted -150 fC (tt) and -297 fC (ss_hot) a cycle at zero error.
     - high
     - New reference, replica amplifier and cascoded sink for the currents; the pump is gated by the
       detector's difference so that a cycle without error moves no charge.
     - Pump bench at vc1 0.5, 1.25 and 2.0 V, codes 31 and 63, every corner.
   * - DR15
     - The narrow pump's dump buffer starved above vctrl = 1.6 V and put -21 fC (tt) and -42 fC
       (ss_hot) into vctrl a cycle at 2.0 V.
     - high
     - A dump buffer that follows vctrl from 0.5 to 2.0 V.
     - Pump bench at vctrl 0.5, 1.25 and 2.0 V, every corner.
   * - DR16
     - cml_div23 never swallowed at ss_cold, because its vref replica was a 1 um device copied from a
       4 um reference.
     - high
     - The replica is built from the reference's unit device.
     - Divider bench in make crossings (doc/crossings.md) and row divider_count at every corner.
   * - DR17
     - The short run judged eleven cycles that all had fb leading.
     - medium
     - The reference steps from a lag of fb to a lead inside the ten cycles, and the short run runs
       at every corner.
     - Loop bench's short run: row short_run_both_signs at every corner.
   * - DR18
     - Swapped min and max, a dropped abs(), reversed code bits, a flipped correction sign and a
       count of M for 2M all left the tests passing.
     - medium
     - The measurements live in measure/ with tests that catch each of these slips and others of the
       same kind (measure/README.md lists the slips tried).
     - make test.
   * - DR19
     - Offsets that change at the handover move the final phase after the deadbeat has settled.
     - high
     - Narrow pump under 0.25 fC, relock pump under 4 fC and summer under 1 mV at zero error, and a
       short detector reset overlap.
     - Pump and relock benches at every corner: rows summer_offset and the pump rows.
   * - DR20
     - A narrower re-centred bank would leave the relock too little frequency headroom, while the
       first bank reached 5.4 GHz at tt.
     - high
     - Spans of at least 450 MHz with half-span overlaps; the ring now spans 1.49 to 4.77 GHz at tt.
       The top is re-centred once the ring is drawn and extracted.
     - Ring bench: rows ring_span and ring_overlap_half at every corner.
   * - DR21
     - Six loop runs of 40 and 45 CPU minutes could not approach the 30-minute aim.
     - medium
     - Both loop runs start from the preset operating point, the settling run has no GHz node and
       runs 32 cycles after the step, the loop decks restore trtol 7 under d_cosim, and the loop
       bench prints its wall and CPU minutes. .ci/run prints its own. CI's CPU time is still over
       the 200 minutes that a 2-core machine allows (pending).
     - Loop bench's cpu_minutes and wall_minutes; .ci/run's time line.
   * - DR22
     - The ring had only ever started from a 300 uA kick.
     - medium
     - The ring bench starts the ring from the supply ramp alone with one mismatch sample.
     - Ring bench: row ring_start at every corner.
   * - DR23
     - A PTAT tail into an rppd load made the CML swing grow with temperature.
     - medium
     - The CML tails are resistor-referenced, and the ring and divider benches print every stage's
       saturation margin.
     - Rows ring_saturation and divider_saturation at every corner.
   * - DR24
     - The ring bench fed the ring from ideal sources set by a formula of the bias block.
     - medium
     - The ring bench takes its currents from the bias block on transistors and loads tap 0 with
       cml_div2.
     - Ring bench at every corner.
   * - DR25
     - The divider bench aborted at both crossings with a time step too small in cmos_to_cml's
       cascode.
     - high
     - The bench starts from a supply ramp with gear integration and reruns a failed run with a
       shorter step.
     - Divider bench in make crossings (doc/crossings.md).
   * - DR26
     - At ff_hot_low the ring's lowest frequency was 2.16 GHz.
     - high
     - The re-centred bank reaches 1.82 GHz there.
     - Ring bench in make crossings.
   * - DR27
     - At ss_cold ref_delay's calibration oscillator did not run.
     - high
     - The oscillator starts and runs at every corner and crossing.
     - Relock bench: row delay_oscillator, and make crossings.
   * - DR28
     - At ff_hot_low the sample instant fell 1.61 ns after ref_out, and the gear put 1.01 fC into
       vctrl.
     - medium
     - The model takes the sample instant measured at each corner; the gear charge is 0.83 fC there.
     - Relock bench in make crossings; the model's DR6 sweep (make model-dr6).

Review of the relock, the handover and the logic
------------------------------------------------

The relock still rang on transistors at every corner after the delay limits and the pump's
compliance were mended. The pump's measured latency was worked through one reference cycle with the
model, the netlists around the relock edges were read, and the logic was read and run with slips
planted in copies of it. The logic's findings are mended and listed here. The relock's findings
(DR29 to DR34 and DR40 to DR42) change the pump, the detector and the model, and they stand in
signoff/pending until that work is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR35
     - A relock that never declared lock could not be left. With wide held high the logic stayed in
       relock for 2000 cycles and ignored a start of calibration and a relock request.
     - high
     - A relock without lock after 64 cycles enters the relock control's NARROW state, which
       releases the state feedback (engage, k1, k2, boost and relock at zero, the gear open) and lets
       the narrow loop acquire alone. STATUS bit 6 (relock_timeout) is sticky. A start of calibration
       is taken in every state but IDLE.
     - Relock control and logic testbenches (make test). Logic bench case relock_timeout. The
       narrow loop alone acquires the settling run's 90 degree step on transistors at tt in 91
       cycles (make narrow, doc/notes/narrow_acquisition.md).
   * - DR36
     - fb and the delay oscillator kept counting while the reference paused, so a 10-cycle pause
       raised K1 and K2 by 13 % with nothing flagged.
     - medium
     - A reference cycle in which the fb count moves by more than 2 edges, or the oscillator count
       by more than 5, saturates the window, and the calibration fails with its codes kept.
     - Logic testbench, pauses of 3 and 8 cycles in fb and osc windows. Logic bench case
       calibration_pause.
   * - DR37
     - The falling-edge wide sample reached the k1 and k2 flip-flops through lock detect, the next
       state and the ramp scaling, about 5.6 ns of slow-library gates in a 4 ns half cycle.
     - high
     - The sample is registered again on the rising edge and the lock detector runs from that copy,
       so lock and loss come one cycle later. The relock control's testbench, the co-simulation
       check and the model's transient simulator moved by that cycle.
     - A hand mapping onto the slow library gives the sample +3.6 ns of slack (rtl/README.md). The
       flow's slack at the slow corner is not built yet (pending).
   * - DR38
     - The logic bench caught one of eight planted slips. It took codes within one LSB of the
       model's rounded codes, a band within two counts and lock within a window of cycles, and a
       flip-flop without reset passed synthesis and the reset test.
     - high
     - Codes against the model's unrounded values within half an LSB and a stated allowance, the
       band exactly, lock and loss on the cycle replayed from the recorded wide flags. make build
       fails on a flip-flop without reset.
     - Logic bench (row logic_bench) and make build. The slips run with make logic-slips, and
       their table is in doc/logic_bench.md.
   * - DR39
     - Measurement code left in the bench scripts had no test: the worst dead zone, the relock delay
       arithmetic, the preset error's worst pick and the ring's supply current all took a planted
       slip without a failing test.
     - medium
     - Each moved into measure/ with known-answer, both-order and garbled-input tests, and so did
       the pump bench's lock current, mismatch, compliance and reset overlap.
     - make test. measure/README.md lists the slips planted and the test that catches each.
   * - DR43
     - A pause threshold of about eight fb edges a cycle let an eight-cycle pause through.
     - medium
     - The fb count saturates at more than two edges in one reference cycle, and the oscillator's
       at more than its largest count a cycle (4) plus one.
     - As DR36.
   * - Cal. step
     - Calibration's forced-UP charge spread over rdump's 8 pF on vc1, so BOOST read 108 at tt
       against its top of 63.
     - high
     - rdump left vc1, and small tails keep its buffer following vc1.
     - Model bench's calibration rows.
