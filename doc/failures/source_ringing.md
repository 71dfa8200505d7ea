# S, X, W and G ring together after the settle release on a schematic without wiring

On the schematic of pemlin_pr with the replica-loop bias, a pr_release-like run (a and b on vcm, settle pulse of 1 ms, tt) showed S, X, W and G swinging together between 0.51 and 1.1 V for the whole 30 ms after the release, with period of about 0.6 ms. Neither a tenth of the maximum step, nor reltol 1e-7, nor removing the capacitor on G changed it.

## Cause

The bootstrap leaves the group S, X, W, G floating as a whole: X, W and G follow S, and only the pair's femtoampere to picoampere currents tie S to a and b. Moving the group needs a small change of the follower's V_SG, which in turn moves only through charge that the pair brings to S. The two integrations form an oscillator, and with no capacitance from S to a fixed node nothing damps it. On the schematic C_S at 5 Hz is even slightly negative (-0.17 fF at tt, pr_dc), because G, coupled to X, moves a little more than S.

## Fix

Real wiring gives S a few tenths of a femtofarad to fixed nodes, which damps the group well: with 0.2 fF or 0.6 fF from S to ground in the same run, S stays within 47 mV of a and settles back to it by 20 ms, while G rises from 310 mV to 141 mV below S over about 10 ms as planned. The drawn pemlin_pr carries its wiring in the extraction, on which every pemlin row is judged. pemlin_chop, which uses the schematic, carries an estimated 0.5 fF wire load on each S in its top level.
