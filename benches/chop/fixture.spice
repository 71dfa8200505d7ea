* pemlin_chop bench fixture: supply ramp, references, clock and loads around one channel xdut
* The sensor is in benches/chop/bridge.spice, or in the deck itself.
* Parameters below are defaults; ngspice keeps the last .param of a name, so a
* deck overrides them after including this file.

.param code2=1 code1=0 code0=0
.param ramp=100u settle_end=1m start=0
.param fchop=8192 clock_edge=2.9802322387695312e-08 clock_delay=0

* supply, bias and references
* Every transient starts from 0 V and ramps the supply and the bench's sources
* together in 100 us: at full supply Newton finds no operating point of the
* channel, and at 0 V it always converges. The supply's corners every 2 us hold
* the time step there while it rises.
Vsup vdd 0 pwl(0 {start*vdd} {0.02*ramp} {(start+0.02*(1-start))*vdd}
+ {0.04*ramp} {(start+0.04*(1-start))*vdd} {0.06*ramp} {(start+0.06*(1-start))*vdd}
+ {0.08*ramp} {(start+0.08*(1-start))*vdd} {0.1*ramp} {(start+0.1*(1-start))*vdd}
+ {0.12*ramp} {(start+0.12*(1-start))*vdd} {0.14*ramp} {(start+0.14*(1-start))*vdd}
+ {0.16*ramp} {(start+0.16*(1-start))*vdd} {0.18*ramp} {(start+0.18*(1-start))*vdd}
+ {0.2*ramp} {(start+0.2*(1-start))*vdd} {0.22*ramp} {(start+0.22*(1-start))*vdd}
+ {0.24*ramp} {(start+0.24*(1-start))*vdd} {0.26*ramp} {(start+0.26*(1-start))*vdd}
+ {0.28*ramp} {(start+0.28*(1-start))*vdd} {0.3*ramp} {(start+0.3*(1-start))*vdd}
+ {0.32*ramp} {(start+0.32*(1-start))*vdd} {0.34*ramp} {(start+0.34*(1-start))*vdd}
+ {0.36*ramp} {(start+0.36*(1-start))*vdd} {0.38*ramp} {(start+0.38*(1-start))*vdd}
+ {0.4*ramp} {(start+0.4*(1-start))*vdd} {0.42*ramp} {(start+0.42*(1-start))*vdd}
+ {0.44*ramp} {(start+0.44*(1-start))*vdd} {0.46*ramp} {(start+0.46*(1-start))*vdd}
+ {0.48*ramp} {(start+0.48*(1-start))*vdd} {0.5*ramp} {(start+0.5*(1-start))*vdd}
+ {0.52*ramp} {(start+0.52*(1-start))*vdd} {0.54*ramp} {(start+0.54*(1-start))*vdd}
+ {0.56*ramp} {(start+0.56*(1-start))*vdd} {0.58*ramp} {(start+0.58*(1-start))*vdd}
+ {0.6*ramp} {(start+0.6*(1-start))*vdd} {0.62*ramp} {(start+0.62*(1-start))*vdd}
+ {0.64*ramp} {(start+0.64*(1-start))*vdd} {0.66*ramp} {(start+0.66*(1-start))*vdd}
+ {0.68*ramp} {(start+0.68*(1-start))*vdd} {0.7*ramp} {(start+0.7*(1-start))*vdd}
+ {0.72*ramp} {(start+0.72*(1-start))*vdd} {0.74*ramp} {(start+0.74*(1-start))*vdd}
+ {0.76*ramp} {(start+0.76*(1-start))*vdd} {0.78*ramp} {(start+0.78*(1-start))*vdd}
+ {0.8*ramp} {(start+0.8*(1-start))*vdd} {0.82*ramp} {(start+0.82*(1-start))*vdd}
+ {0.84*ramp} {(start+0.84*(1-start))*vdd} {0.86*ramp} {(start+0.86*(1-start))*vdd}
+ {0.88*ramp} {(start+0.88*(1-start))*vdd} {0.9*ramp} {(start+0.9*(1-start))*vdd}
+ {0.92*ramp} {(start+0.92*(1-start))*vdd} {0.94*ramp} {(start+0.94*(1-start))*vdd}
+ {0.96*ramp} {(start+0.96*(1-start))*vdd} {0.98*ramp} {(start+0.98*(1-start))*vdd}
+ {1*ramp} {(start+1*(1-start))*vdd})
* The bias current reaches 80 nA with the supply and 100 nA half a ramp later,
* on a 20 pF pin, from a sink that needs 0.1 V or so across it, as a transistor
* sink does: an ideal source stopped ngspice on the ramp at the slow corner,
* where the reference diode cannot yet carry it and the pin would go negative.
Vbiasramp biasramp 0 pwl(0 {start} {ramp} {start+(1-start)*0.8} {1.5*ramp} 1)
Bbias ibias 0 I = 100n * V(biasramp) * (1 - exp(-max(V(ibias), 0) / 0.025))
Rbias ibias 0 1G
Cbias ibias 0 20p
Vvcm vcmsource 0 pwl(0 {start*vcm} {ramp} {vcm})
Rvcm vcmsource vcm 10k

* code and settle, CMOS levels through 10 kohm
Vc2 c2source 0 pwl(0 {start*code2*vdd} {ramp} {code2*vdd})
Rc2 c2source c2 10k
Vc1 c1source 0 pwl(0 {start*code1*vdd} {ramp} {code1*vdd})
Rc1 c1source c1 10k
Vc0 c0source 0 pwl(0 {start*code0*vdd} {ramp} {code0*vdd})
Rc0 c0source c0 10k
Vsettle settlesource 0 pwl(0 {start*vdd} {ramp} {vdd} {settle_end} {vdd} {settle_end+1u} 0)
Rsettle settlesource settle 10k

* clock, CMOS levels through 10 kohm, high for the first half period
Vclk clksource 0 pulse(0 {vdd} {clock_delay} {clock_edge} {clock_edge} {0.5/fchop-clock_edge} {1/fchop})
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
