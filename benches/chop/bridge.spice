* pemlin_chop bench sensor: a resistive bridge with a DC input, a step and a tone
* Parameters below are defaults, which a deck overrides after including this file.

.param dc_in=0 tone_amp=0 tone_freq=10 tone_delay=0
.param step_amp=0 step_time=1

* sensor: a resistive bridge seen as its Thevenin equivalent, 1 kohm per side
* about the bridge's common mode at vcm; half of the DC input, the step and the
* tone on each side
Vbridge bridge 0 pwl(0 0 {ramp} {vcm})
Vsensep sensep1 bridge pwl(0 {dc_in/2} {step_time} {dc_in/2} {step_time+10u} {(dc_in+step_amp)/2})
Vtonep sensep sensep1 dc 0 sin(0 {tone_amp/2} {tone_freq} {tone_delay})
Rsensep sensep inp 1k noisy=0
Vsensen sensen1 bridge pwl(0 {-dc_in/2} {step_time} {-dc_in/2} {step_time+10u} {-(dc_in+step_amp)/2})
Vtonen sensen sensen1 dc 0 sin(0 {tone_amp/2} {tone_freq} {tone_delay} 0 180)
Rsensen sensen inn 1k noisy=0

