* pemlin fhp_match: high-pass corners of pemlin and the conventional channel at code 4

.include benches/fixture.spice
.param ac_dm=1

Vsup vdd 0 {vdd}
Xdut inp inn outp outn vcm ibias c2 c1 c0 settle vdd 0 pemlin_channel
.include design/pemlin_channel.spice
.include benches/channel_wells.spice
.include benches/channel_holds.spice

* conventional channel with its own bias current and loads
Ibiasconv ibiasconv 0 100n
Rbiasconv ibiasconv 0 1G
Cbiasconv ibiasconv 0 2p
Xconv inp inn outpconv outnconv vcm ibiasconv c2 c1 c0 settle vdd 0 pemlin_channel_conv
.include design/pemlin_channel_conv.spice
.include benches/channel_conv_start.spice
.include benches/channel_conv_holds.spice
Cloadpconv outpconv 0 10p
Cloadnconv outnconv 0 10p

.include benches/small_signal.spice

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1u 100k
let vout = v(outp) - v(outn)
let voutconv = v(outpconv) - v(outnconv)
wrdata fhp_match.dat vout voutconv
.endc

.end
