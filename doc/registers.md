# Control registers

ovalock_control holds a small register block in the clk_q domain. A write takes effect at the rising edge of clk_q on which reg_write is high, and reg_rdata follows reg_address without a clock. Because clk_q is the reference divided by 4, you can only write while the reference runs.

| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x0 | CONTROL | read, write | 0x01 | [0] enable, [1] forget (write only) |
| 0x1 | DWELL | read, write | 0x02 | [3:0] logic clocks per code or trim step |
| 0x2 | CHARGE | read, write | 0x02 | [3:0] logic clocks of dac_charge |
| 0x3 | LOCK_COUNT | read, write | 0x08 | [3:0] consecutive near samples before locked |
| 0x4 | CODE | read, write in standby | 0x0f | [3:0] kept code, [6:4] kept trim, [7] kept |
| 0x5 | STATUS | read | 0x00 | [3:0] state, [4] locked, [5] cal_fail, [7:6] relock path or failure cause |

Addresses 0x6 to 0xf read as zero and ignore writes.

## CONTROL

The sequencer runs while both the enable port (after its two-flop synchroniser) and CONTROL[0] are high. CONTROL[0] resets to 1, so the port alone is enough. Clear it to put the loop into standby from the register port.

Writing 1 to CONTROL[1] forgets the kept code, so the next enable or loss of lock starts a full search from code 15. The bit reads as 0.

## DWELL, CHARGE and LOCK_COUNT

DWELL sets how long each search, check and trim step waits before its verdict is taken. The verdict is the range detector's register captured one logic clock before the end of the dwell. Values below 2 act as 2. The default of 2 (8 reference cycles) needs a range detector that clears on the rising edge of detector_clear. Set DWELL to 3 if the detector clears for as long as detector_clear is high.

CHARGE sets how long the DAC buffer charges the filter capacitor before the check, and how long the precharge lasts that comes before each charge after a hold check or a check. A value of 0 acts as 1.

LOCK_COUNT sets the run of near samples that asserts locked. A value of 0 acts as 1. locked drops after 4 consecutive samples without near or on any under or over verdict in fine lock.

## CODE

CODE holds the code and trim that a relock starts from. It reads back the code and trim driven to the DAC and the line at any time. Writes are taken only in start-up, standby and after a calibration failure, and are ignored while the sequencer runs. Writing CODE[7] as 1 makes the written code the kept code, so the next enable starts with a hold check instead of a full search. CODE[7] reads 1 while a kept code is held.

## STATUS

| Value of STATUS[3:0] | State |
|---|---|
| 0 | Start-up, bias settling for 8 logic clocks after reset |
| 1 | Standby |
| 2 | Wake |
| 3 | Precharge: the string drives vctrl while the DAC buffer brings vlf to the same level with S_lf open (one logic clock before a search, CHARGE logic clocks before a charge that follows a hold check or a check) |
| 4 | Hold check |
| 5 | Search |
| 6 | Charge |
| 7 | Check |
| 8 | Trim |
| 9 | Line gated for the empty-line start (1 logic clock) |
| 10 | Line reopened, PFD start mask |
| 11 | Fine lock |
| 12 | Calibration failed |

While cal_fail is low, STATUS[7:6] gives the path the last relock took.

| STATUS[7:6] | Relock path |
|---|---|
| 0 | No relock since reset |
| 1 | Held voltage, the hold check read in |
| 2 | Kept code, charged and checked with at most one code step |
| 3 | Full search, the kept code stayed out of the window |

While cal_fail is high, STATUS[7:6] gives its cause. cal_fail holds, with the pump off, until reset or a new enable.

| STATUS[7:6] | Cause of cal_fail |
|---|---|
| 0 | Over at code 15, the line is too slow at the fastest code |
| 1 | Under at code 0, the line is too fast at the slowest code |
| 2 | The trim search ended without an in verdict |
| 3 | A second watchdog expiry, 4 × 60 reference cycles in fine lock without locked |
