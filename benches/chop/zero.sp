* pemlin_chop at zero input: offset, ripple and power after power-up
* The bridge sits at vcm with no DC input. The window of whole chopper periods
* starts once the ripple loop has settled.

.include benches/chop/fixture.spice
.include benches/chop/bridge.spice
.param settle_end=0.5m

Xdut inp inn outp outn vcm ibias c2 c1 c0 settle clk vdd 0 pemlin_chop
.include design/pemlin_chop.spice

.control
save v(outp) v(outn) v(vdd) v(clksource) i(vsup) i(vclk)
tran 1u 8m 0 5u
let vout = v(outp) - v(outn)
* supply power, and what the clk pin delivers
let supply = -v(vdd) * i(vsup)
let clock = -v(clksource) * i(vclk)
set wr_singlescale
set wr_vecnames
wrdata zero.dat vout supply clock
.endc

.end
