# Run lengths of the loop after the detector's mend

Before the detector's mend, the slow settling run at N = 32 gave runs of 9 to 17 equal detector decisions in the tracking gear, where the logic's arithmetic with one cycle of latency and a memoryless detector gives 3 to 4. The detector's own memory (1.72 ps at slow, note "Detector memory from precharge and latch loading") explained only part of that, so we asked what else in the reference and divider path carries a decision into the next cycle.

After the mend (memory within 0.1 ps at every corner) the loop bench's settling runs gave these runs over their 32-cycle holds (loop bench at tt and slow, schematic, on the working tree that became commit 931d875, before the transistor run moved to trtol 3):

| Settling run | Longest run | Mean run |
|---|---|---|
| tt, N = 32 / N = 31 | 4 / 5 | 2.9 / 2.7 |
| slow, N = 32 / N = 31 | 3 / 5 | 2.3 / 2.7 |

After cycle 40 no run at slow was longer than 6 at either channel. That is what the arithmetic gives for a memoryless detector, so whatever history the reference buffer and the behavioural divider still carry is too small to show in the run lengths. We did not measure the reference buffer's and the divider's cycle-to-cycle edge history apart, and the settling runs take the divider as a behavioural model, so a history in the transistor divider would not show here. That stays on the pending list.
