# Prescaler CML to CMOS converter

pre_clk is the first master (ma) through a mirror-load converter and one inverter. pre_clk rises when ma rises and is high for one input period in both modes, so at 5.5 GHz its high phase is only 182 ps. The converter now has a 1 mA tail, a 10u pair and mirror with a 12.5u output device, all in two fingers, and the inverter is 4u/12u. The tail grew from 600 uA because cml_bias falls to 32 uA a unit at ss and -40 C (note "Prescaler at the slow-cold crossing"). The 600 uA converter had a 6u pair and mirror and a 9u output device, so that convert_out settled within one input period whether pre_clk was low for one period or two (note "Prescaler: late pre_clk edge after a divide-by-3 period"). The sizes below are the history that led to the 600 uA converter.

With a 400 uA converter and a 3u/6u inverter, pre_clk reached only 1.01 V at the slow corner and 5.5 GHz, and the swallow counter stopped with mc held high. With 6u converter devices, a 600 uA tail and a 4u/8u inverter it reaches 1.16 V and mc toggles again. A 6u/8u inverter reached only 1.07 V, because its larger input slows the converter output. In divide-by-2 at that corner and frequency the low level still stays at 0.45 V. An 800 uA tail with 8u mirror devices brought it to 0.30 V, but the counter still completed no division period, so we kept the 600 uA converter.

We tried two inverters after the converter, with its inputs swapped to keep the polarity. The 2u/3u first stage did not trip from the converter's 0.15 to 0.89 V swing at the slow corner, and the extra stage costs about 60 ps of the modulus window.

The earlier AC-coupled self-biased inverter with a dummy on the other output unbalanced the flip-flop, which then divided by 3 with mc low. It was removed.
