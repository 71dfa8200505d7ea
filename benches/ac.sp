* pemlin ac: differential gain, high-pass and low-pass corners at code 4

.include benches/fixture.spice
.param ac_dm=1

Vsup vdd 0 {vdd}
Xdut inp inn outp outn vcm ibias c2 c1 c0 settle vdd 0 pemlin_channel
.include design/pemlin_channel.spice
.include benches/channel_wells.spice
.include benches/channel_holds.spice

.include benches/small_signal.spice

.control
set wr_singlescale
set wr_vecnames

* held operating point, printed per side so that a hold or well on a lost net fails
op
let bias_p = v(xdut.xpbias) - v(xdut.sp)
let bias_n = v(xdut.xnbias) - v(xdut.sn)
let well_p = 1000*(v(xdut.wp) - v(xdut.sp))
let well_n = 1000*(v(xdut.wn) - v(xdut.sn))
echo "held_bias_v = $&bias_p"
echo "held_bias_v = $&bias_n"
echo "held_well_mv = $&well_p"
echo "held_well_mv = $&well_n"

ac dec 20 1u 100k
let vout = v(outp) - v(outn)
wrdata ac.dat vout
.endc

.end
