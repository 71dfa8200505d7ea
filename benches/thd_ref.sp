* pemlin thd_ref: pemlin and the conventional channel on the same electrodes, 5 Hz

.include benches/fixture.spice
.param tone_freq=5 tone_amp=2.525m settle_on=1 settle_end=1m

Vsup vdd 0 {vdd}
Xdut inp inn outp outn vcm ibias c2 c1 c0 settle vdd 0 pemlin_channel
.include design/pemlin_channel.spice
.include benches/channel_wells.spice

* conventional channel with its own bias current and loads
Ibiasconv ibiasconv 0 100n
Rbiasconv ibiasconv 0 1G
Cbiasconv ibiasconv 0 2p
Xconv inp inn outpconv outnconv vcm ibiasconv c2 c1 c0 settle vdd 0 pemlin_channel_conv
.include design/pemlin_channel_conv.spice
.include benches/channel_conv_start.spice
Cloadpconv outpconv 0 10p
Cloadnconv outnconv 0 10p

* The operating point needs more than the default 100 Newton iterations. After the
* settle release the well diodes stop the 0.5 ms steps (timestep too small) unless
* the truncation error is judged as in the powerup bench, with trtol 1.
.options method=gear itl1=1000 trtol=1

.control
set wr_singlescale
set wr_vecnames


tran 0.5m 1.8 0 0.5m
let vout = v(outp) - v(outn)
let voutconv = v(outpconv) - v(outnconv)
wrdata thd_ref.dat vout voutconv
.endc

.end
