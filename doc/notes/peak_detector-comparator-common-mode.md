# peak_detector: slow nmos comparator at the alive threshold

With 1 mV of input, the nmos StrongARM took 1.65 ns from the falling clock edge to a settled output at a 0.35 V common mode and 0.82 ns at 0.40 V. The hold node sits near 0.40 V at the alive threshold, and the decision must settle within half a reference period (3.3 ns) at every corner, so that left too little margin.

The alive comparator now has a pmos input pair, clocked from a second inverter so that it also evaluates after the falling edge. It takes 0.63 to 0.71 ns over 0.35 to 0.50 V. The high comparator keeps the nmos pair, because the hold node is near 0.6 V at that threshold, where the pmos pair slows down (1.1 ns at 0.65 V) and the nmos pair takes 0.5 ns.

The high comparator later took the pmos pair too, since at slow and -40 °C hold sits near 0.41 V at the high threshold (note "Peak detector at slow and -40 C").
