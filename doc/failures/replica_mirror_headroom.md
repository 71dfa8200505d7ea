# Replica mirror near zero gate voltage at the fast corner

In the first sizing of the replica loop, the mirrors from the replica's drain to G were 2 um x 2 um. At the fast corner and code 0 the NMOS diode sat at 66 mV, less than 3 Vt at 70 C, so it ran out of saturation while its mirror, at 1.8 V, did not. The mirror's gain was then about 1.16, the loop settled with the replica 14% short of its reference, and code 0 gave a third of its intended conductance.

## Fix

The four mirror devices are 1 um x 8 um, 32 times narrower per length, so the diode sits at 0.13 to 0.37 V over the corners at code 4 (pr_dc, schematic) and its drain stays in saturation.
