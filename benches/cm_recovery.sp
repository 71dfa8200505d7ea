* pemlin cm_recovery: both outputs driven toward vdd by 5 uA for 1 ms, then released

.include benches/fixture.spice
.param settle_on=1 settle_end=1m
.param kick=5u kick_start=5m kick_length=1m kick_edge=10u

Vsup vdd 0 {vdd}
Xdut inp inn outp outn vcm ibias c2 c1 c0 settle vdd 0 pemlin_channel
.include design/pemlin_channel.spice
.include benches/channel_wells.spice

* common-mode kick, about 17 times the output branch current, from a 1 Gohm source
* It lifts the output common mode about 0.19 V, to the edge of the CMFB's linear
* range. At 10 uA ngspice stops at the release on the W well diodes (timestep too
* small); runs/cm_recovery_kick_tt.txt records that run.
Ikickp 0 outp pwl(0 0 {kick_start} 0 {kick_start+kick_edge} {kick} {kick_start+kick_length} {kick} {kick_start+kick_length+kick_edge} 0)
Rkickp outp 0 1G
Ikickn 0 outn pwl(0 0 {kick_start} 0 {kick_start+kick_edge} {kick} {kick_start+kick_length} {kick} {kick_start+kick_length+kick_edge} 0)
Rkickn outn 0 1G

* The operating point needs more than the default 100 Newton iterations.
* With ngspice's default truncation tolerance (trtol 7) the step collapses on the
* extracted channel at the CMFB's rhigh resistors after the settle release.
.options method=gear itl1=1000 trtol=1

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 10u 30m 0 10u
wrdata cm_recovery.dat v(outp) v(outn)
let common = (v(outp) + v(outn))/2
meas tran peak_v max common

.endc

.end
