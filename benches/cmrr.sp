* pemlin cmrr: differential over common-mode gain at 50 Hz, balanced electrodes

.include benches/fixture.spice
.param ac_dm=1 ac_cm=0

Vsup vdd 0 {vdd}
Xdut inp inn outp outn vcm ibias c2 c1 c0 settle vdd 0 pemlin_channel
.include design/pemlin_channel.spice
.include benches/channel_wells.spice
.include benches/channel_holds.spice

.include benches/small_signal.spice

.control
* differential gain
ac lin 1 50 50
let adm = mag(v(outp) - v(outn))
set admvalue = "$&adm"

* common-mode gain of the same sample
alterparam ac_dm = 0
alterparam ac_cm = 1
reset
ac lin 1 50 50
let acm = mag(v(outp) - v(outn))
echo "adm_50hz = $admvalue"
echo "acm_50hz = $&acm"
* A perfectly matched nominal run gives acm near zero, so 1e-15 keeps the log finite.
let cmrr_db = 20 * log10($admvalue / (acm + 1e-15))
echo "cmrr_db = $&cmrr_db"
.endc

.end
