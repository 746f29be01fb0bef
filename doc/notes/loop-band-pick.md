# Loop bench found no band at the slow corner

The loop bench's tank characterisation first accepted a band only when the channel's fine code lay between 12 and 52. At the slow corner the band step came out at 17.1 MHz against 0.34 MHz a unit, 50 units, so the channel needed code 7 in band 46 and code 58 in band 47, and the bench stopped with no band. This is the same fault as the second review's first case, in the bench instead of the logic: an acceptance window narrower than a band step.

The bench now accepts any band whose code lies inside the lock window (4 to 59) and measures the neighbouring band when the code sits more than 12 units from the centre, keeping the better centred of the two.
