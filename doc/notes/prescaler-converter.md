# Prescaler CML to CMOS converter

pre_clk is the first master (ma) through a mirror-load converter with a 600 uA tail and one inverter. pre_clk rises when ma rises and is high for one input period in both modes, so at 5.5 GHz its high phase is only 182 ps. The converter's devices are two fingers each, its output device is 9u on a 6u mirror, and the inverter is 4u/12u, so that convert_out settles within one input period whether pre_clk was low for one period or two (note "Prescaler: late pre_clk edge after a divide-by-3 period"). The sizes below are the history that led to the 600 uA converter.

With a 400 uA converter and a 3u/6u inverter, pre_clk reached only 1.01 V at the slow corner and 5.5 GHz, and the swallow counter stopped with mc held high. With 6u converter devices, a 600 uA tail and a 4u/8u inverter it reaches 1.16 V and mc toggles again. A 6u/8u inverter reached only 1.07 V, because its larger input slows the converter output. In divide-by-2 at that corner and frequency the low level still stays at 0.45 V. An 800 uA tail with 8u mirror devices brought it to 0.30 V, but the counter still completed no division period, so we kept the 600 uA converter.

We tried two inverters after the converter, with its inputs swapped to keep the polarity. The 2u/3u first stage did not trip from the converter's 0.15 to 0.89 V swing at the slow corner, and the extra stage costs about 60 ps of the modulus window.

The earlier AC-coupled self-biased inverter with a dummy on the other output unbalanced the flip-flop, which then divided by 3 with mc low. It was removed.
