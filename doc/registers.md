# Registers

The register block runs on the reference clock, with 5-bit addresses and 8-bit data. A write is taken at the rising edge that ends its reg_write cycle, and reg_rdata shows the register that reg_addr named in the previous cycle.

Writes to the code registers land in shadow registers. Only the sequencer drives the active codes that reach the pins, and a relock request commits every shadow to them in one reference cycle. Reading a code register returns its shadow.

## Register map

| Address | Name | Access | Contents | Reset |
|---|---|---|---|---|
| 0x00 | CTRL | rw | bit 0 enable (level); bit 1 soft reset, bit 2 start calibration, bit 3 relock request (pulses, read as 0) | 0 |
| 0x01 | STATUS | ro, bits 3 to 6 cleared by writing 1 | bit 0 locked, bit 1 cal_done, bit 2 cal_fail, bit 3 loss_of_lock, bit 4 write_held, bit 5 write_error, bit 6 relock_timeout | 0 |
| 0x02 | STATE | ro | bits 3:0 sequencer state, bits 6:4 relock control state (7 after a relock timeout) | 0 |
| 0x03 | NSEL | rw | M - 8, 0 to 4 (N = 2M) | 2 |
| 0x04 | BAND | rw | band, 0 to 15 (15 is the fastest) | 8 |
| 0x05 | ICP | rw | narrow pump, 2 uA a code, 0 to 127 | ICP_REF |
| 0x06 | BOOST | rw | relock pump, 64 uA a code, 0 to 63 | BOOST_REF |
| 0x07 | K1 | rw | -32 to 31, 8-bit two's complement on the bus | K1_REF |
| 0x08 | K2 | rw | -32 to 31 | K2_REF |
| 0x09 | VR | rw | DAC code of V_R and the filter preset, 0 to 127 | 64 |
| 0x0A | GEAR | rw | ramp step at which the gear opens, 0 to 7 (the model's step less one) | GEAR_REF |
| 0x0B | CAL_BAND | rw | 0 to 15, the band that 0x0C to 0x12 show | 0 |
| 0x0C, 0x0D | CAL_COUNT0 | ro | low and high byte, fb count at CAL_PRESET - RING_STEP | 0 |
| 0x0E, 0x0F | CAL_COUNT1 | ro | fb count at CAL_PRESET | 0 |
| 0x10, 0x11 | CAL_COUNT2 | ro | fb count at CAL_PRESET + RING_STEP | 0 |
| 0x12 | CAL_PRESET | ro | bits 6:0 middle preset, bit 7 set when the band was calibrated | 0 |
| 0x13, 0x14 | CAL_PUMP | ro | signed, fb count after the forced pump periods less CAL_COUNT0 of the band in use | 0 |
| 0x15, 0x16 | CAL_DELAY0 | ro | osc count at a summer input of -DELAY_STEP codes | 0 |
| 0x17, 0x18 | CAL_DELAY1 | ro | osc count at +DELAY_STEP codes | 0 |
| 0x19 | SEARCH_SEL | ro | bits 3:0 band chosen by the last band search | 0 |

The reset codes ICP_REF, BOOST_REF, K1_REF, K2_REF and GEAR_REF are the reference design's, from the constants include. The counts are over WINDOW (1024) reference cycles. A count that saturates, at 16383 or from a reference pause, fails the calibration and is not stored. A band that the last calibration did not reach, or did not finish, reads 0 in every count and in CAL_PRESET.

## Commands

The CTRL pulses act at the edge after the write, and the pins follow one cycle later.

| Command | Taken in | Effect |
|---|---|---|
| enable rising | IDLE | commits the shadows and starts BIAS, SEARCH, CALIBRATE and the first relock |
| enable low | every state | IDLE |
| soft reset | every state | IDLE; the register bank, enable included, is kept, so enable must rise again |
| start calibration | every state but IDLE | moves held writes into the shadows, commits the shadows (NSEL is the target) and starts SEARCH, or restarts it. In BIAS it only commits, and SEARCH follows the bias wait |
| relock request | MONITOR, LOST, after a relock timeout | commits the shadows and starts a relock, through 24 cycles of preset when NSEL, BAND or VR changes, the loop was in LOST or the relock had timed out |

A command outside the states listed is dropped without a flag. The firmware waits for MONITOR (STATUS bit 0) before a relock request. A start of calibration can be given at any time, so a relock that never locks or a calibration under way can be abandoned without a reset.

## Held writes

A write to a code register (NSEL to GEAR) while a relock or its handover is under way is held in a second bank and sets write_held. That is the case in SEARCH and CALIBRATE, in the cycle of a relock request, and from then until the sequencer reaches MONITOR or LOST, or the relock times out. The preset that comes before a relock from the DAC (after calibration, after a loss of lock, and at a request that changes NSEL, BAND or VR) is part of that time, and so are RELOCK, RETAKE, SETTLE and RAMP. The bank has one entry a register, and a later write replaces an earlier one. The held values move into the shadows in the cycle the sequencer is in MONITOR, LOST, FAIL or IDLE, after a relock timeout, and in the cycle a start of calibration is taken. A commit in that cycle already takes them. A write outside these times goes straight to the shadow and drops any held value of its register.

Writes to CTRL, STATUS and CAL_BAND are never held.

## Refused writes

A write out of range (NSEL above 4, BAND above 15, ICP above 127, BOOST above 63, K1 or K2 outside -32 to 31, VR above 127, GEAR above 7, CAL_BAND above 15) or to a read-only or unused address is refused. It sets write_error and leaves every register as it was. A write to STATUS is not refused, and it clears the sticky bits whose data bits are 1.

## Status

loss_of_lock is set whenever the sequencer is in LOST. write_held and write_error are set by the writes above. relock_timeout is set when a relock has found no lock in 64 cycles and the relock control releases the state feedback, leaving the loop to the narrow loop. All four stay set until cleared by writing 1, and an event in the same cycle as the clear wins. locked follows the relock control's lock. cal_fail is set exactly while the sequencer is in FAIL. cal_done is set by a successful calibration and cleared when the next calibration starts.

## Calibration results

The firmware recomputes ICP, BOOST, K1, K2 and VR for a new N from what the calibration measured, so every measurement it needs is readable. It takes its inputs only through these registers, and the comparison of its codes with the model's reads them the same way.

After a loss of lock or a relock timeout, V_R is taken from the DAC at the calibrated lock code, never from the held V_C1, because the filter has drifted by then. The relock then starts with 24 cycles of preset at the active VR, as does a relock request that changes NSEL, BAND or VR.
