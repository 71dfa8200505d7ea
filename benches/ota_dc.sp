* pemlin_ota open-loop DC transfer, gain, supply current and output limits

* supply and references
Vdd vdd 0 {vdd}
Ibias vbp 0 100n
Rbias vbp 0 1g
Cbias vbp 0 2p
Vreference reference 0 {vcm}
Rreference reference vcm 10k

* differential input about a 0.6 V common mode
Vinputcm inputcm 0 0.6
Vdiff diff 0 0 ac 1
Binp inp 0 V = V(inputcm) + 0.5*(V(diff) + V(servo))
Binn inn 0 V = V(inputcm) - 0.5*(V(diff) + V(servo))

* slow DC servo, bench only
* The servo holds v(outp)-v(outn) at v(target) at DC, so every operating point is well posed.
* v(servo) is the differential input itself, so the loop gain is the OTA's own gain, near
* 4e4: v(servo) reads the offset within 0.01%, and the outputs follow v(target) past +-0.25 V.
* Its crossing is near 1e-5 Hz, so the OTA is open loop for .ac and .noise.
Vtarget target 0 0
Venable enable 0 1
Bservo servoin 0 V = V(enable)*(V(target) - V(outp) + V(outn))
Rservo servoin servo 1g
Cservo servo 0 1

* OTA with its CMFB and bias
Xbias vbp vbpc vbnc vbn vdd 0 pemlin_bias
Xota inp inn outp outn cmc vbp vbpc vbnc vbn vdd 0 pemlin_ota
Xcmfb outp outn outp outn vcm cmc vbp vbn vdd 0 pemlin_cmfb

* output loads
Cloadp outp 0 10p
Cloadn outn 0 10p

.option method=gear reltol=1e-4 itl2=200
* On the extracted cells Newton fails from zero and the operating point falls
* back to a transient one, in which the 1 F servo cannot settle; starting the
* outputs and cmc near their levels lets gmin stepping converge.
.nodeset v(outp)={vcm} v(outn)={vcm} v(cmc)=0.55 v(servo)=0
* Nets of the extracted CMFB have no DC path, and without a 1e15 ohm shunt on every node the
* sweeps fall back to transient operating points. This OTA bench has no femtoampere node, so
* the shunt moves no figure here.
.option rshunt=1e15

.control
* operating point at zero output
op
let offset = v(servo)
let vout_cm_v = (v(outp)+v(outn))/2
let idd_ua = -i(Vdd)*1e6
set offset_value = "$&offset"
set vout_cm_value = "$&vout_cm_v"
set idd_value = "$&idd_ua"

* transfer through the servo
dc Vtarget -0.6 0.6 5m
let vin = v(servo)
let vod = v(outp)-v(outn)
let gain = deriv(vod)/deriv(vin)
let inside = abs(vod) le 0.5
let a_swing = vecmin(gain*inside + 1e12*(1-inside))
meas dc a0 find gain when vod=0
* ends of the swing
* The gain falls fastest at the ends, so it is also read there, between sweep points.
meas dc a_swing_low find gain when vod=-0.5
meas dc a_swing_high find gain when vod=0.5
if a_swing_low < a_swing
  let a_swing = a_swing_low
end
if a_swing_high < a_swing
  let a_swing = a_swing_high
end
let a0_db = 20*log10(a0)
let a_swing_db = 20*log10(a_swing)
let delta = 1 - a_swing/a0
echo "a0_db = $&a0_db"
echo "a_swing_db = $&a_swing_db"
echo "delta = $&delta"
echo "vout_cm_v = $vout_cm_value"
echo "offset_v = $offset_value"
wrdata ota_dc.dat vin v(outp) v(outn)

* supply current at the servoed operating point
* A transient here stalls on the extracted OTA (timestep too small), and the
* servo makes this operating point well posed.
echo "idd_ua = $idd_value"

* output limits, servo open
* At the project's abstol of 1e-18 A, Newton fails at points of this open-loop sweep and
* ngspice falls back to a transient operating point, in which the 1 F servo capacitor keeps
* its charge. This bench has no femtoampere node, so the sweep uses ngspice's default abstol.
option abstol=1e-12
alter Venable dc = 0
dc Vdiff -300u 300u 2u
let vod = v(outp)-v(outn)
let limit_low = vecmin(vod)
let limit_high = vecmax(vod)
echo "limit_low_v = $&limit_low"
echo "limit_high_v = $&limit_high"
.endc
.end
