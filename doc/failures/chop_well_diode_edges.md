# Time step collapse at the clock edges on the pseudo-resistors' well diodes

With the pseudo-resistors' n-wells carried as the kit's ddnwpsub diodes, ngspice stopped with 'timestep too small' at clock edges of the chopped channel, in the diodes' edge and corner components.

Cause. The wells are floating nodes of a few tens of femtofarads driven through femtoampere junctions, and every clock edge couples a step onto them. The diode model's edge terms then hold the step at attoseconds.

Fix. In pemlin_chop the wells are carried as their junction capacitance at 0.6 V (40 fF for W, 55 fF for X, from the drawn sizes of pemlin_pr) with the kit's cparasitic. Their leakage comes from vdd through the floating bias and does not reach the OTA inputs, where the chopped channel's DC level is set. The extraction of a drawn pemlin_chop will carry the diodes again; the layout runs of the drawn cell must show that the clock edges pass.
