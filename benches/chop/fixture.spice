* pemlin_chop bench fixture: supply ramp, sensor, clock and loads around one channel xdut
* Parameters below are defaults; ngspice keeps the last .param of a name, so a
* deck overrides them after including this file.

.param dc_in=0 tone_amp=0 tone_freq=10 tone_delay=0
.param step_amp=0 step_time=1
.param code2=1 code1=0 code0=0
.param ramp=100u settle_end=1m start=0
.param fchop=8192 clock_edge=2.9802322387695312e-08 clock_delay=0

* supply, bias and references
* Every transient starts from 0 V and ramps the supply and the bench's sources
* together in 100 us. At full supply Newton finds no operating point of the
* channel, whose outputs have no DC path to its inputs until the clock runs;
* at 0 V it always converges. The ramp needs a time step of 1 us at most, or
* ngspice stops at the kit's n-well diodes of the pseudo-resistors.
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
Ibias ibias 0 pwl(0 {start*100n} {ramp} 100n)
Rbias ibias 0 1G
Cbias ibias 0 2p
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

* sensor: a resistive bridge seen as its Thevenin equivalent, 1 kohm per side
* about the bridge's common mode at vcm; half of the DC input, the step and the
* tone on each side
Vbridge bridge 0 pwl(0 {start*vcm} {ramp} {vcm})
Vsensep sensep1 bridge pwl(0 {dc_in/2} {step_time} {dc_in/2} {step_time+10u} {(dc_in+step_amp)/2})
Vtonep sensep sensep1 dc 0 sin(0 {tone_amp/2} {tone_freq} {tone_delay})
Rsensep sensep inp 1k noisy=0
Vsensen sensen1 bridge pwl(0 {-dc_in/2} {step_time} {-dc_in/2} {step_time+10u} {-(dc_in+step_amp)/2})
Vtonen sensen sensen1 dc 0 sin(0 {tone_amp/2} {tone_freq} {tone_delay} 0 180)
Rsensen sensen inn 1k noisy=0

* next stage
Cloadp outp 0 10p
Cloadn outn 0 10p

* The operating point needs more than the default 100 Newton iterations. On the
* supply ramp the step collapses at the kit's n-well diodes unless the truncation
* error is held tighter than ngspice's default (trtol 7).
.options method=gear itl1=1000 trtol=1
