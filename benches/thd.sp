* pemlin thd: 5 Hz at 1.00 Vpp differential output, harmonics 2 to 10

.include benches/fixture.spice
.param tone_freq=5 tone_amp=2.525m settle_on=1 settle_end=1m

Vsup vdd 0 {vdd}
Xdut inp inn outp outn vcm ibias c2 c1 c0 settle vdd 0 pemlin_channel
.include design/pemlin_channel.spice
.include benches/channel_wells.spice

* The operating point needs more than the default 100 Newton iterations. After the
* settle release the well diodes stop the 0.5 ms steps (timestep too small) unless
* the truncation error is judged as in the powerup bench, with trtol 1.
.options method=gear itl1=1000 trtol=1

.control
set wr_singlescale
set wr_vecnames


* four periods after one second, sampled every 0.5 ms at most
tran 0.5m 1.8 0 0.5m
let vout = v(outp) - v(outn)
wrdata thd.dat vout
.endc

.end
