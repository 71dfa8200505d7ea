* pemlin_chop long THD record: one whole period of a 5 Hz tone at 1 Vpp output
* The tone is f_chop/1640 (4.995 Hz), 5 mV differential peak with no DC, and the
* window is its one period from 8 ms after power-up; make chop_long.

.include benches/chop/fixture.spice
.include benches/chop/bridge.spice
.param settle_end=0.5m tone_amp=5m tone_freq={fchop/1640}

Xdut inp inn outp outn vcm ibias c2 c1 c0 settle clk vdd 0 pemlin_chop
.include design/pemlin_chop.spice

.control
save v(outp) v(outn)
tran 1u 208.5m 0 5u
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata thd_long.dat vout
.endc

.end
