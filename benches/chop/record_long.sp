* pemlin_chop long record: the 10 Hz record over one whole tone period after start-up
* As benches/chop/record.sp, with the record running on to 820 chopper periods
* (one period of the f_chop/820 tone) after the 8 ms start-up; make chop_long.

.include benches/chop/fixture.spice
.include benches/chop/bridge.spice
.param settle_end=0.5m dc_in=2m tone_amp=2m tone_freq={fchop/820}

Xdut inp inn outp outn vcm ibias c2 c1 c0 settle clk vdd 0 pemlin_chop
.include design/pemlin_chop.spice

.control
save v(outp) v(outn) v(inp) v(inn) v(sensep) v(sensen)
tran 1u 108.5m 0 5u
let vout = v(outp) - v(outn)
let vsource = v(sensep) - v(sensen)
let vin = v(inp) - v(inn)
* differential input current, through the 1 kohm sides of the bridge
let iin = ((v(sensep) - v(inp)) - (v(sensen) - v(inn))) / 2k
set wr_singlescale
set wr_vecnames
wrdata record_long.dat vout vsource vin iin
.endc

.end
