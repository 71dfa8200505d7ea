# Time step collapse on the bias line at the end of the supply ramp

The static-THD deck stopped with 'timestep too small' on the ibias node at the slow corner, 110 us into the run, just after the supply ramp, while the other chopped decks passed there. A longer ramp (150 us) moved the failure to 65 us, a later clock moved nothing, and a 10 Mohm bias shunt in place of 1 Gohm still failed.

Cause. The bench's ideal current source reached its full 100 nA at the ramp's end, in the same step as the supply's corner, on a 2 pF pin. The reference diode's gate line then moved faster than ngspice could follow at the slow corner. Which deck it hits depends on small differences in the netlist, so a deck that passed was no proof.

Fix. In benches/chop/fixture.spice the current reaches 80 nA with the supply and 100 nA half a ramp later, on a 20 pF pin. Each change alone let the failing deck through its ramp at slow; both stay in. 20 pF is a pin's decoupling and moves the bias line's settling to about 8 us.
