* pemlin power: idle power from a transient at the typical corner

.include benches/fixture.spice
.param settle_on=1 settle_end=1m

Vsup vdd 0 {vdd}
Xdut inp inn outp outn vcm ibias c2 c1 c0 settle vdd 0 pemlin_channel
.include design/pemlin_channel.spice
.include benches/channel_wells.spice

* The operating point needs more than the default 100 Newton iterations.
* With ngspice's default truncation tolerance (trtol 7) the step collapses on the
* extracted channel at the CMFB's rhigh resistors after the settle release.
.options method=gear itl1=1000 trtol=1

.control
tran 0.1m 50m 0 0.1m
* Bias and reference sources count where they deliver power.
let psup = -v(vdd) * i(Vsup)
let pvcm = abs(v(vcmsource) * i(Vvcm))
let ptotal = psup + pvcm
meas tran pavg avg ptotal from=40m to=50m
let power_uw = pavg * 1e6
echo "power_uw = $&power_uw"
.endc

.end
