# Reference buffer edge rate

The first chain was the self-biased stage followed by three inverters, with a 6/10.5 um output stage. It gave 50 ps rising and 43 ps falling edges into 40 fF. The cause is the slow input: a 0.8 V peak-to-peak sine at 150 MHz slews only 0.38 V/ns, so the self-biased stage (gain about 6 with 0.13 um devices) gives about 400 ps edges, and three stages of modest fanout could not sharpen that to under 40 ps. A longer first stage (0.3 and 0.5 um) made it slower, not faster.

We went to six stages with a taper of about 1.7 a stage after a lightly loaded second stage, and a 10/20 um output stage. At tt this gives 35 ps rising and 28 ps falling edges at 0.07 mA.

That chain missed 40 ps at slow, and the testbench's 40 fF proved lighter than the real load. The note "Reference buffer rise time at slow" gives the present chain, whose wide devices are split into fingers.
