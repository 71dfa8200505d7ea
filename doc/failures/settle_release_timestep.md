# Timestep too small at the settle release on the extracted channel

With the replica-loop bias drawn and extracted, ngspice stopped at the settle release with "timestep too small" (steps of 1e-16 s or less), naming the W well diode (xwellwp, the kit's ddnwpsub: its doutcapcorner or douter element), 0.2 to 0.5 us into the 1 us fall that the bench fixture then gave settle. In one full run of signoff/pemlin.toml it stopped record at tt and fast, powerup at tt and fast, thd_ref at tt and 3 of the 10 release samples at tt; runs of release at fast had stopped there on the nominal channel and on 3 of 10 samples. thd, cm_recovery and the other release runs went through the same edge.

## Cause

Not found in full. The stop falls where S, W and X turn from a dip of a few millivolts, while settle falls, to the 40 mV rise that the settle switch's turn-off gives them (traced on record at tt with the W diode's corner element removed, which then runs). Once Newton fails at that point, every smaller step fails too. Which runs stop changes with small changes of the netlist or the step control, so it is a numerical failure on the kit's diode at the femtoampere tolerances of the configuration, not an effect of the circuit.

## Attempts

Each on copies of the failing decks with the extracted netlists of that run, to a few milliseconds past the release.

| change | result |
|---|---|
| maximum step 5 us, then trtol 1 as well | release at fast passes on the nominal channel; 3 of 10 samples at tt still stop |
| method trap | 5 of 6 release samples pass |
| maximum step 0.2 us; 1 us | 0.2 us stops; 1 us passes 6 of 6 release samples, too slow for the 2 s records |
| itl4 100, chgtol 1e-18, pivrel 0.1, bypass 0, abstol 1e-16 or 1e-17, gmin 1e-17, vntol 1e-9 | each still stops on some of the failing decks |
| reltol 1e-4 (the kit's known remedy) | the release samples and thd_ref pass; record and powerup crawl, 3 ms not reached in 15 min |
| settle falling over 10 us | record at tt and thd_ref pass; powerup and release samples stop, at the same point of the slower edge |
| settle inverter 4 um long; leg 2 returned through a PMOS on settle (make before break) | stops remain |
| first-order gear (maxord 1), trtol 1, 3 or 7 | with trtol 3 all 13 decks tried pass the release, but a record runs at about 1.25 s of one core per simulated millisecond (200 ms of record at tt in 251 s), so the 2 s records would take about 40 minutes |
| settle falling in 10 ns | all 11 failing decks pass the release with their own options |

## Fix

The bench fixture's settle pulse falls in 10 ns, as a CMOS pin driving the settle pin does, and the model's block run of the release (benches/model/pr_release.sp) falls alike. With that edge the CMFB's rhigh resistors then stopped cm_recovery, power and release at tt or slow, and powerup at slow, milliseconds after the release; those decks run at trtol 1 (powerup at 0.5), and release ends at 12 ms, after its figures at 11 ms. pemlin_chop's fixture first kept its 1 us fall, and one of its zero bench's mismatch samples at tt (sample 4) then stopped 0.3 us into the edge, naming ibias; its fixture now falls in 10 ns too, and `signoff sim signoff/pemlin_chop.toml zero --corner tt` ran all ten samples and the nominal channel through it.
