* pemlin_cmfb transconductance against output common-mode error, cmc held

* supply and references
Vdd vdd 0 {vdd}
Ibias vbp 0 100n
Rbias vbp 0 1g
Cbias vbp 0 2p
Vreference reference 0 {vcm}
Rreference reference vcm 10k

* reference OTA in unity feedback, for the operating cmc
Xbias vbp vbpc vbnc vbn vdd 0 pemlin_bias
Xota outn outp outp outn cmc vbp vbpc vbnc vbn vdd 0 pemlin_ota
Xcmfb outp outn outp outn vcm cmc vbp vbn vdd 0 pemlin_cmfb
Cloadp outp 0 10p
Cloadn outn 0 10p

* CMFB under test, outputs driven, cmc held
* icmc is the current that the CMFB drives into cmc. A positive gm means a rise of the
* output common mode raises cmc, which pulls it back down.
* Vcommon_error moves both outputs together, Vdifferential moves them apart.
Vcommon_error common_error 0 0
Vdifferential differential 0 0
Bdrivep testp 0 V = V(vcm) + V(common_error) + V(differential)
Bdriven testn 0 V = V(vcm) + V(common_error) - V(differential)
Vhold held 0 0.5
Xtest testp testn testp testn vcm held vbp vbn vdd 0 pemlin_cmfb

.option method=gear reltol=1e-4 itl2=200

* The operating point needs more than the default 100 Newton iterations.
.options itl1=1000

.control
* operating cmc from the reference loop
op
let cmc_operating = v(cmc)
set cmc_value = "$&cmc_operating"
echo "cmc_v = $cmc_value"
alter Vhold dc = $cmc_value

* common-mode error sweep
dc Vcommon_error -0.35 0.35 5m
let icmc = i(Vhold)
let gm = deriv(icmc)
meas dc gm0 find gm at=0
let window = abs(v(common_error)) le 0.3001
let deviation = abs(gm/gm0 - 1)*window
let gm_dev_pct = 100*vecmax(deviation)
let gm_us = gm0*1e6
meas dc icm_zero find icmc at=0
meas dc icm_step find icmc at=0.25
let icm_response = abs(icm_step - icm_zero)
set icm_response_value = "$&icm_response"
echo "gm_us = $&gm_us"
echo "gm_dev_pct = $&gm_dev_pct"

* differential sweep, each output +-0.25 V
dc Vdifferential -0.25 0.25 5m
let icmc = i(Vhold)
meas dc idm_zero find icmc at=0
let idm_change = abs(icmc - idm_zero)
let idm_response = vecmax(idm_change)
let gdm_rej_db = 20*log10($icm_response_value/idm_response)
echo "gdm_rej_db = $&gdm_rej_db"
.endc
.end
