# Prescaler CML to CMOS converter

The mirror-load converter first drove an inverter of 1u/3u, whose trip point sat above the middle of the converter's 0.27 to 0.88 V swing. At 5.4 GHz pre_clk then reached only 0.25 V. The first inverter is now 2u/2u, and pre_clk swings rail to rail at 5.4 GHz (1.24 V measured).

We also tried an AC-coupled self-biased inverter as the converter, with a MIM into a diode-connected dummy on the other output to balance the load. The diode makes the dummy a full 30 fF on qa_n, and the unbalanced flip-flop divided by 3 with mc low. That converter was removed.
