* model block run: pemlin_ota with its CMFB and bias, static transfer, limits, gain and noise

* supply and references
Vdd vdd 0 {vdd}
Ibias vbp 0 100n
Rbias vbp 0 1g
Cbias vbp 0 2p
Vreference reference 0 {vcm}
Rreference reference vcm 10k

* differential input about vcm, the OTA input level in the channel
Vinputcm inputcm 0 {vcm}
Vdiff diff 0 0 ac 1
Binp inpdrive 0 V = V(inputcm) + 0.5*(V(diff) + 1e-3*V(servo))
Binn inndrive 0 V = V(inputcm) - 0.5*(V(diff) + 1e-3*V(servo))
Vsensep inpdrive inp 0
Vsensen inndrive inn 0

* DC servo, bench only
* The servo sets the input for each target, so the sweep reads the input that
* each output needs; at the ends of the sweep it drives the input 1.5 mV deep,
* so the outputs reach their limits. Its crossing is far below 1 mHz, so .ac
* and .noise see the open loop.
Vtarget target 0 0
Venable enable 0 1
Bservo servoin 0 V = V(enable)*(V(target) - V(outp) + V(outn))
Rservo servoin servo 1g
Cservo servo 0 1

* OTA with its CMFB and bias
Xbias vbp vbpc vbnc vbn vdd 0 pemlin_bias
Xota inp inn outp outn cmc vbp vbpc vbnc vbn vdd 0 pemlin_ota
Xcmfb outp outn outp outn vcm cmc vbp vbn vdd 0 pemlin_cmfb

* output loads, the next stage and the feedback network
Cloadp outp 0 10.1p
Cloadn outn 0 10.1p

* The static transfer is read to a few nanovolts at the input, so reltol is
* tight. This bench has no femtoampere node, so gmin and abstol go back to
* ngspice's defaults, which keeps the sweep to seconds.
.option method=gear reltol=1e-5 vntol=1e-7 abstol=1e-12 gmin=1e-12 itl1=1000 itl2=500
.nodeset v(outp)={vcm} v(outn)={vcm} v(cmc)=0.55 v(servo)=0
* A 1e15 ohm shunt on every node lets the transient fallback start at the fast
* corner; no node of this bench carries femtoamperes.
.option rshunt=1e15

.control
set wr_singlescale
set wr_vecnames

* static transfer through the servo, out to the output limits
op
dc vtarget -2.5 2.5 5m
let vid = 1e-3*v(servo)
let vod = v(outp) - v(outn)
let vocm = (v(outp) + v(outn))/2
wrdata ota_transfer.dat vod vid vocm
let limit_low = vecmin(vod)
let limit_high = vecmax(vod)
echo "limit_low = $&limit_low"
echo "limit_high = $&limit_high"
destroy

* open-loop gain
ac dec 20 1m 100meg
let gain = v(outp) - v(outn)
let input_current = i(vsensep)
wrdata ota_gain.dat gain input_current
destroy

* input-referred noise density
noise v(outp, outn) vdiff dec 20 0.1 10k
setplot previous
wrdata ota_noise.dat inoise_spectrum
.endc
.end
