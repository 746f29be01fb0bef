# Prescaler at Class-B's amplitude

The logic runs Class-B at start code 8 in every state, and the prescaler's latch tails are clocked straight from the tank through the couplers. The latch current, swing and duty therefore follow the tank amplitude, and the design review's RC-6 found that at slow Class-B's 0.26 V a side was too little for the chain to count.

## Tank amplitudes

We measured both modes in short tank runs with the real loads on the tank (the prescaler with its 100 fF couplers, the LO buffer with its mixer load, the peak detector), the bias block at offset code 3 and target 5, and fine code 32. Each run is 22 ns and is read from 18 to 22 ns (schematic, about 55 CPU s each). Class-C runs at the dco_core bench's trimmed current code (11, 17 and 4 at tt, slow and fast), Class-B at code 8.

| Corner | Mode | Coarse code | Frequency | Amplitude a side | Differential peak | Tank common mode | Frequency, 300 fF | Amplitude a side, 300 fF |
|---|---|---|---|---|---|---|---|---|
| tt | Class-C | 32 | 4.797 GHz | 0.410 V | 0.803 V | 0.58 V | 4.781 GHz | 0.405 V |
| tt | Class-C | 48 | 4.995 GHz | 0.463 V | 0.914 V | 0.56 V | 4.978 GHz | 0.458 V |
| tt | Class-B | 32 | 4.697 GHz | 0.321 V | 0.642 V | 0.35 V | 4.682 GHz | 0.318 V |
| tt | Class-B | 48 | 4.873 GHz | 0.340 V | 0.681 V | 0.36 V | 4.857 GHz | 0.337 V |
| slow | Class-C | 32 | 4.715 GHz | 0.387 V | 0.756 V | 0.59 V | 4.700 GHz | 0.382 V |
| slow | Class-C | 48 | 4.938 GHz | 0.444 V | 0.874 V | 0.57 V | 4.922 GHz | 0.440 V |
| slow | Class-B | 32 | 4.638 GHz | 0.261 V | 0.516 V | 0.37 V | 4.623 GHz | 0.259 V |
| slow | Class-B | 48 | 4.850 GHz | 0.292 V | 0.581 V | 0.36 V | 4.834 GHz | 0.289 V |
| fast | Class-C | 32 | 4.858 GHz | 0.443 V | 0.873 V | 0.54 V | 4.841 GHz | 0.436 V |
| fast | Class-C | 48 | 5.031 GHz | 0.476 V | 0.946 V | 0.53 V | 5.013 GHz | 0.472 V |
| fast | Class-B | 32 | 4.672 GHz | 0.394 V | 0.779 V | 0.39 V | 4.658 GHz | 0.389 V |
| fast | Class-B | 48 | 4.818 GHz | 0.408 V | 0.805 V | 0.40 V | 4.802 GHz | 0.404 V |

The last two columns are the same runs with the prescaler's 300 fF couplers (below), which the testbenches use. The channel bands sit close to code 32. A band search starts at code 32 and only goes on to code 48 when code 32 is below the channel, so at fast in Class-C (4.858 GHz at code 32) the search never goes above code 32.

## Test frequencies

The divider rows run at 1.05 times the highest frequency that band search visits, rounded up: 5.27, 5.21 and 5.10 GHz in Class-C and 5.12, 5.09 and 5.06 GHz in Class-B at tt, slow and fast. They come from the 100 fF runs, and at tt in Class-C from the design review's 5.02 GHz at code 48. With the 300 fF couplers the same codes run 0.3 % lower, so the margin is 5.3 to 5.9 %. Hops stay within two bands of the channel, below these. The low end is 4.42 GHz, the 4.65 GHz channel less 5 %. Each mode runs at its code 32 amplitude at the low end and at its code 48 amplitude at the top (code 32 for Class-C at fast).

## A limiting input stage

We first tried to make the clock drive independent of the swing with a CML pre-amplifier between the tank and the couplers. It had its own tail from cml_bias, resistor loads, and inputs AC-coupled from the tank and biased so that the tail keeps about 0.2 V. In probe runs of the prescaler alone (slow, 5.09 GHz, 0.261 V a side, mc low) the old prescaler needs about 0.41 V peak to peak on a clock line to divide, which it gets at 0.33 V a side. None of the pre-amplifiers reached that:

| Pre-amplifier, slow | Extra supply current | Amplifier output, peak to peak | Clock line, peak to peak |
|---|---|---|---|
| 12u pair, 700 ohm loads | 0.4 mA | 0.39 V | 0.25 V |
| 16u pair, 450 ohm, replica input bias | 1.1 mA | 0.43 V | 0.33 V |
| two 16u stages in series | 2.4 mA | 0.47 V | 0.36 V |
| 24u pair, 330 ohm, 200 fF couplers | 1.7 mA | 0.45 V | 0.35 V |
| 32u pair, 220 ohm, 200 fF couplers | 3.9 mA | 0.51 V | 0.40 V |

At 1.14 V a resistor-loaded stage has about 0.6 V of room for its swing, and at 5 GHz its load time constant and the pair's overdrive leave 0.4 to 0.5 V of it. The clock lines carry about 60 fF each (four 8u tails), so the couplers pass only part of that. A wider pair limits on a smaller input but loads its own input through its gate-drain capacitance (0.30 V peak to peak at the 32u pair's gates from 0.52 V on the tank). Note also that the 2u/0.26u tail units give about 30 uA rather than 50 uA at 0.25 V on their drains, so the stages ran below their nominal current.

## Larger couplers

The clock lines see the tank through a capacitive divider of the coupler and their own 60 fF. With 300 fF couplers in place of 100 fF they get 0.83 of the tank swing instead of 0.62, so Class-B at slow drives them about as hard as 0.35 V a side did before. At slow, Class-B at 0.261 V a side and 4.42 GHz then counts (first division period 30.947 and 32.005 input periods with 300 fF, 30.941 and 32.005 with 200 fF, clock lines 0.43 and 0.40 V peak to peak, hand runs of the previous prescaler testbench deck, about 70 CPU s each). The couplers load the tank with about 13 fF more a side, which moves the frequency down by about 0.3 %. The dco_core and dco_bands benches load the tank with their own fixed stand-in for the prescaler input, so their band figures do not include this.

The prescaler now draws 5.4 to 6.0 mA at tt (5.3 mA before in Class-C), because the tails see a larger clock swing.

## Class-B amplitude target

A Class-B amplitude target in the logic (the same trim as Class-C against amp_high, with its own ceiling so that no thin-oxide device sees more than 1.32 V) would give the dividers the same swing in both modes. The logic is not changed here. With the larger couplers the chain counts at Class-B's code 8 amplitude at every corner (see the table below), so the target would add margin and is not needed for the count.

## Results

Prescaler testbench with the 300 fF couplers and the counter of the note on the top of band search, both modes at the 300 fF amplitudes above, schematic:

| Corner | Case | Frequency | n31 | n32 | Divide by 2 | Divide by 3 | Prescaler current |
|---|---|---|---|---|---|---|---|
| tt | Class-C, low end | 4.42 GHz | 30.9998 | 31.9998 | 1.99999 | 3.0037 | 5.83 mA |
| tt | Class-C, top | 5.27 GHz | 31.0001 | 32.0000 | 2.00001 | 3.0232 | 6.04 mA |
| tt | Class-B, low end | 4.42 GHz | 30.9997 | 31.9996 | 1.99997 | 2.9971 | 5.45 mA |
| tt | Class-B, top | 5.12 GHz | 30.9997 | 31.9996 | 1.99997 | 3.0111 | 5.54 mA |
| slow | Class-C, low end | 4.42 GHz | 30.9998 | 31.9997 | 1.99999 | 3.0132 | 4.97 mA |
| slow | Class-C, top | 5.21 GHz | 31.0001 | 32.0002 | 2.00003 | 3.0449 | 5.09 mA |
| slow | Class-B, low end | 4.42 GHz | 30.9997 | 31.9997 | 1.99999 | 3.0119 | 4.67 mA |
| slow | Class-B, top | 5.09 GHz | 30.9996 | 31.9998 | 2.00002 | 3.0510 | 4.73 mA |
| fast | Class-C, low end | 4.42 GHz | 30.9998 | 31.9998 | 1.99998 | 3.0015 | 6.74 mA |
| fast | Class-C, top | 5.10 GHz | 30.9999 | 31.9999 | 1.99999 | 3.0070 | 6.76 mA |
| fast | Class-B, low end | 4.42 GHz | 30.9996 | 31.9997 | 1.99996 | 2.9997 | 6.48 mA |
| fast | Class-B, top | 5.06 GHz | 30.9998 | 31.9997 | 1.99997 | 3.0053 | 6.59 mA |

Every count holds. The divide-by-3 figure misses at slow and at the tt top. The stretched period ends up to 9 ps late while other periods of the same division period are short (shortest 1.975 input periods at the slow top), so the figure reads where pre_clk's edges fall rather than the division (note "Prescaler: divide-by-3 figure and pre_clk edge timing"). The stress figure is 1.221, 1.162 and 1.280 V at tt, slow and fast, and the bench took 514, 564 and 458 CPU s.
