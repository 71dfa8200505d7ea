* pemlin_rrl open loop: correction range, sign, rate per mVpp of ripple, null ripple, supply current

* Triangle amplitudes, differential peak to peak, positive when v(outp)-v(outn)
* ramps up in phase 1; amplitude_late replaces amplitude from switch_time on.
.param amplitude=0 amplitude_late=0 switch_time=1
.param fchop=10k edge=5n gap=20n

* supplies and references
* The bias block has its own supply, so Vdd carries the RRL's current alone.
Vdd vdd 0 {vdd}
Vddbias vddbias 0 {vdd}
Ibias vbp 0 100n
Rbias vbp 0 1g
Cbias vbp 0 2p
Xbias vbp vbpc vbnc vbn vddbias 0 pemlin_bias
Vreference reference 0 {vcm}
Rreference reference vcm 10k

* phases through 1 kohm, phase 1 high in the first half period
* Each phase falls gap before the other rises. Phase 1 is high at t = 0, so the
* operating point sees the sensing nodes connected to the integrator.
Vphase1 phase1source 0 pulse({vdd} 0 {0.5/fchop-gap-edge} {edge} {edge} {0.5/fchop+gap} {1/fchop})
Rphase1 phase1source phase1 1k
Vphase1b phase1bsource 0 pulse(0 {vdd} {0.5/fchop-gap-edge} {edge} {edge} {0.5/fchop+gap} {1/fchop})
Rphase1b phase1bsource phase1b 1k
Vphase2 phase2source 0 pulse(0 {vdd} {0.5/fchop} {edge} {edge} {0.5/fchop-gap-2*edge} {1/fchop})
Rphase2 phase2source phase2 1k
Vphase2b phase2bsource 0 pulse({vdd} 0 {0.5/fchop} {edge} {edge} {0.5/fchop-gap-2*edge} {1/fchop})
Rphase2b phase2bsource phase2b 1k

* outputs: 0.6 V and half the differential triangle each, through 1 kohm
* The second triangle starts at switch_time, a whole number of periods, and adds
* amplitude_late - amplitude from there on; before it, it only shifts the DC.
Vcommon common 0 {vcm}
Vtrianglep1 trianglep1 common pwl(0 {-amplitude/4} {0.5/fchop} {amplitude/4} {1/fchop} {-amplitude/4}) r=0
Vtrianglep2 outpsource trianglep1 pwl(0 {-(amplitude_late-amplitude)/4} {0.5/fchop} {(amplitude_late-amplitude)/4} {1/fchop} {-(amplitude_late-amplitude)/4}) r=0 td={switch_time}
Routp outpsource outp 1k
Vtrianglen1 trianglen1 common pwl(0 {amplitude/4} {0.5/fchop} {-amplitude/4} {1/fchop} {amplitude/4}) r=0
Vtrianglen2 outnsource trianglen1 pwl(0 {(amplitude_late-amplitude)/4} {0.5/fchop} {-(amplitude_late-amplitude)/4} {1/fchop} {(amplitude_late-amplitude)/4}) r=0 td={switch_time}
Routn outnsource outn 1k

* correction inputs of the OTA held at 0.3 V; i(Vcorrp) is the current sourced into corrp
Vcorrp corrp 0 0.3
Vcorrn corrn 0 0.3

Xrrl outp outn corrp corrn phase1 phase1b phase2 phase2b vcm vbp vbn vdd 0 pemlin_rrl

* Start the integrator's floating nodes at vcm, where Cref's tracking of vcm on
* the supply ramp leaves them. Their pseudo-resistors carry less than gmin's
* attoamperes at 0 C, so without this Newton fails at slow and the transient
* starts wherever ngspice's fallback leaves it.
.ic v(xrrl.inverting)={vcm} v(xrrl.noninverting)={vcm} v(xrrl.integrator)={vcm}
.ic v(xrrl.feedback)={vcm} v(xrrl.reference)={vcm}
.options method=gear itl1=1000 reltol=1e-4

.control
save i(vcorrp) i(vcorrn) i(vdd) v(xrrl.integrator) v(xrrl.inverting) v(xrrl.noninverting)
* Drifts are read at the same point of the period, late in phase 2, so the
* integrator's own triangle drops out.
set early = 299u
set late = 1099u
set window = 800u
set small = 2e-3

* drift of the differential correction current at three amplitudes
foreach amplitude 0 2m -2m
  alterparam amplitude = $amplitude
  reset
  tran 0.2u $late 0 0.5u
  let correction = i(vcorrp) - i(vcorrn)
  meas tran correction_early find correction at=$early
  meas tran correction_late find correction at=$late
  let drift = (correction_late - correction_early)/$window
  set drift_{$amplitude} = "$&drift"
  if $amplitude = 0
    * state after the start, no ripple
    let difference_mv = (v(xrrl.inverting) - v(xrrl.noninverting))*1e3
    meas tran start_inverting_v find v(xrrl.inverting) at=$early
    meas tran start_input_difference_mv find difference_mv at=$early
    meas tran start_integrator_v find v(xrrl.integrator) at=$early
    let correction_na = correction*1e9
    meas tran start_correction_na find correction_na at=$early
    meas tran supply_avg avg i(vdd) from=$early to=$late
    let supply_na = -supply_avg*1e9
    echo "supply_na = $&supply_na"
  end
  destroy
end

* rate per volt of ripple and the null ripple
let drift_zero = $drift_0
let drift_positive = $drift_2m
let drift_negative = $drift_-2m
let rate = (drift_positive - drift_negative)/(2*$small)
let rate_nas_per_mv = abs(rate)*1e9*1e-3
let null_ripple = -drift_zero/rate
let null_ripple_mv = null_ripple*1e3
let linearity_pct = 100*(drift_positive + drift_negative - 2*drift_zero)/(drift_positive - drift_negative)
set rate_value = "$&rate"
set null_value = "$&null_ripple"
echo "rate_nas_per_mv = $&rate_nas_per_mv"
echo "null_ripple_mv = $&null_ripple_mv"
echo "rate_linearity_pct = $&linearity_pct"

* full steering, both signs
foreach amplitude 400m -400m
  alterparam amplitude = $amplitude
  reset
  tran 0.5u 1599u 0 1u
  let correction = i(vcorrp) - i(vcorrn)
  meas tran correction_end find correction at=1599u
  set steered_{$amplitude} = "$&correction_end"
  destroy
end
let correction_positive = $steered_400m
let correction_negative = $steered_-400m
let range_na = (correction_negative - correction_positive)/2*1e9
let correction_positive_na = correction_positive*1e9
let correction_negative_na = correction_negative*1e9
echo "correction_range_na = $&range_na"
echo "correction_at_positive_ripple_na = $&correction_positive_na"
echo "correction_at_negative_ripple_na = $&correction_negative_na"
* 1 when a ripple that ramps up in phase 1 moves current from corrp to corrn
let sign_correct = ($rate_value lt 0) and (correction_positive lt correction_negative)
echo "sign_correct = $&sign_correct"

* null ripple with the correction moved to about +-40 nA
* A 100 mVpp triangle moves the correction for shift_time, then a triangle at
* the null found above shows the drift that is left at that correction.
let shift_time = 1e-4*ceil(40e-9/(abs($rate_value)*0.1)/1e-4)
set shift_time = "$&shift_time"
let shift_early = shift_time + 3e-4 - 1e-6
let shift_late = shift_time + 11e-4 - 1e-6
set shift_early = "$&shift_early"
set shift_late = "$&shift_late"
foreach shift 100m -100m
  alterparam amplitude = $shift
  alterparam amplitude_late = $null_value
  alterparam switch_time = $shift_time
  reset
  tran 0.5u $shift_late 0 1u
  let correction = i(vcorrp) - i(vcorrn)
  meas tran correction_early find correction at=$shift_early
  meas tran correction_late find correction at=$shift_late
  let shifted_na = (correction_early + correction_late)/2*1e9
  let shifted_null_mv = ($null_value - (correction_late - correction_early)/$window/$rate_value)*1e3
  set shifted_{$shift} = "$&shifted_na"
  set shifted_null_{$shift} = "$&shifted_null_mv"
  destroy
end
echo "null_at_low_correction_mv = $shifted_null_100m"
echo "low_correction_na = $shifted_100m"
echo "null_at_high_correction_mv = $shifted_null_-100m"
echo "high_correction_na = $shifted_-100m"

* closed-loop estimates
* A surplus dI into corrp gives a ripple R = dI/(2 fchop CL) on the 10 pF loads,
* and the correction moves at rate*R, so the loop is an integrator with
* time constant tau = 2 fchop CL/|rate| and crossing f_u = |rate|/(4 pi fchop CL).
* The weak-inversion pair's slope falls as 1 - x^2 at a fraction x of its range,
* so at 40 nA the crossing is f_u (1 - x^2). From 40 nA of offset (200 mVpp) the
* loop reaches 1 mVpp within tau ln(200)/(1 - x^2), an upper estimate.
* It settles where the ripple equals the null ripple at the correction it holds,
* and the DC loop gain is the open-loop ripple over the shift of that null.
let fchop = 10e3
let cload = 10e-12
let fraction = 40e-9/(range_na*1e-9)
let unity_hz = abs($rate_value)/(4*pi*fchop*cload)
let unity_40_hz = unity_hz*(1 - fraction^2)
let tau_ms = 2*fchop*cload/abs($rate_value)*1e3
let settle_ms = tau_ms*ln(200)/(1 - fraction^2)
let null_low = $shifted_null_100m
let null_high = $shifted_null_-100m
let residual_mv = max(abs(null_ripple_mv), max(abs(null_low), abs(null_high)))
let loop_gain = abs(($shifted_-100m - $shifted_100m)*1e-9/(2*fchop*cload)*1e3/(null_high - null_low))
echo "unity_gain_hz = $&unity_hz"
echo "unity_gain_at_40na_hz = $&unity_40_hz"
echo "loop_time_constant_ms = $&tau_ms"
echo "settle_200mv_to_1mv_ms = $&settle_ms"
echo "residual_ripple_mv = $&residual_mv"
echo "dc_loop_gain = $&loop_gain"
.endc
.end
