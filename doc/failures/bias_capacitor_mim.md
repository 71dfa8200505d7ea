# MIM capacitor on G stalls the transient

The first replica-loop bias placed a 0.5 pF cap_cmim between X and G. Every transient with it stopped within microseconds (pr_step at tt: timestep too small at 60 ns on the schematic), while the same deck with an ideal 0.5 pF capacitor ran.

## Cause

The kit's cap_cmim puts a 55 mohm resistor in series with PLUS. In steady state G carries picoamperes, and the current through that resistor must be solved to the configuration's abstol of 1e-18 A, a voltage of about 5e-20 V across it, which double precision cannot resolve next to node voltages near 1 V. The same resistor is why the capacitor array's bottom plates face the OTA inputs (capacitor_plate_orientation.md).

## Fix

The capacitor is a 20 um x 10 um sg13_hv PMOS in the X well, gate on G, source, drain and well on X. It has no series resistor, and its capacitance rises from depletion at the fast corner to inversion at slow, 0.2 to 0.9 pF, which the loop's phase margin tolerates (pr_step at every corner).
