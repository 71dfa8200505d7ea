# No operating point with the settle switches open

With settle low, ngspice found no operating point for the channel at any corner. Newton failed from zero and from nodesets taken at the settled state, gmin and source stepping failed, and the transient fallback ended in a latched state with S and X near vdd and the outputs 0.2 V off vcm. With settle high the same circuit converged.

Cause. Once the switches open, the OTA input and S are held only by the pair's femtoamperes (about 4e-15 S at tt). ngspice cannot resolve that balance against abstol 1e-18: tying S and the OTA input to the outputs with 1e12 ohm made it converge, 1e13 ohm did not. The circuit also has a second, latched solution with S at the rail and the pair off, which the transient fallback finds. Separately, Newton on the kit's n-well diode (ddnwpsub) stalls at the default 1 uV node tolerance near ground and needs more than 100 iterations.

Fix. The small-signal benches (ac, noise, cmrr, fhp_match) include benches/channel_holds.spice, which puts 1e30 H inductors from each S to its OTA input and from each OTA input to the opposite output, on the inner nets of the channel instance (xdut.sp, xdut.xp), so that they hold the extracted netlist as well as the schematic. They are shorts at DC, which gives the state a settle pulse leaves, and at 1 uHz their 6e24 ohm is ten decades above the pair's impedance. Transient benches take the operating point with settle high and release it at 1 ms. Every deck with the channel starts the well nodes, the outputs, the OTA inputs and cmc near their working levels (benches/channel_wells.spice) and allows 1000 Newton iterations, and the small-signal benches use a 10 uV node tolerance. On the extracted channel Newton from zero failed even with the holds and fell back to a transient operating point, which failed outright with the conventional channel in the same deck (fhp_match); the nodesets on the outputs, the OTA inputs and cmc let gmin stepping converge there.
