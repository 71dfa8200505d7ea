* pr_dynamic: pemlin_pr under a 5 Hz sine and under one-sided pulses
.param ibias=100n
.param amplitude=0.25 frequency=5

Vdd vdd 0 {vdd}

* Bias lines
Ibp vbp 0 {ibias}
XMbp vbp vbp vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Ibn vdd vbn {ibias}
XMbn vbn vbn 0 0 sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Code 4, settle low, through 10 kohm
Vc2 c2_drive 0 {vdd}
Rc2 c2_drive c2 10k
Rc1 c1 0 10k
Rc0 c0 0 10k
Rsettle settle 0 10k

* Sine on b through 10 kohm, a held at vcm
Va a 0 {vcm}
Vsine b_drive 0 sin({vcm} {amplitude} {frequency} 0 0 0)
Rsine b_drive b 10k
Xdut a b s xdut_w xdut_x vdd 0 vbp vbn c2 c1 c0 settle pemlin_pr
Xdutwellw xdut_w 0 ddnwpsub w=3.7u l=42.9u
Xdutwellx xdut_x 0 ddnwpsub w=18.74u l=22.3u

* 40 ms one-sided pulses at 1 Hz, 1 ms edges
Vapulse a_pulse 0 {vcm}
Vpulse b_pulse_drive 0 pulse({vcm} {vcm+amplitude} 0.3 1m 1m 40m 1)
Rpulse b_pulse_drive b_pulse 10k
Xpulse a_pulse b_pulse s_pulse xpulse_w xpulse_x vdd 0 vbp vbn c2 c1 c0 settle pemlin_pr
Xpulsewellw xpulse_w 0 ddnwpsub w=3.7u l=42.9u
Xpulsewellx xpulse_x 0 ddnwpsub w=18.74u l=22.3u

.nodeset v(s)={vcm} v(s_pulse)={vcm}
.nodeset v(xdut_x)={vcm+0.5} v(xpulse_x)={vcm+0.5}

* The operating point needs more than the default 100 Newton iterations.
.options method=gear itl1=1000

.control
save time v(a) v(b) v(s) v(b_pulse) v(s_pulse) i(va) i(vapulse)
* Records start at 0.2 s, after the internal nodes have settled, and hold 10 sine periods and 2 pulse periods
tran 0.5m 2.2 0.2 1m
linearize
let ia = -i(va)
let ia_pulse = -i(vapulse)
wrdata pr_dynamic_current.dat ia ia_pulse v(b) v(s)

let omega = 2*pi*5
let idc = mean(ia)
let c1 = mean(ia*cos(omega*time))
let s1 = mean(ia*sin(omega*time))
let c3 = mean(ia*cos(3*omega*time))
let s3 = mean(ia*sin(3*omega*time))
let idc_fa = idc*1e15
let i1_fa = 2*sqrt(c1^2 + s1^2)*1e15
let i3_fa = 2*sqrt(c3^2 + s3^2)*1e15
let pulse_idc_fa = mean(ia_pulse)*1e15
echo "idc_fa = $&idc_fa"
echo "i1_fa = $&i1_fa"
echo "i3_fa = $&i3_fa"
* rectified current against the fundamental
let rectified_pct = 100*abs(idc_fa)/i1_fa
echo "rectified_pct = $&rectified_pct"
echo "pulse_idc_fa = $&pulse_idc_fa"

* At the sine's minimum a is the higher terminal, so S should sit just below a
meas tran s_minimum find v(s) at=2.15
meas tran a_minimum find v(a) at=2.15
let s_lag_mv = 1000*(s_minimum - a_minimum)
echo "s_lag_mv = $&s_lag_mv"
.endc
.end
