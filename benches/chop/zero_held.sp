* pemlin_chop at zero input with the ripple loop's correction held at zero
* The integrator's output is held at vcm, the gate voltage of the other device
* of the correcting pair, so both folding nodes get the same current and the
* ripple of the input pair's offset is left as it is.

.include benches/chop/fixture.spice
.include benches/chop/bridge.spice
.param settle_end=0.5m

Xdut inp inn outp outn vcm ibias c2 c1 c0 settle clk vdd 0 pemlin_chop
.include design/pemlin_chop.spice

* hold
Vhold xdut.xrrl.integrator vcm 0

.control
save v(outp) v(outn)
tran 1u 3m 0 5u
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata zero_held.dat vout
.endc

.end
