* pemlin_chop at zero input with the ripple loop's correction held at zero,
* then a common-mode kick
* The integrator's output is held at vcm, the gate voltage of the other device
* of the correcting pair, so both folding nodes get the same current and the
* ripple of the input pair's offset is left as it is. After the ripple window a
* 5 uA common-mode kick into both outputs for 2^-12 s shows the common-mode
* loop's recovery, as cm_recovery does for pemlin_channel. Every corner of the
* kick falls on a multiple of 2^-17 s, as the clock's do.

.include benches/chop/fixture.spice
.include benches/chop/bridge.spice
.param settle_end=0.5m
.param kick=5u kick_start=2.9296875m kick_length=0.244140625m kick_edge=7.62939453125u

Xdut inp inn outp outn vcm ibias c2 c1 c0 settle clk vdd 0 pemlin_chop
.include design/pemlin_chop.spice

* hold
Vhold xdut.xrrl.integrator vcm 0

* common-mode kick
Ikickp 0 outp pwl(0 0 {kick_start} 0 {kick_start+kick_edge} {kick} {kick_start+kick_length} {kick} {kick_start+kick_length+kick_edge} 0)
Ikickn 0 outn pwl(0 0 {kick_start} 0 {kick_start+kick_edge} {kick} {kick_start+kick_length} {kick} {kick_start+kick_length+kick_edge} 0)

.control
save v(outp) v(outn)
tran 1u 4.5m 0 5u
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata zero_held.dat vout
wrdata cm.dat v(outp) v(outn)
.endc

.end
