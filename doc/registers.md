# livlo logic and registers

The logic (rtl/livlo_logic.sv with livlo_pi_filter.sv and livlo_lock_detector.sv) runs on the 150 MHz ref_clk, with an asynchronous reset that is released through a two-flop synchroniser. After reset it starts the core in Class-B, trims the top current in Class-C to the lowest code at which the peak detector still reports the target amplitude, searches the coarse band by counting, and then closes the loop with a PI filter in two gears. Every register is 16 bits wide, written with reg_write, reg_address and reg_wdata at a rising edge of clk, and read back combinationally on reg_rdata. Bits not listed read as 0 and ignore writes.

## Register map

| Addr | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0 | CTRL | read/write | 0x0001 | 0 enable, 1 force_classb, 2 channel, 3 restart (strobe, reads 0) |
| 1 | DIVIDER | read/write | 0x0010 | 4:0 manual P, 7:5 manual S, 15 override |
| 2 | GAIN_ACQ | read/write | 0x0108 | 5:0 kp in fine units, 13:8 ki in sixteenths of a unit |
| 3 | GAIN_TRK | read/write | 0x0102 | 5:0 kp in fine units, 13:8 ki in sixteenths of a unit |
| 4 | TRIM | read/write | 0xE21D | 2:0 amplitude target, 5:3 offset_code, 10:6 start code, 15:11 ceiling (see Trim) |
| 5 | GEAR | read/write | 0x6C18 | 9:0 cycles of ACQUIRE before the gear shift, 15:10 BAND_UNITS |
| 6 | MANUAL_COARSE | read/write | 0x0020 | 5:0 coarse code, 15 override |
| 7 | MANUAL_FINE | read/write | 0x0020 | 5:0 fine code, 15 override |
| 8 | TEST | write only | | sequence of words, see below |
| 9 | TRIM_SETTLE | read/write | 0x0028 | 9:0 cycles of settling before each trim decision |
| 12 | STATUS | read only | 0x0000 | 0 lock, 1 fallback, 2 trim_fail, 3 osc_fail, 5:4 band hops, 6 tracking gear, 7 range_fail, 11:8 state, 13:12 trim resumptions |
| 13 | CODES_COARSE | read only | 0x0020 | 5:0 coarse as driven |
| 14 | CODES_CURRENT | read only | 0x0108 | 4:0 current_code, 8 mode_b |
| 15 | CODES_FINE | read only | 0x8020 | 5:0 fine code, 15:6 integrator in sixteenths |

The reset values give acquisition kp = 8 and ki = 1/16, tracking kp = 2 and ki = 1/16, GEAR = 24, BAND_UNITS = 27, amplitude target 5 (0.75 V), offset_code 3, start code 8, ceiling 28 and a settling wait of 40 cycles. The gears are the ones that the loop bench runs with, so its settling runs verify the reset values. The start code, the ceiling and the settling wait come from the dco_core bench (start code 8 starts Class-B at slow and cold, and 40 cycles cover the level shift's 55 ns time constant). The read-only registers give the values in the Reset column while the sequencer is in RESET.

channel = 0 selects N = 32 (P = 16, S = 0) and channel = 1 selects N = 31 (P = 15, S = 1). With the DIVIDER override set, P and S come from DIVIDER instead, except during the band search, which always drives P = 16 and S = 0 so that the prescaler stays at divide by 2. The band search always aims at the count of the channel in CTRL (2048 or 1984), whatever DIVIDER holds, so it picks the band for that channel. An override far from that channel is therefore not reached, and lock can be reported while the DCO is far off (see Lock and band hops).

A write to CTRL acts on the sequencer as follows, in this order of priority:

| Write | Effect |
|---|---|
| enable = 0 | RESET, held while enable stays 0 |
| restart = 1, or force_classb changed in any state but RESET | START_B, with fallback, trim_fail, osc_fail and range_fail cleared |
| channel changed, state BAND, ACQUIRE, TRACK or STOPPED | BAND, a new band search for the new channel, with range_fail cleared |
| any other write during TRACK | START_B, with the flags cleared as for restart |

force_classb written during RESET takes effect when RESET ends, because START_B reads it.

## State codes

| Code | State | Leaves when |
|---|---|---|
| 0 | RESET | 30 cycles with enable set |
| 1 | START_B | amp_alive (to TRIM, or to BAND when force_classb or fallback is set). After 256 cycles without it osc_fail is set and the wait starts again |
| 2 | TRIM | the lowest code holding amp_high is found (to HAND_OVER). amp_alive lost, or the ceiling reached without amp_high, go to FALLBACK with trim_fail |
| 3 | HAND_OVER | one settling wait with amp_high (to BAND). Without amp_high, back to TRIM one code up, or after two resumptions to FALLBACK with trim_fail |
| 4 | BAND | the seventh count (to ACQUIRE with a divider restart) |
| 5 | ACQUIRE | the gear shift (to TRACK) |
| 6 | TRACK | a third band hop, or a hop past either end of the coarse range (to BAND, or to STOPPED at the range limit) |
| 7 | FALLBACK | 16 cycles (to START_B) |
| 8 | STOPPED | a CTRL write as in the table above (see Band search) |

From HAND_OVER on, a lost amp_alive leads to FALLBACK from every state but STOPPED, which sets mode_b = 1, the start code and the fallback flag. START_B then skips the trim and goes straight to a Class-B band search. force_classb does the same without setting fallback or trim_fail.

ACQUIRE also leaves for BAND through the watchdog, after 4095 cycles in a row without lock. In TRACK the watchdog is cleared at every cycle in which the integrator is inside the lock window, so a loop that tracks is never torn down, even while it is out of lock. An integrator that leaves the window hops first (see Lock and band hops).

## Trim

The core's amplitude rises with its top current, which current_code sets, and offset_code sets the fixed level shift between the centre tap and the Class-C gate bias. target sets the peak detector's thresholds, with amp_high at the target amplitude and amp_alive at about 40 % of it. The TRIM register holds the fields of the search:

| Bits | Field | Reset | Use |
|---|---|---|---|
| 2:0 | target | 5 | amplitude target of the peak detector (5 is 0.75 V) |
| 5:3 | offset_code | 3 | level shift of the Class-C gate bias below the centre tap |
| 10:6 | start code | 8 | current_code in RESET, START_B, FALLBACK and Class-B operation, and where the search starts |
| 15:11 | ceiling | 28 | highest current_code that the search may set |

A start code above the ceiling is replaced by the ceiling. RESET and START_B run in Class-B (mode_b = 1) at the start code. TRIM then sets mode_b = 0 and searches current_code one code at a time. The top current and the peak detector lag a code change by several reference cycles, so every decision is taken TRIM_SETTLE cycles after the last change of code or mode, and amp_high is never sampled in between. TRIM_SETTLE must cover at least four time constants of the bias and the peak detector together. Values 0 and 1 both decide at every cycle.

The first decision sets the direction. With amp_high the search steps down one code per decision until amp_high drops, then goes one code back up and enters HAND_OVER. Without amp_high it steps up until amp_high appears and enters HAND_OVER at that code. Either way the code in HAND_OVER is the lowest one that holds amp_high, which also keeps the amplitude from rising far above the target at the fast corner. Code 0 with amp_high enters HAND_OVER directly. Reaching the ceiling without amp_high, or losing amp_alive at any cycle, sends TRIM to FALLBACK with trim_fail set.

HAND_OVER holds the code for one more settling wait and checks amp_high again at its end. If it has dropped, TRIM resumes upwards from the next code, and STATUS counts the resumption. A third drop, or a drop at the ceiling, goes to FALLBACK with trim_fail set.

For example, with amp_high first reached at code 6 and the start code 8, the search decides at 8, 7, 6 and 5 (high, high, high, low), returns to 6 and hands over to BAND after a fifth wait, 200 cycles after TRIM was entered with the reset wait of 40 cycles.

## Band search

The coarse code is found by a binary search from bit 5 down to bit 0. Each step holds count_clear for 8 settling cycles, raises count_enable for exactly 128 cycles and reads count two cycles after count_enable has fallen. The band counter counts pre_clk, which is the DCO divided by 2, so the target count is 64 N (2048 for N = 32, 1984 for N = 31). A count above the target clears the trial bit. The seventh count measures the neighbour of the searched code that was not measured at the last step, and the code whose count lies nearer the target is kept (the neighbour on a tie). For example, with 4800 MHz wanted and bands 37 and 38 at 4794 and 4806 MHz, the counts are 2045 and 2050, so band 38 is kept.

A channel just outside the coarse range cannot be held. The search then ends at code 0 or 63, and the loop gives up there, through a hop past the end, a third hop or the watchdog. When that happens three times in a row without lock in between, the sequencer sets range_fail and waits in STOPPED instead of searching again. STOPPED keeps coarse at the end code, centres the fine code, holds count_enable low and ignores amp_alive until a CTRL write. For example, with band 63 at 4784 MHz at fine code 32 (tt), even fine code 0 leaves the DCO below 4800 MHz, and the logic's testbench stops 5,673 cycles after reset. A channel further outside need not end this way: the loop can slip whole reference cycles with balanced decisions, which the lock detector can take for lock, and each lock clears the watchdog, so the logic may stay in ACQUIRE or report lock, without range_fail.

## PI filter

The integrator holds the fine code in sixteenths of a unit (0 to 1008, that is 0 to 63.0). At each edge in ACQUIRE or TRACK, with e = +1 when early is high and -1 when it is low:

- integrator = clamp(integrator + e ki, 0, 1008);
- code = clamp(round(integrator / 16) + e kp, 0, 63), using the integrator just updated, with halves rounded up.

early = 1 means the divider leads, so the DCO is fast, and the code rises to add capacitance. The 64 fine lines are the flops of the filter itself (fine[k-1:0] high for code k), loaded from this step at the edge that samples early. A decision that the detector retimes on the falling edge after edge n therefore moves the fine lines at edge n+1. Because early is launched on the falling edge of ref_clk and sampled on the rising edge, the path from the detector's retiming flop to the filter has half a reference period (3.3 ns).

For example, from a preset of 32.0 in the acquisition gear at the reset gains, three late decisions give integrator 31.8125 and code 24, and the next early decision gives integrator 31.875 and code 40.

## Gear shift

The gear shifts in ACQUIRE once GEAR cycles have passed since entry (at edge GEAR after entry, or later), or once lock is detected, at the next sign change of early that ends a settled limit cycle: the run that this sign change ends and the run before it must each be at most 8 cycles long. At that edge the integrator is set to the mean of the last two turning values, which are the integrator at the previous sign change and its present value, and is then stepped once in the tracking gear. Because early is constant between two sign changes, the integrator moves linearly over that run, so this is exactly the mean of the integrator over the run between the last two sign changes, both ends included. The shift edge takes the tracking kp and ki, and the state becomes TRACK. The settling rule keeps the shift out of a slew. From 80 ps of start error the acquisition gear overshoots once and rings for about 30 cycles, and the mean of one run of that ring lies several units from the channel's code, which the tracking gear (1/16 unit a cycle) takes a hundred cycles to correct.

## Lock and band hops

Lock is judged in windows of 64 cycles, which start when the loop enters ACQUIRE or TRACK and follow one another from there. A window is good when all of the following hold:

- early was high in 20 to 44 of its 64 cycles, so early and late decisions differ by at most 24
- no run of equal decisions grew past 24 cycles
- the integer part of the integrator stayed inside the window of codes 4 to 59

Lock is asserted at the end of the second good window in a row, so 128 cycles after entry at the earliest. It drops at the end of a window whose decisions are out of balance, and at once when the integer part leaves the window or a run passes 24 cycles. It is only ever asserted in ACQUIRE and TRACK, and in ACQUIRE it also brings the gear shift forward.

A tracking loop limit-cycles around zero, and its decisions balance however long its runs are. Only the part-runs at the two ends of a window count, so the runs of 9 to 17 cycles recorded at the slow corner leave an imbalance of at most 17. A loop whose fine code does not move the DCO, or whose DCO drifts away faster than the proportional step can pull it back, holds one sign for hundreds of cycles and never locks. Note that a loop slipping whole reference cycles faster than once every 48 cycles would look balanced, but that needs the DCO some 200 fine units (about 100 MHz) off, which no band and fine code reach after a band search for a channel inside the coarse range. For a channel outside it, or a DIVIDER override far from the CTRL channel, lock can be reported with the DCO that far off.

When the integer part stays outside the window for 32 cycles in a row, a band hop follows at the next edge. An integrator that is high means the DCO is still fast with much fine capacitance, so coarse steps down by one band and the integrator moves down by BAND_UNITS. A low integrator steps coarse up and moves the integrator up. A hop restarts the divider and re-enters ACQUIRE, so that the loop does not have to slew the phase that was lost while the integrator was pinned. The third hop, or a hop past either end of the coarse range, starts a new band search instead.

BAND_UNITS should be one band step in fine units. The measured steps near the channel are 26 units at tt (12.6 MHz over 0.49 MHz), 34 at slow (15.1 over 0.45) and 20 at fast (10.2 over 0.52). The reset value of 27 sits in the middle, 7 units from either end. An integrator that leaves the window at the channel's code therefore lands at most 7 units off after a hop, inside the acquisition kp of 8, and the proportional path holds the phase while the integrator walks the rest. We chose a fixed value over a measurement by the band counter, because one count is 2.3 MHz (about 5 fine units) and the fine unit that the step is divided by would need counts of its own.

## TEST register

TEST loads a complete loop state and enters it directly. This is how the closed-loop transistor run starts from the state that the model's cold start reached. Each word written to address 8 is selected by bits 15:14:

| Bits 15:14 | Word | Fields |
|---|---|---|
| 0 | codes | 11 mode_b, 10:6 current_code, 5:0 coarse |
| 1 | integrator | 9:0 preset in sixteenths |
| 2 | enter | 3:0 entry state (6 for TRACK, any other value for ACQUIRE) |

Words 0 and 1 are only staged and change no output. The enter word applies them at the edge that samples it, together with the fine lines, which show the rounded preset immediately after that edge. The divider is not restarted and the band counter is not enabled, and the PI filter runs from the next edge on. For example, to enter ACQUIRE in Class-C at coarse 41 and current_code 17 with the integrator at 42.5, write 0x0469, 0x42A8 and 0x8005. The fine lines then show code 43.
