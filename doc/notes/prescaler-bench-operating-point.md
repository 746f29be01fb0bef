# Prescaler bench without an operating point

The prescaler bench includes the swallow counter, which closes mc back to the prescaler. After the
counter's latest change (a keeper on x and a larger mc output stage) the bench found no operating point
at two of the three corners in the whole CI run: gmin stepping and source stepping both failed, and every
row of the bench was void. The same bench had converged with the counter before that change, and the
counter's own bench, which starts from a held restart, converged in the same CI run.

The loop of TSPC and latch nodes through mc has no well-defined DC solution while the clocks are held at
their sine's starting values. We added `.option rshunt=1e9` to the deck, as the loop bench already does
for the whole top (a shunt of 1 Gohm adds at most about 1 nA to any node). The bench then ran at tt, slow
and fast with every row computed, and the modulus-drain fault still fails prescaler_count_31 at tt
(29.9997 against 30.95 to 31.05).
