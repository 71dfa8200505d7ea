# Block data for the model near zero current

The first fit of the pseudo-resistor gave a high-pass corner 15% below the
extraction's at tt and 37% above it at fast, although the tables came straight
from DC sweeps of the extracted pemlin_pr.

## Cause

Two things, both at the few millivolts around v = 0 that set the small-signal
conductance.

- The current of the voltage source that holds S comes out of ngspice in steps
  of 3.5 or 6.9 aA, because S is the gate of the follower's 20 um devices and
  the matrix row of S is summed from much larger terms. Within 10 mV of zero
  the channel current is only 1 to 20 aA at tt, so its slope there is off by up
  to 20%. The terminal currents of a and b are not affected.
- The tables were splined through asinh(I / 1 aA). At fast the current 2.5 mV
  from zero is already 1 fA, so asinh is logarithmic between the first grid
  points and the cubic spline through it read about 17 times too little at 1 mV.

## Fix

Within 30 mV of zero each level's channel current is the fit
A (exp(v / Vt) - 1) + B v over the points within 60 mV, and at the level of vcm
the fit's slope at zero is held to the conductance from the 5 Hz .ac of
pemlin_pr with S held, which has no such steps. Each table's asinh scale is now
its typical current 5 mV from zero. The model's corner is then within 7% of the
extraction's at every corner (runs/model_CORNER.txt).
