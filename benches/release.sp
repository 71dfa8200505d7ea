* pemlin release: differential output 10 ms after the settle pulse ends, 100 mV electrode offset

.include benches/fixture.spice
.param offset=0.1 settle_on=1 settle_end=1m

Vsup vdd 0 {vdd}
Xdut inp inn outp outn vcm ibias c2 c1 c0 settle vdd 0 pemlin_channel
.include design/pemlin_channel.spice
.include benches/channel_wells.spice

* The operating point needs more than the default 100 Newton iterations.
* With ngspice's default truncation tolerance (trtol 7) the step collapses on the
* extracted channel at the CMFB's rhigh resistors after the settle release, and
* with trtol 1 it still did at slow 15 ms in, so the run ends at 12 ms, after
* the figures at 11 ms.
.options method=gear itl1=1000 trtol=1

.control
save v(outp) v(outn) v(xdut.xp) v(xdut.xn) v(xdut.sp) v(xdut.sn)
tran 50u 12m 0 50u
let vout = v(outp) - v(outn)
meas tran before_v find vout at=0.9m
meas tran after_v find vout at=11m
let source_p = 1000*(v(xdut.sp) - v(xdut.xp))
let source_n = 1000*(v(xdut.sn) - v(xdut.xn))
meas tran source_p_mv find source_p at=11m
meas tran source_n_mv find source_n at=11m
echo "source_offset_mv = $&source_p_mv"
echo "source_offset_mv = $&source_n_mv"
let release_mv = 1000*(after_v - before_v)
echo "release_mv = $&release_mv"
.endc

.end
