# Code span at the fast corner set by junction conductance

With the first replica-loop bias, whose code gave (k+1) reference units, the floating pair's conductance at code 7 was only 4.6 times that at code 0 at the fast corner (pr_dc on the schematic: 38 fS at code 0, 174 fS at code 7), against 7.4 at tt and 7.5 at slow.

## Cause

The wells of the pair and of the settle switch sit on W, which follows S. At Vab = 0 the p+ diffusions on a then pass a current g_j (V(W) - V(a)) into a, and since V(W) moves with S, halfway between a and b, each junction on a adds g_j/2 to the conductance from b to a. At 70 C on the ff models this floor is about 25 fS (0.04 Hz). In an .ac of the schematic at fast and code 0 the pair passed 38 fS with the settle switch and 25 fS with the switch removed, while the channel current at that gate voltage accounts for about 13 fS (saturation current of the pair's half against V_SG, same corner). The floor does not scale with the code, so a code of 1 to 8 units cannot reach a span of 6 unless code 4 sits above 0.5 Hz. The same floor was in the first floating bias (42.6 fS at code 0, fast).

## Fix

The coded legs now carry 2, 4 and 8 units and the termination 1, so the reference is (2k+1) units and the code spans 15 times in current. The ladder unit was raised to 0.75 um so that code 4 (9 units) sits near 0.25 Hz. On the schematic pr_dc then gives a span of 13.3 (tt), 13.6 (slow) and 7.5 (fast), with code 4 at 0.236, 0.276 and 0.227 Hz. A well for the outer devices that follows a instead of S would remove the floor; it is not built.
