* pemlin record: 10 Hz 5 mVpp tone, 100 mV electrode offset, 20 mVpp 50 Hz common mode

.include benches/fixture.spice
.param tone_amp=1.25m tone_freq=10 cm_amp=10m cm_freq=50 offset=0.1
.param settle_on=1 settle_end=1m
* The tone and the interference start 1 ms after the settle release. The pulse
* stores whatever the input holds when it ends (0.16 mV of tone at 1 ms, 16 mV
* at the output), which then decays through the 1 to 2 s window at fast.
.param tone_delay=2m cm_delay=2m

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
tran 0.25m 2 0 0.25m
let vout = v(outp) - v(outn)
wrdata record.dat vout
.endc

.end
