* pemlin noise_density: input-referred noise spectrum from 0.1 Hz to 1 kHz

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
set wr_singlescale
set wr_vecnames
noise v(outp, outn) Vsigp dec 20 0.1 1k
setplot noise1
wrdata noise_density.dat inoise_spectrum onoise_spectrum
setplot noise2
let noise_wide_uvrms = inoise_total * 1e6
echo "noise_wide_uvrms = $&noise_wide_uvrms"
.endc

.end
