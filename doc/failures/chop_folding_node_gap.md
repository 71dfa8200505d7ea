# Floating folding nodes in the choppers' non-overlap gap

With break-before-make choppers inside pemlin_ota_chop, the folding nodes and the PMOS cascodes' sources were left open for the 17 ns gap at every edge. The current sources drove them towards the rails, and each edge left a spike and a slow recovery at the output.

Cause. Those nodes carry the folded cascode's bias currents. A switch that opens them stops a current source, which then saturates its node in nanoseconds.

Fix. Both choppers inside the OTA take the inverted phases (phase2b, phase2, phase1b, phase1 in place of phase1, phase1b, phase2, phase2b), so they make before they break: for the gap all four switches conduct and the two nodes of each pair are joined for 17 ns instead of opened. The input, feedback and ripple-loop choppers stay break-before-make, because joining their nodes would short the signal.
