# Behavioural tank off frequency in the settling run

The first settling run set the behavioural tank from the band map of the transistor tank, and the loop railed the fine code at 0 and held 97 ps peak to peak. The behavioural resonator, integrated by trap at 50 steps a period, runs 0.13 % (about 6 MHz) slower than its equation, on top of the same error already inside the measured band map. The channel then needed a fine code near -20.

The settling run now makes one 12 ns run of the behavioural tank at the channel's codes and moves its frequency by the difference. The next run held 11.1 ps peak to peak from 94 ps.
