# S jumps towards vdd at the settle release on the extracted channel

On the extracted channel the shared source node S of each pseudo-resistor jumps from 0.60 V to about 1.5 V (1.24 to 1.73 V by corner) when settle falls, and then falls back only at the rate that the pair's femtoamperes allow. The differential output moves by 8 to 20 mV at the release (release, every corner, extracted), against -0.002 mV on the schematic, and S sits about 100 mV above a at the sine minimum in pr_dynamic at tt and slow.

## Cause

During settle XMgs pulls G to vss, so the gate diode drags X down to about one V_SG above vss and the follower on S turns off. At the release X returns to S plus the follower's V_SG, a step of about 0.6 V. The extraction gives S 2.81 fF, of which 2.17 fF is to X (the follower's gate, 1.75 fF of it from the gate area) and only 0.64 fF to everything else. S then has to move by about 2.17/0.64 times the step of X - S, which the junctions limit near 1.5 V. On the schematic the coupling to X is much smaller, and the pair still conducts while G rises, so S stays at a and b.

## Attempts

Each was tried on the extracted channel netlist of the release and ac benches, with the change made by hand in the netlist. None is in the design.

| change | release step (tt, slow, fast) | other effect |
|---|---|---|
| PMOS switch in series with the gate diode, gate on settle | 0.000, 0.000, 6.4 mV; S stays at a | the switch runs in weak inversion; the operating point of ac fails at tt and the response is wrong at slow |
| NMOS switch in series with the gate diode, gate on the inverted settle | 2.0, 0.25 mV, run fails at fast; S jumps to 0.86 to 1.32 V | the floating diode node dumps its charge onto G at the release |
| gate sinks moved onto the diode node, NMOS switch from it to G | run stops at tt, 0.25 mV, 7.7 mV; S jumps to 0.88 to 1.73 V | ac unchanged |

A settle pin that falls over 3 ms instead of 1 us (a bench change only, at tt) kept S at a until 3.1 ms, where ngspice stopped at the W well diode (timestep too small), so it gave no figure.

## Status

Not fixed. The release_step and release_offset rows are met with little margin (19.8 mV at fast against 20 mV). A release that keeps X - S fixed and lets G approach its final value slowly enough for the pair to hold S is the direction; it needs a slow on-chip release of G, which is not built.
