# Tank frequency drift after the presets

The transistor run presets the core's bias nodes to the values that the tank characterisation reached after 10 ns. At tt the tank then kept drifting after the entry: at the channel's code (coarse 23, fine 46) it ran at 4.6534 GHz at the entry and 4.6593 GHz 30 ns later, and a 40 ns run of the tank alone moved by 3 MHz while the tail node crept up by 1.6 mV. About 9 MHz is some 28 fine units, far more than the acquisition gear's proportional step of 8 units, so the phase error ran away at 17 ps a cycle and the run was refused because the error had not turned within its cycles.

The bench now makes one 60 ns run of the tank alone at the channel's codes for N = 31, started from the characterisation's presets (about 2.5 CPU minutes at tt). The transistor run takes its presets from the last 4 ns of that run, and its fine code from the frequency there, so the tank enters close to its settled state. The settling runs keep the short characterisation, because their behavioural tank does not drift.

With the settled presets the drift after the entry fell to about 4 MHz over 30 ns, but the run was still refused at tt. At its fine code 50 the whole top ran at 4.6576 GHz at the entry, 7.6 MHz above what the settle run gave for the same codes (4.6513 GHz at code 46, 0.31 MHz a unit). The settle and characterisation runs use the analog top less the counters, the reference buffer and the detector, so the prescaler drives an unloaded pre_clk and the peak detector is never clocked. The channel code of the transistor run must therefore come from the whole top. The next step is to measure the frequency at the end of the transistor run's own pre-run, correct the preset code by it and repeat the pre-run for the divider's edge, at about 2 CPU minutes at tt and 8 at fast.

The settle run has since gone, together with the code from the tank alone. Channel 31's band-above run now runs to 20 ns and gives the presets, which include the fine bank's rails, and the code comes from one pre-run of the whole top (note "Transistor run entered off frequency"). In that pre-run at tt the DCO still rose by about 0.03 MHz a nanosecond at 16 to 18 ns.
