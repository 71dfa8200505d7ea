* pemlin bench fixture: sources, electrodes and loads around one channel
* Parameters below are defaults; ngspice keeps the last .param of a name, so a
* deck overrides them after including this file.

.param tone_amp=0 tone_freq=10 tone_delay=0
.param cm_amp=0 cm_freq=50 cm_delay=0
.param offset=0.1
.param ac_dm=0 ac_cm=0
.param code2=1 code1=0 code0=0 settle_on=0 settle_end=1m
* Transient benches set settle_on=1: the operating point is then taken with the
* settle switches closed, and the pulse ends at settle_end. With the switches open
* ngspice finds no operating point (see benches/channel_holds.spice).
.param ramp_from=1 ramp_time=1u

* bias current drawn from the pin
Ibias ibias 0 100n
Rbias ibias 0 1G
Cbias ibias 0 2p

* common-mode reference
* Reference, code and settle sources start at ramp_from of their level and
* reach it after ramp_time, so that a power-up bench ramps them with the supply.
Vvcm vcmsource 0 pwl(0 {ramp_from*vcm} {ramp_time} {vcm})
Rvcm vcmsource vcm 10k

* code and settle, CMOS levels through 10 kohm
Vc2 c2source 0 pwl(0 {ramp_from*code2*vdd} {ramp_time} {code2*vdd})
Rc2 c2source c2 10k
Vc1 c1source 0 pwl(0 {ramp_from*code1*vdd} {ramp_time} {code1*vdd})
Rc1 c1source c1 10k
Vc0 c0source 0 pwl(0 {ramp_from*code0*vdd} {ramp_time} {code0*vdd})
Rc0 c0source c0 10k
* settle falls in 10 ns, as a CMOS pin does. With a 1 us fall ngspice stopped in
* the middle of the edge on the extracted channel (doc/failures/settle_release_timestep.md).
Vsettle settlesource 0 pwl(0 {ramp_from*settle_on*vdd} {ramp_time} {settle_on*vdd} {settle_end} {settle_on*vdd} {settle_end+10n} 0)
Rsettle settlesource settle 10k

* patient body with common-mode interference
Vbody bodyref 0 pwl(0 {ramp_from*vcm} {ramp_time} {vcm})
Vcm body bodyref dc 0 ac {ac_cm} sin(0 {cm_amp} {cm_freq} {cm_delay})

* electrodes: half the offset and half the tone on each side, 51k || 47n
Voffp ep1 body dc {offset/2}
Vsigp ep2 ep1 dc 0 ac {ac_dm/2} sin(0 {tone_amp} {tone_freq} {tone_delay})
Rep ep2 inp 51k noisy=0
Cep ep2 inp 47n
Voffn en1 body dc {-offset/2}
Vsign en2 en1 dc 0 ac {ac_dm/2} 180 sin(0 {tone_amp} {tone_freq} {tone_delay} 0 180)
Ren en2 inn 51k noisy=0
Cen en2 inn 47n

* next stage
Cloadp outp 0 10p
Cloadn outn 0 10p
