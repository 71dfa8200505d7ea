# Time step collapse on the bias line during the supply ramp

The static-THD deck stopped with 'timestep too small' on the ibias node at the slow corner, 110 us into the run, just after the supply ramp, while the other chopped decks passed there. A longer ramp (150 us) moved the failure to 65 us, a later clock moved nothing, and a 10 Mohm bias shunt in place of 1 Gohm still failed. With the current reaching 80 nA at the ramp's end and 100 nA half a ramp later, on a 20 pF pin, that deck passed, and the deck with the common-mode kick then stopped the same way at 57 us in the clean-clone CI run.

Cause. The bench's bias was an ideal current sink. At the slow corner the reference diode cannot carry the ramping current while the supply is still low, so the sink pulled the pin below ground, where the junctions turn on, and ngspice could not follow. Which deck it hit depended on small differences in the netlist, so a deck that passed was no proof.

Fix. In benches/chop/fixture.spice the sink needs about 0.1 V across it, as a transistor sink does: its current is 100 nA times the ramp times 1 - exp(-V(ibias)/25 mV), exact once the pin sits at its working 0.8 to 1.1 V. The 80 nA and 100 nA steps and the 20 pF pin stay. The first 0.4 ms of every chopped channel deck then passed at tt, slow and fast and over 10 mismatch samples of the zero-input decks at tt.
