* pemlin_chop bench fixture: supply ramp, references, clock and loads around one channel xdut
* The sensor is in benches/chop/bridge.spice, or in the deck itself.
* Parameters below are defaults; ngspice keeps the last .param of a name, so a
* deck overrides them after including this file.

.param code2=1 code1=0 code0=0
.param ramp=100u settle_end=1m
.param fchop=8192 clock_edge=2.9802322387695312e-08

* supply, bias and references
* Every transient starts from 0 V and ramps the supply and the bench's sources
* together in 100 us: at full supply Newton finds no operating point of the
* channel, and at 0 V it always converges. The supply's corners every 2 us hold
* the time step there while it rises.
Vsup vdd 0 pwl(0 0 {0.02*ramp} {0.02*vdd} {0.04*ramp} {0.04*vdd} {0.06*ramp} {0.06*vdd}
+ {0.08*ramp} {0.08*vdd} {0.1*ramp} {0.1*vdd} {0.12*ramp} {0.12*vdd} {0.14*ramp} {0.14*vdd}
+ {0.16*ramp} {0.16*vdd} {0.18*ramp} {0.18*vdd} {0.2*ramp} {0.2*vdd} {0.22*ramp} {0.22*vdd}
+ {0.24*ramp} {0.24*vdd} {0.26*ramp} {0.26*vdd} {0.28*ramp} {0.28*vdd} {0.3*ramp} {0.3*vdd}
+ {0.32*ramp} {0.32*vdd} {0.34*ramp} {0.34*vdd} {0.36*ramp} {0.36*vdd} {0.38*ramp} {0.38*vdd}
+ {0.4*ramp} {0.4*vdd} {0.42*ramp} {0.42*vdd} {0.44*ramp} {0.44*vdd} {0.46*ramp} {0.46*vdd}
+ {0.48*ramp} {0.48*vdd} {0.5*ramp} {0.5*vdd} {0.52*ramp} {0.52*vdd} {0.54*ramp} {0.54*vdd}
+ {0.56*ramp} {0.56*vdd} {0.58*ramp} {0.58*vdd} {0.6*ramp} {0.6*vdd} {0.62*ramp} {0.62*vdd}
+ {0.64*ramp} {0.64*vdd} {0.66*ramp} {0.66*vdd} {0.68*ramp} {0.68*vdd} {0.7*ramp} {0.7*vdd}
+ {0.72*ramp} {0.72*vdd} {0.74*ramp} {0.74*vdd} {0.76*ramp} {0.76*vdd} {0.78*ramp} {0.78*vdd}
+ {0.8*ramp} {0.8*vdd} {0.82*ramp} {0.82*vdd} {0.84*ramp} {0.84*vdd} {0.86*ramp} {0.86*vdd}
+ {0.88*ramp} {0.88*vdd} {0.9*ramp} {0.9*vdd} {0.92*ramp} {0.92*vdd} {0.94*ramp} {0.94*vdd}
+ {0.96*ramp} {0.96*vdd} {0.98*ramp} {0.98*vdd} {1*ramp} {1*vdd})
* The bias current reaches 80 nA with the supply and 100 nA half a ramp later,
* on a 20 pF pin, from a sink that needs 0.1 V or so across it, as a transistor
* sink does: an ideal source stopped ngspice on the ramp at the slow corner,
* where the reference diode cannot yet carry it and the pin would go negative.
Vbiasramp biasramp 0 pwl(0 0 {ramp} 0.8 {1.5*ramp} 1)
Bbias ibias 0 I = 100n * V(biasramp) * (1 - exp(-max(V(ibias), 0) / 0.025))
Rbias ibias 0 1G
Cbias ibias 0 20p
Vvcm vcmsource 0 pwl(0 0 {ramp} {vcm})
Rvcm vcmsource vcm 10k

* code and settle, CMOS levels through 10 kohm
Vc2 c2source 0 pwl(0 0 {ramp} {code2*vdd})
Rc2 c2source c2 10k
Vc1 c1source 0 pwl(0 0 {ramp} {code1*vdd})
Rc1 c1source c1 10k
Vc0 c0source 0 pwl(0 0 {ramp} {code0*vdd})
Rc0 c0source c0 10k
* settle falls in 10 ns, as a CMOS pin does. With a 1 us fall ngspice stopped in
* the middle of the edge on one mismatch sample (doc/failures/settle_release_timestep.md).
Vsettle settlesource 0 pwl(0 0 {ramp} {vdd} {settle_end} {vdd} {settle_end+10n} 0)
Rsettle settlesource settle 10k

* clock, CMOS levels through 10 kohm, high for the first half period
Vclk clksource 0 pulse(0 {vdd} 0 {clock_edge} {clock_edge} {0.5/fchop-clock_edge} {1/fchop})
Rclk clksource clk 10k

* next stage
Cloadp outp 0 10p
Cloadn outn 0 10p

* The operating point needs more than the default 100 Newton iterations, and
* the supply ramp passes only with the truncation error held tighter than
* ngspice's default (trtol 7).
* At the configuration's abstol of 1e-18 A every clock edge takes bursts of
* nanosecond steps on the 272 capacitor units' series resistors; the chopped
* inputs carry their signal at f_chop through about 3 nS, so 1e-13 A serves.
.options method=gear itl1=1000 trtol=1 abstol=1e-13
