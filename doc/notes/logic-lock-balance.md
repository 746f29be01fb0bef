# Logic: lock refused for the limit cycle at slow

The first lock detector asked for 128 cycles in a row in which the detector changed sign at least once every 8 cycles and the integrator stayed inside codes 4 to 59. At slow the settling run at N = 32 tracked within about 8 ps from cycle 40 to 401, but its decisions came in runs of 9 to 17 cycles (longest runs 17, 17, 10, 10), so lock never asserted (note "Loop: no lock flag at slow in the track gear", whole CI run of commit 3ed4a31, loop bench at slow, schematic). The design review's RC-1 found part of the run length in the detector's memory (0.72 ps at tt, 1.89 ps at slow). The rest is still being searched for on the analog side.

The cause in the logic is that the sign window judged the width of the loop's dead zone rather than whether the loop tracks. With kp 2 at slow's fine unit the phase moves about 1.25 ps a cycle, so 8 cycles allow a dead zone of only about ±4 ps, and any detector or divider memory above that refuses a good loop.

## Fix

Lock now looks at the balance of the decisions. The lock detector counts early decisions in windows of 64 cycles, and a window is good when they number 20 to 44 (early and late differ by at most 24), no run passes 24 cycles and the integer code stays inside 4 to 59. Two good windows in a row assert lock, and a bad window drops it. A loop in a limit cycle balances whatever its run length, because only the part-runs at the ends of a window count (at most 17 for runs of 17). A frozen loop, or one that drifts faster than the proportional step can pull, gives runs of one sign that last hundreds of cycles. The run limit bounds the phase excursion that a locked loop may show, and it also refuses a loop that slips cycles at an offset the fine range can reach (64 units give runs of more than 60 cycles at every corner).

A loop slipping a reference cycle faster than every 48 cycles would look balanced. That needs the DCO about 200 fine units (100 MHz) off, which no band and fine code give after a band search.

## Runs

The logic's testbenches (Icarus, behavioural DCO with each corner's fine unit and band step from the whole CI run of the corners, divider duty 0.55, wrapped phase, a detector with a set memory in ps) gave the following. "Previous" is the RTL before this change, run against the same testbenches.

| Case | Previous | Now |
|---|---|---|
| Runs 17, 17, 10, 10 played at code 18.5 (tb_lock_cases) | never locks | locks at cycle 128, holds 2,000 cycles |
| Closed loop at slow, 5, 7 and 8 ps of memory (runs up to 12, 15 and 17 cycles, peak 8.1, 10.0 and 11.1 ps) | never locks | locks at cycle 128, holds 2,500 cycles |
| Cold start from reset at every corner, with no memory and with 6 ps (tb_sequencer, 48 starts) | never locks with 6 ps (24 of 24 starts) | every start locks in TRACK after one band search, slowest at 1,586 cycles at tt, 1,906 at slow and 1,706 at fast |
| All early or all late, fine bank dead, fine code held by MANUAL_FINE | never locks | never locks |
| 3 to 100 units off with no integral path at every corner, or a ramp of 1/8 unit a cycle at slow | never locks | never locks |

The planted patches lock_sign_window.patch (the 8-cycle rule) and lock_window_only.patch (the integrator's window alone) keep the two broken criteria, and tests/rtl/run.sh checks that the slow-run case and the frozen and drifting cases catch them. The settling runs of the loop bench have not been repeated with this logic here, so lock at slow on the loop bench is still open.
