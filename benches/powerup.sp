* pemlin powerup: supply ramp from 0 V, settle held 20 ms, signals on at 100 ms

.include benches/fixture.spice
.param tone_amp=1.25m tone_freq=10 tone_delay=0.1
.param cm_amp=10m cm_freq=50 cm_delay=0.1 offset=0.1
.param settle_on=1 settle_end=20m ramp_from=0 ramp_time=1m

Vsup vdd 0 pwl(0 0 1m {vdd})
Xdut inp inn outp outn vcm ibias c2 c1 c0 settle vdd 0 pemlin_channel
.include design/pemlin_channel.spice
.include benches/channel_wells.spice

* The operating point needs more than the default 100 Newton iterations. On the
* supply ramp the step collapses at the kit's n-well diodes unless the truncation
* error is held tighter than ngspice's default (trtol 7).
* At slow the step also collapses at the CMFB's rhigh resistors after the settle
* release with trtol 1, so the tolerance is 0.5.
.options method=gear itl1=1000 trtol=0.5

.control
set wr_singlescale
set wr_vecnames
tran 0.25m 2 0 0.25m
wrdata powerup_start.dat v(vdd) v(outp) v(outn)
let vout = v(outp) - v(outn)
wrdata powerup.dat vout
.endc

.end
