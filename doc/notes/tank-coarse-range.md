# Coarse range too low in Class-B at fast

With the 480 um pair the dco_bands bench put the top of the coarse range in Class-B at fast at 4.789 GHz,
under the 4.83 GHz that the range must reach. The Class-B tank runs 150 to 250 MHz below the Class-C one at
every corner. In Class-B the gate bias is ct itself, so ct sits near 0.4 V and the drain trough of the pair
reaches into triode, whose capacitance pulls the tank down. The bottom of the range had room (4.445 GHz at
fast in Class-C against 4.62 GHz), so we moved the whole range up.

We now draw the pair at 430 um (m=86) instead of 480 um. This takes about 10 % of the pair's capacitance off
the tank and raises both ends of the range by 2 to 3 %, while the coarse step in capacitance stays as it was,
so the overlap of the bands is unchanged. The smaller pair also conducts a little less in Class-B at slow,
and the narrowing there grew from 16.2 to 17.8 degrees. Class-B still starts at the start code (8, coarse
32) with the 4 fC kick, and holds 0.53 V at 20 ns at slow and 0.47 V at slow and cold (ss, 1.14 V, -40 C).

| dco_bands, schematic | Class-C, 480 um | Class-C, 430 um | Class-B, 480 um | Class-B, 430 um |
|---|---|---|---|---|
| f_high at fast | 5.035 GHz | 5.177 GHz | 4.789 GHz | 4.926 GHz |
| f_low at fast | 4.445 GHz | 4.543 GHz | 4.274 GHz | 4.369 GHz |
| f_high at slow | 5.038 GHz | 5.186 GHz | 4.898 GHz | 5.037 GHz |
| f_low at slow | 4.212 GHz | 4.306 GHz | 4.163 GHz | 4.256 GHz |
| Least overlap at slow | 44.7 % | 44.9 % | 44.8 % | 45.8 % |
| f_high at tt | 5.073 GHz | 5.220 GHz | 4.876 GHz | 5.012 GHz |
| f_low at tt | 4.349 GHz | 4.447 GHz | 4.260 GHz | 4.353 GHz |
| Least overlap at tt | 55.9 % | 54.7 % | 57.4 % | 56.9 % |

In Class-B at slow the bench's carry check reads 3.06 MHz against its 3 MHz limit (2.57 MHz with the 480 um
pair). The miss is at the bottom of band 31, where the direct run sits 3.06 MHz above the quadratic band map.
The map is 0.06 MHz further off than the check allows, and the least overlap in that mode is 46 %.

The ends now hold 96 MHz at the top (Class-B at fast) and 77 MHz at the bottom (Class-C at fast). A further
move up would trade one for the other, so a wider margin at both ends needs a smaller Class-B penalty or a
wider range.

## Changes we tried and dropped

Two other changes were run on the same benches and left out.

The 100 kohm bias resistors of the coarse units were drawn in rhigh instead of rppd, at a fifth of the area.
An AC run of one unit at 4.8 GHz gave 6.9 fF instead of 9.4 fF per side with the switch off at fast, and the
top of the range rose by 4 to 5 % (Class-B at fast reached 4.977 GHz). The off state is what sets the coarse
step, though, and the step grew by about 35 % at slow, against 23 % in the AC run. We think the switch nodes, with less
capacitance to hold them, now swing far enough to leak charge through the off switch. The least overlap at slow fell to 16.5 % and the carry check to 9.5 MHz.

A tap at 0.28 of the level-shift resistor gave Class-B a gate bias about 90 mV below ct (offset code 3). With a 450 um pair
this reached 4.937 GHz in Class-B at fast, and the tap alone was worth 68 MHz there. We left it out because
it moves Class-B's gates below ct and so makes the fallback part Class-C, while Class-B stays a conventional
core with its gates at ct (see the note on Class-B). With the tap the Class-B conduction at slow narrowed
until Class-C conducted only 12.4 degrees less, and 15.5 degrees with a tap at half that depth.
