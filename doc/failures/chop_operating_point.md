# No operating point of the chopped channel at full supply

Newton found no operating point of pemlin_chop at 1.8 V: gmin stepping, source stepping and the transient operating point all failed, and the CMFB's rhigh resistors reported voltages beyond their model's range on the way.

Cause. The chopped channel has no DC path from its outputs to the OTA inputs while the clock is still: the feedback capacitors are the only return. The settle switches across the feedback capacitors (see below) close that loop, and the operating point still failed at full supply; the cause was not found.

Fix. Every channel bench starts at 0 V, where the operating point always converges, and ramps the supply, the bias current, vcm, the code, settle and the bridge together in 100 us (benches/chop/fixture.spice). The ramp carries a corner every 2 us, which holds the time step near 2 us while the supply rises. A settle-controlled transmission gate across each feedback capacitor stays in pemlin_chop: it empties the capacitors after power-up and gives the ramp a unity-gain loop.
