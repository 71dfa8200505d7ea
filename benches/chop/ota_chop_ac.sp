* pemlin_ota_chop open-loop AC in each static phase: dominant and folding poles, loop phase margin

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
Binp inp 0 V = V(inputcm) + 0.5*(V(diff) + 1e-4*V(servo))
Binn inn 0 V = V(inputcm) - 0.5*(V(diff) + 1e-4*V(servo))

* slow DC servo, bench only
* The servo holds v(outp)-v(outn) at v(target) at DC. Its gain of 1e3 makes the
* loop gain at DC near 4e3, so the input it finds is the offset within 0.03%; its
* crossing stays near 1e-6 Hz. The folding chopper turns the OTA's sign round in
* phase 2, and select turns the servo's sign with it.
Vtarget target 0 0
Venable enable 0 1
Bservo servoin 0 V = V(enable)*(2*V(select)-1)*1e3*(V(target) - V(outp) + V(outn))
Rservo servoin servo 1g
Cservo servo 0 1

* static chopper phases through 10 kohm
* select = 1 holds phase 1 (phase1 high, phase2 low), select = 0 holds phase 2.
Vselect select 0 1
Bphase1 phase1source 0 V = V(vdd)*V(select)
Rphase1 phase1source phase1 10k
Bphase1b phase1bsource 0 V = V(vdd)*(1-V(select))
Rphase1b phase1bsource phase1b 10k
Bphase2 phase2source 0 V = V(vdd)*(1-V(select))
Rphase2 phase2source phase2 10k
Bphase2b phase2bsource 0 V = V(vdd)*V(select)
Rphase2b phase2bsource phase2b 10k

* correction inputs, the ripple loop's place
* The ripple loop's outputs are high-impedance and carry no signal here.
Icorrp 0 corrp 0
Icorrn corrn 0 0
Ccorrp corrp 0 20f
Ccorrn corrn 0 20f

* OTA with its CMFB and bias
Xbias vbp vbpc vbnc vbn vdd 0 pemlin_bias
Xota inp inn outp outn cmc corrp corrn vbp vbpc vbnc vbn phase1 phase1b phase2 phase2b vdd 0 pemlin_ota_chop
Xcmfb outp outn outp outn vcm cmc vbp vbn vdd 0 pemlin_cmfb

* output loads
Cloadp outp 0 10p
Cloadn outn 0 10p

* simulator settings and start, as in ota_dc
.options method=gear reltol=1e-4 itl1=1000 itl2=200
.nodeset v(outp)={vcm} v(outn)={vcm} v(cmc)=0.55 v(servo)=0
.option rshunt=1e15

.control
* channel feedback factor Cf/(Cin+Cf+Cp)
let beta = 1/105
set phases = ( 1 2 )
foreach phase $phases
  if $phase = 1
    alter Vselect dc = 1
    let sign = 1
  else
    alter Vselect dc = 0
    let sign = -1
  end
  ac dec 50 10m 100meg
  * gain with the phase's sign taken out
  let a = sign*(v(outp)-v(outn))
  let a_mag = mag(a)
  let a_phase = 180/pi*cph(a)
  let a_dc = a_mag[0]
  let a_dc_db = 20*log10(a_dc)
  let a_corner = a_dc/sqrt(2)
  meas ac f_dominant when a_mag=a_corner fall=1
  meas ac f_unity when a_mag=1 fall=1
  * loop gain beta*a crosses 1 where a = 105
  let a_loop = 1/beta
  meas ac f_loop when a_mag=a_loop fall=1
  meas ac phase_loop find a_phase at=f_loop
  let margin = 180 + phase_loop
  * phase beyond the dominant pole's; the next pole brings the first -45 degrees
  let excess = a_phase + 180/pi*atan(frequency/f_dominant)
  meas ac f_fold when excess=-45 fall=1
  let fold_over_chop = f_fold/8192
  echo "a_dc_db_phase{$phase} = $&a_dc_db"
  echo "f_dominant_phase{$phase}_hz = $&f_dominant"
  echo "f_unity_phase{$phase}_hz = $&f_unity"
  echo "f_loop_phase{$phase}_hz = $&f_loop"
  echo "phase_margin_phase{$phase}_deg = $&margin"
  echo "f_fold_phase{$phase}_hz = $&f_fold"
  echo "fold_over_chop_phase{$phase} = $&fold_over_chop"
  wrdata ota_chop_ac_phase{$phase}.dat a_mag a_phase excess
end
.endc
.end
