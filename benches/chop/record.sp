* pemlin_chop record: 10 Hz tone on a 2 mV DC input from the bridge, from power-up

.include benches/chop/fixture.spice
.param dc_in=2m tone_amp=2m tone_freq=10

Xdut inp inn outp outn vcm ibias c2 c1 c0 settle clk vdd 0 pemlin_chop
.include design/pemlin_chop.spice

.control
save v(outp) v(outn) v(inp) v(inn) v(sensep) v(sensen)
tran 1u 105m 0 5u
let vout = v(outp) - v(outn)
let vsource = v(sensep) - v(sensen)
let vin = v(inp) - v(inn)
* differential input current, through the 1 kohm sides of the bridge
let iin = ((v(sensep) - v(inp)) - (v(sensen) - v(inn))) / 2k
set wr_singlescale
set wr_vecnames
wrdata record.dat vout vsource vin iin
.endc

.end
