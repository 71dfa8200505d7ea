* pemlin noise: input-referred noise from 0.5 to 250 Hz

.include benches/fixture.spice
* Vsigp alone is the noise input and needs an AC value.
.param ac_dm=2

Vsup vdd 0 {vdd}
Xdut inp inn outp outn vcm ibias c2 c1 c0 settle vdd 0 pemlin_channel
.include design/pemlin_channel.spice
.include benches/channel_wells.spice
.include benches/channel_holds.spice

.include benches/small_signal.spice

.control
noise v(outp, outn) Vsigp dec 20 0.5 250
setplot noise2
let noise_uvrms = inoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"
.endc

.end
