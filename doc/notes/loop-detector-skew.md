# Detector decisions with the divider's skewed outputs

The settling run now drives the transistor detector from behavioural dividers fitted to the transistor dividers at the corner, including the skew between div_p and div_n. At tt the fit gives div_n falling 65 ps after div_p rises, 57 ps edges (20 to 80 %) and a duty of 0.554. With these lines the detector kept reporting late well after the error had crossed zero. In the settling run at N = 32 from +83 ps the acquisition gear took the error through zero near cycle 23 and the detector first reported early at cycle 36, with the error near -50 ps. In the transistor run at N = 31 the detector reported late for errors of -15, -32 and -49 ps and early at -66 ps, so that run counts sign errors.

In the tracking gear the decisions then come in runs of 20 to 35 cycles rather than the few cycles of a bang-bang limit cycle, and the lock detector, which wants a sign change within every 8 cycles, never asserts lock. The cause is the one the first loop's review named: div_n is div_p through one more inverter, so for about 65 ps both detector inputs are high, and near lock the decision comes from mismatch and history. No gear setting removes an offset of this size without giving up the hold. The fix lies in the divider's output stage (matched complementary outputs within a few ps) and is being made there. The loop bench keeps the fitted skew, so that its lock and sign figures show the fault until then.
