* pemlin_ota_chop noise in static phase 1: input-referred floor, 1/f corner, device groups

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
Binp inpsource 0 V = V(inputcm) + 0.5*(V(diff) + 1e-4*V(servo))
Binn innsource 0 V = V(inputcm) - 0.5*(V(diff) + 1e-4*V(servo))

* input chopper, passing straight in phase 1, for its switches' thermal noise
Xchopin inpsource innsource inp inn phase1 phase1b phase2 phase2b vdd 0 pemlin_chopper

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
* phase 1 held; in phase 2 the same devices see the same operating point
alter Vselect dc = 1
* One summary point per frequency point makes every device's noise a vector in noise1.
noise v(outp,outn) Vdiff dec 20 0.5 200k 1
setplot noise1

* gain from the input to the output, squared
let gain2 = (onoise_spectrum/inoise_spectrum)^2
let zero = 0*frequency

* device groups, output-referred squared densities
* The device vectors are square roots, V/sqrt(Hz): onoise_<device> for the whole
* device and onoise_<device>_<source> for each source. PSP names two sources
* flicker, the channel's and the edge transistor's; a lookup by name finds the
* channel's, and the edge one is zero in this kit.
let pair_flicker = zero
let pair_all = zero
foreach device xota.xinp.nsg13_hv_pmos xota.xinn.nsg13_hv_pmos
  let pair_flicker = pair_flicker + onoise_n.{$device}_flicker^2
  let pair_all = pair_all + onoise_n.{$device}^2
end
let tail_flicker = zero
let tail_all = zero
foreach device xota.xtail.nsg13_hv_pmos
  let tail_flicker = tail_flicker + onoise_n.{$device}_flicker^2
  let tail_all = tail_all + onoise_n.{$device}^2
end
let sources_flicker = zero
let sources_all = zero
foreach device xota.xsrcp1.nsg13_hv_pmos xota.xsrcp2.nsg13_hv_pmos xota.xsrcn1.nsg13_hv_pmos xota.xsrcn2.nsg13_hv_pmos
  let sources_flicker = sources_flicker + onoise_n.{$device}_flicker^2
  let sources_all = sources_all + onoise_n.{$device}^2
end
let pcas_flicker = zero
let pcas_all = zero
foreach device xota.xpcasp.nsg13_hv_pmos xota.xpcasn.nsg13_hv_pmos
  let pcas_flicker = pcas_flicker + onoise_n.{$device}_flicker^2
  let pcas_all = pcas_all + onoise_n.{$device}^2
end
let ncas_flicker = zero
let ncas_all = zero
foreach device xota.xncasp.nsg13_hv_nmos xota.xncasn.nsg13_hv_nmos
  let ncas_flicker = ncas_flicker + onoise_n.{$device}_flicker^2
  let ncas_all = ncas_all + onoise_n.{$device}^2
end
let sinks_flicker = zero
let sinks_all = zero
foreach device xota.xsinkp1.nsg13_hv_nmos xota.xsinkp2.nsg13_hv_nmos xota.xsinkp3.nsg13_hv_nmos xota.xsinkp4.nsg13_hv_nmos xota.xsinkn1.nsg13_hv_nmos xota.xsinkn2.nsg13_hv_nmos xota.xsinkn3.nsg13_hv_nmos xota.xsinkn4.nsg13_hv_nmos
  let sinks_flicker = sinks_flicker + onoise_n.{$device}_flicker^2
  let sinks_all = sinks_all + onoise_n.{$device}^2
end
let cmsinks_flicker = zero
let cmsinks_all = zero
foreach device xota.xcmp.nsg13_hv_nmos xota.xcmn.nsg13_hv_nmos
  let cmsinks_flicker = cmsinks_flicker + onoise_n.{$device}_flicker^2
  let cmsinks_all = cmsinks_all + onoise_n.{$device}^2
end
let switches_flicker = zero
let switches_all = zero
foreach device xota.xchopfold.xnstraightp.nsg13_hv_nmos xota.xchopfold.xpstraightp.nsg13_hv_pmos xota.xchopfold.xnstraightn.nsg13_hv_nmos xota.xchopfold.xpstraightn.nsg13_hv_pmos xota.xchopfold.xncrossp.nsg13_hv_nmos xota.xchopfold.xpcrossp.nsg13_hv_pmos xota.xchopfold.xncrossn.nsg13_hv_nmos xota.xchopfold.xpcrossn.nsg13_hv_pmos xota.xchoptop.xnstraightp.nsg13_hv_nmos xota.xchoptop.xpstraightp.nsg13_hv_pmos xota.xchoptop.xnstraightn.nsg13_hv_nmos xota.xchoptop.xpstraightn.nsg13_hv_pmos xota.xchoptop.xncrossp.nsg13_hv_nmos xota.xchoptop.xpcrossp.nsg13_hv_pmos xota.xchoptop.xncrossn.nsg13_hv_nmos xota.xchoptop.xpcrossn.nsg13_hv_pmos
  let switches_flicker = switches_flicker + onoise_n.{$device}_flicker^2
  let switches_all = switches_all + onoise_n.{$device}^2
end
let total_flicker = pair_flicker + tail_flicker + sources_flicker + pcas_flicker + ncas_flicker + sinks_flicker + cmsinks_flicker + switches_flicker
let listed = pair_all + tail_all + sources_all + pcas_all + ncas_all + sinks_all + cmsinks_all + switches_all
* CMFB, bias and bench resistors, whole
let other_all = onoise_spectrum^2 - listed

* input-referred flicker and white
let flicker_in = sqrt(total_flicker/gain2)
let white_in = sqrt((onoise_spectrum^2 - total_flicker)/gain2)
* after chopping, the flicker of the devices ahead of the folding chopper moves
* to f_chop; the cascodes' and switches' flicker stays in the band
let unchopped_in = sqrt((ncas_flicker + pcas_flicker + switches_flicker)/gain2)

* index of the first point at or above 1 Hz and 10 kHz, for log-log interpolation
let k1 = 0
while frequency[k1] lt 1
  let k1 = k1 + 1
end
let t1 = ln(1/frequency[k1-1])/ln(frequency[k1]/frequency[k1-1])
let k10k = 0
while frequency[k10k] lt 10k
  let k10k = k10k + 1
end
let t10k = ln(10k/frequency[k10k-1])/ln(frequency[k10k]/frequency[k10k-1])

let y = white_in
let white_10k = exp(ln(y[k10k-1]) + t10k*(ln(y[k10k]) - ln(y[k10k-1])))
let y = inoise_spectrum
let total_10k = exp(ln(y[k10k-1]) + t10k*(ln(y[k10k]) - ln(y[k10k-1])))
let total_1 = exp(ln(y[k1-1]) + t1*(ln(y[k1]) - ln(y[k1-1])))
let white_nv = white_10k*1e9
let total_10k_nv = total_10k*1e9
let total_1_nv = total_1*1e9
echo "input_white_10k_nv = $&white_nv"
echo "input_total_10k_nv = $&total_10k_nv"
echo "input_total_1hz_nv = $&total_1_nv"

* 1/f corner: flicker equal to the white floor at 10 kHz
* Where the flicker stays below the floor over the whole sweep, the corner is
* extrapolated from 0.5 Hz with a 1/f slope.
let r = ln(flicker_in/white_10k)
let k = 0
let last = length(frequency) - 1
while k lt last
  if r[k] lt 0
    break
  end
  let k = k + 1
end
if k eq 0
  let corner = frequency[0]*exp(2*r[0])
else
  let t = r[k-1]/(r[k-1] - r[k])
  let corner = exp(ln(frequency[k-1]) + t*(ln(frequency[k]) - ln(frequency[k-1])))
end
echo "flicker_corner_hz = $&corner"
let r = ln(unchopped_in/white_10k)
let k = 0
let last = length(frequency) - 1
while k lt last
  if r[k] lt 0
    break
  end
  let k = k + 1
end
if k eq 0
  let corner = frequency[0]*exp(2*r[0])
else
  let t = r[k-1]/(r[k-1] - r[k])
  let corner = exp(ln(frequency[k-1]) + t*(ln(frequency[k]) - ln(frequency[k-1])))
end
echo "unchopped_corner_hz = $&corner"
* corner of the chopped devices' flicker alone
let r = ln(sqrt(abs(flicker_in^2 - unchopped_in^2) + 1e-60)/white_10k)
let k = 0
while k lt last
  if r[k] lt 0
    break
  end
  let k = k + 1
end
if k eq 0
  let corner_chopped = frequency[0]*exp(2*r[0])
else
  let t = r[k-1]/(r[k-1] - r[k])
  let corner_chopped = exp(ln(frequency[k-1]) + t*(ln(frequency[k]) - ln(frequency[k-1])))
end
echo "chopped_corner_hz = $&corner_chopped"

* chopped estimate, 0.5 to 250 Hz
* Square-wave chopping at f_chop = 8192 Hz folds each odd harmonic k of f_chop
* to the band with weight 8/(k pi)^2. Those weights sum to one on the white
* floor, and on the chopped devices' 1/f noise of corner f_k they add
* 0.8525 f_k/f_chop of the floor. The unchopped flicker (cascodes and switches)
* stays in the band and is taken as 1/f from 1 Hz. In the channel, Cin, Cf and
* the input node's 0.13 pF raise the OTA's input noise by (Cin + Cf + Cp)/Cin,
* 1.023. The input chopper's switches are in the path above; the bridge's and
* the pseudo-resistors' noise are not in this estimate.
let y = unchopped_in
let unchopped_1 = exp(ln(y[k1-1]) + t1*(ln(y[k1]) - ln(y[k1-1])))
let folded = 1 + 0.8525*corner_chopped/8192
let chopped_uv = 1.023e6*sqrt(white_10k^2*folded*249.5 + unchopped_1^2*ln(500))
echo "chopped_0p5_250_uvrms = $&chopped_uv"

* groups, input-referred: white at 10 kHz and flicker at 1 Hz
let y = sqrt((pair_all - pair_flicker)/gain2)
let w_nv = 1e9*exp(ln(y[k10k-1]) + t10k*(ln(y[k10k]) - ln(y[k10k-1])))
echo "white_10k_pair_nv = $&w_nv"
let y = sqrt(pair_flicker/gain2) + 1e-30
let f_nv = 1e9*exp(ln(y[k1-1]) + t1*(ln(y[k1]) - ln(y[k1-1])))
echo "flicker_1hz_pair_nv = $&f_nv"
let y = sqrt((tail_all - tail_flicker)/gain2)
let w_nv = 1e9*exp(ln(y[k10k-1]) + t10k*(ln(y[k10k]) - ln(y[k10k-1])))
echo "white_10k_tail_nv = $&w_nv"
let y = sqrt(tail_flicker/gain2) + 1e-30
let f_nv = 1e9*exp(ln(y[k1-1]) + t1*(ln(y[k1]) - ln(y[k1-1])))
echo "flicker_1hz_tail_nv = $&f_nv"
let y = sqrt((sources_all - sources_flicker)/gain2)
let w_nv = 1e9*exp(ln(y[k10k-1]) + t10k*(ln(y[k10k]) - ln(y[k10k-1])))
echo "white_10k_sources_nv = $&w_nv"
let y = sqrt(sources_flicker/gain2) + 1e-30
let f_nv = 1e9*exp(ln(y[k1-1]) + t1*(ln(y[k1]) - ln(y[k1-1])))
echo "flicker_1hz_sources_nv = $&f_nv"
let y = sqrt((pcas_all - pcas_flicker)/gain2)
let w_nv = 1e9*exp(ln(y[k10k-1]) + t10k*(ln(y[k10k]) - ln(y[k10k-1])))
echo "white_10k_pcas_nv = $&w_nv"
let y = sqrt(pcas_flicker/gain2) + 1e-30
let f_nv = 1e9*exp(ln(y[k1-1]) + t1*(ln(y[k1]) - ln(y[k1-1])))
echo "flicker_1hz_pcas_nv = $&f_nv"
let y = sqrt((ncas_all - ncas_flicker)/gain2)
let w_nv = 1e9*exp(ln(y[k10k-1]) + t10k*(ln(y[k10k]) - ln(y[k10k-1])))
echo "white_10k_ncas_nv = $&w_nv"
let y = sqrt(ncas_flicker/gain2) + 1e-30
let f_nv = 1e9*exp(ln(y[k1-1]) + t1*(ln(y[k1]) - ln(y[k1-1])))
echo "flicker_1hz_ncas_nv = $&f_nv"
let y = sqrt((sinks_all - sinks_flicker)/gain2)
let w_nv = 1e9*exp(ln(y[k10k-1]) + t10k*(ln(y[k10k]) - ln(y[k10k-1])))
echo "white_10k_sinks_nv = $&w_nv"
let y = sqrt(sinks_flicker/gain2) + 1e-30
let f_nv = 1e9*exp(ln(y[k1-1]) + t1*(ln(y[k1]) - ln(y[k1-1])))
echo "flicker_1hz_sinks_nv = $&f_nv"
let y = sqrt((cmsinks_all - cmsinks_flicker)/gain2)
let w_nv = 1e9*exp(ln(y[k10k-1]) + t10k*(ln(y[k10k]) - ln(y[k10k-1])))
echo "white_10k_cmsinks_nv = $&w_nv"
let y = sqrt(cmsinks_flicker/gain2) + 1e-30
let f_nv = 1e9*exp(ln(y[k1-1]) + t1*(ln(y[k1]) - ln(y[k1-1])))
echo "flicker_1hz_cmsinks_nv = $&f_nv"
let y = sqrt((switches_all - switches_flicker)/gain2)
let w_nv = 1e9*exp(ln(y[k10k-1]) + t10k*(ln(y[k10k]) - ln(y[k10k-1])))
echo "white_10k_switches_nv = $&w_nv"
let y = sqrt(switches_flicker/gain2) + 1e-30
let f_nv = 1e9*exp(ln(y[k1-1]) + t1*(ln(y[k1]) - ln(y[k1-1])))
echo "flicker_1hz_switches_nv = $&f_nv"
let y = sqrt(other_all/gain2)
let w_nv = 1e9*exp(ln(y[k10k-1]) + t10k*(ln(y[k10k]) - ln(y[k10k-1])))
echo "white_10k_other_nv = $&w_nv"

* input-referred spectra for the chopped estimate
wrdata ota_chop_noise.dat inoise_spectrum white_in flicker_in unchopped_in

setplot noise2
let total_uv = inoise_total*1e6
echo "input_total_0p5_200k_uvrms = $&total_uv"
.endc
.end
