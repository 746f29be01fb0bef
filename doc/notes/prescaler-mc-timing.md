# Modulus control timing

mc acts on the second flip-flop's master through a wide pull-down device that forces its output low while mc is low. The master only looks at mc during its transparent half period, which ends at the input edge where qa falls. That edge decides whether the pre_clk period that begins at the next rising edge is two or three input periods long.

With the converter reading qa, pre_clk rose about 180 ps after that edge at 5.4 GHz, and mc had to arrive within about 60 to 110 ps after the pre_clk rising edge to take effect. The converter now reads the first master, which leads qa by half an input period, so pre_clk rises about 80 ps after the sampling edge.

| Case at tt, 5.4 GHz, divide by 2 | mc at the pin (50 %) after pre_clk rises | Effect |
|---|---|---|
| mc changes at the pre_clk edge | -3 ps | next period |
| mc late | 157 ps | next period |
| mc too late | 207 ps | one period later |

So mc must change after pre_clk rises and be settled at the pin within 150 ps of that edge at 5.4 GHz (more at lower frequencies, since the window grows with the input period). A change at the rising edge itself was still taken for the next period, so there is no hold requirement beyond the counter's own delay. This was measured at the typical corner only.
