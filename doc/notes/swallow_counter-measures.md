# Swallow counter: bench measures

A `.meas` line cannot take another measure's result in `td=`, `from=` or `to=`. ngspice reads those values when it parses the deck, so the first bench stopped with "Undefined parameter". The bench now does its measures in a `.control` block after `run`, where a result can be passed on as `$&name`, and prints the figures with `print`.
