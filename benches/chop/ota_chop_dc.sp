* pemlin_ota_chop open-loop DC in each static phase: operating point, switches, gain, offset, correction inputs

* supply and references
Vdd vdd 0 {vdd}
Ibias vbp 0 100n
Rbias vbp 0 1g
Cbias vbp 0 2p
Vreference reference 0 {vcm}
Rreference reference vcm 10k

* differential input about a 0.6 V common mode
Vinputcm inputcm 0 0.6
Vdiff diff 0 0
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
* Ideal current sources stand for the loop's high-impedance outputs: into corrp,
* out of corrn, zero until the correction step; the AC value gives the output
* current.
Icorrp 0 corrp dc 0 ac 50n
Icorrn corrn 0 dc 0 ac 50n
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
set phases = ( 1 2 )
foreach phase $phases
  if $phase = 1
    alter Vselect dc = 1
    set straight = straight
    set crossed = cross
  else
    alter Vselect dc = 0
    set straight = cross
    set crossed = straight
  end

  * operating point at zero output
  op
  let offset = 1e-4*v(servo)
  set offset_now = "$&offset"
  set offset_$phase = "$&offset"
  let idd_ua = -i(Vdd)*1e6
  let vout_cm = (v(outp)+v(outn))/2
  let foldp = v(xota.foldp)
  let foldn = v(xota.foldn)
  let topp = v(xota.topp)
  let topn = v(xota.topn)
  let sourcep = v(xota.sourcep)
  let sourcen = v(xota.sourcen)
  let tail = v(xota.tail)
  echo "offset_phase{$phase}_v = $&offset"
  echo "idd_phase{$phase}_ua = $&idd_ua"
  echo "vout_cm_phase{$phase}_v = $&vout_cm"
  echo "cmc_phase{$phase}_v = $&v(cmc)"
  echo "corrp_phase{$phase}_v = $&v(corrp)"
  echo "corrn_phase{$phase}_v = $&v(corrn)"
  echo "foldp_phase{$phase}_v = $&foldp"
  echo "foldn_phase{$phase}_v = $&foldn"
  echo "topp_phase{$phase}_v = $&topp"
  echo "topn_phase{$phase}_v = $&topn"
  echo "sourcep_phase{$phase}_v = $&sourcep"
  echo "sourcen_phase{$phase}_v = $&sourcen"
  echo "tail_phase{$phase}_v = $&tail"

  * headroom, vds - vdss of the devices that must stay saturated
  * PSP gives both as magnitudes; the sink and source stacks are judged at their top device.
  let m_tail = @n.xota.xtail.nsg13_hv_pmos[vds] - @n.xota.xtail.nsg13_hv_pmos[vdss]
  let m_pair = @n.xota.xinp.nsg13_hv_pmos[vds] - @n.xota.xinp.nsg13_hv_pmos[vdss]
  let m_sink = @n.xota.xsinkp1.nsg13_hv_nmos[vds] - @n.xota.xsinkp1.nsg13_hv_nmos[vdss]
  let m_ncas = @n.xota.xncasp.nsg13_hv_nmos[vds] - @n.xota.xncasp.nsg13_hv_nmos[vdss]
  let m_pcas = @n.xota.xpcasp.nsg13_hv_pmos[vds] - @n.xota.xpcasp.nsg13_hv_pmos[vdss]
  let m_source = @n.xota.xsrcp2.nsg13_hv_pmos[vds] - @n.xota.xsrcp2.nsg13_hv_pmos[vdss]
  echo "margin_tail_phase{$phase}_v = $&m_tail"
  echo "margin_pair_phase{$phase}_v = $&m_pair"
  echo "margin_sink_phase{$phase}_v = $&m_sink"
  echo "margin_ncas_phase{$phase}_v = $&m_ncas"
  echo "margin_pcas_phase{$phase}_v = $&m_pcas"
  echo "margin_source_phase{$phase}_v = $&m_source"

  * chopper switches: each half of the conducting gate on the p side
  let fn = @n.xota.xchopfold.xn{$straight}p.nsg13_hv_nmos[gds]
  let fp = @n.xota.xchopfold.xp{$straight}p.nsg13_hv_pmos[gds]
  let tn = @n.xota.xchoptop.xn{$straight}p.nsg13_hv_nmos[gds]
  let tp = @n.xota.xchoptop.xp{$straight}p.nsg13_hv_pmos[gds]
  let fold_nmos = 1e-3/fn
  let fold_pmos = 1e-3/fp
  let fold_on = 1e-3/(fn+fp)
  let top_nmos = 1e-3/tn
  let top_pmos = 1e-3/tp
  let top_on = 1e-3/(tn+tp)
  echo "fold_nmos_ron_phase{$phase}_kohm = $&fold_nmos"
  echo "fold_pmos_ron_phase{$phase}_kohm = $&fold_pmos"
  echo "fold_ron_phase{$phase}_kohm = $&fold_on"
  echo "top_nmos_ron_phase{$phase}_kohm = $&top_nmos"
  echo "top_pmos_ron_phase{$phase}_kohm = $&top_pmos"
  echo "top_ron_phase{$phase}_kohm = $&top_on"
  * off gates on the p side: the crossed ones in phase 1, the straight ones in phase 2
  let fo = @n.xota.xchopfold.xn{$crossed}p.nsg13_hv_nmos[gds] + @n.xota.xchopfold.xp{$crossed}p.nsg13_hv_pmos[gds]
  let to = @n.xota.xchoptop.xn{$crossed}p.nsg13_hv_nmos[gds] + @n.xota.xchoptop.xp{$crossed}p.nsg13_hv_pmos[gds]
  let fold_off = 1e-9/fo
  let top_off = 1e-9/to
  echo "fold_roff_phase{$phase}_gohm = $&fold_off"
  echo "top_roff_phase{$phase}_gohm = $&top_off"

  * correction inputs: differential output current per 50 nA in and out
  * Loads of 1 F short the outputs at 1 Hz, far above the servo's crossing, so the
  * load current is the OTA's output current; positive lifts outp.
  alter Cloadp = 1
  alter Cloadn = 1
  ac lin 1 1 1
  let iload = real(j(2*pi*frequency)*(v(outp) - v(outn)))/2
  let corr_current = 1e9*iload
  echo "corr_current_phase{$phase}_na = $&corr_current"
  alter Cloadp = 10p
  alter Cloadn = 10p

  * correction inputs at DC: the input the servo finds with 50 nA in and out
  alter Icorrp dc = 50n
  alter Icorrn dc = 50n
  op
  let shift = 1e-4*v(servo) - $offset_now
  echo "corr_offset_phase{$phase}_v = $&shift"
  alter Icorrp dc = 0
  alter Icorrn dc = 0

  * transfer through the servo
  dc Vtarget -0.6 0.6 5m
  let vin = 1e-4*v(servo)
  let vod = v(outp)-v(outn)
  let gain = abs(deriv(vod)/deriv(vin))
  let inside = abs(vod) le 0.5
  let a_swing = vecmin(gain*inside + 1e12*(1-inside))
  meas dc a0 find gain when vod=0
  let a0_db = 20*log10(a0)
  let a_swing_db = 20*log10(a_swing)
  echo "a0_db_phase{$phase} = $&a0_db"
  echo "a_swing_db_phase{$phase} = $&a_swing_db"
  wrdata ota_chop_dc_phase{$phase}.dat vin v(outp) v(outn)
end

* offset halves
* The half-sum sits ahead of the folding chopper and becomes the chopped ripple;
* the half-difference sits behind it and stays at DC.
let half_sum = ($offset_1 + $offset_2)/2
let half_difference = ($offset_1 - $offset_2)/2
echo "offset_half_sum_v = $&half_sum"
echo "offset_half_difference_v = $&half_difference"
.endc
.end
