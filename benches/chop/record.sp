* pemlin_chop record: a 10 Hz tone on a 2 mV DC input from the bridge, from power-up
* The tone is f_chop/820 (9.99 Hz), so that its period holds whole chopper periods.
* The record stops at the window's end: CI's window is 200 chopper periods from
* 8 ms, and the make target's is one whole tone period.

.include benches/chop/fixture.spice
.include benches/chop/bridge.spice
.param settle_end=0.5m dc_in=2m tone_amp=2m tone_freq={fchop/820}

Xdut inp inn outp outn vcm ibias c2 c1 c0 settle clk vdd 0 pemlin_chop
.include design/pemlin_chop.spice

.control
save v(outp) v(outn) v(inp) v(inn) v(sensep) v(sensen)
tran 1u 32.5m 0 5u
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
