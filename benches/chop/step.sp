* pemlin_chop step: ripple-loop settling after a current kick at a folding node,
* then DC gain and main-loop settling after a 1 mV input step
* The kick comes at zero input, where the ripple loop's null leaves no ripple of
* its own; with a signal the output carries a ripple that grows with it, because
* the main loop's bandwidth sits below f_chop.

.include benches/chop/fixture.spice
.include benches/chop/bridge.spice
.param settle_end=0.5m dc_in=0 step_amp=1m step_time=7.5m
.param kick=5n kick_time=3.5m

Xdut inp inn outp outn vcm ibias c2 c1 c0 settle clk vdd 0 pemlin_chop
.include design/pemlin_chop.spice

* kick
* A step of current into one folding node acts as a step of the OTA's offset;
* the ripple it leaves shows the ripple loop's settling.
Ikick 0 xdut.corrp pwl(0 0 {kick_time} 0 {kick_time+10u} {kick})

.control
save v(outp) v(outn)
tran 1u 9.5m 0 5u
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata step.dat vout
.endc

.end
