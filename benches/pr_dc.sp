* pr_dc: DC characteristics of pemlin_pr

.include benches/pr_fixture.spice

* Halves: S forced at vcm, a and b swept together
Vshalf s_half 0 {vcm}
Vahalf a_half 0 {vcm}
Vbhalf b_half a_half 0
Xhalf a_half b_half s_half xhalf_w xhalf_x vdd 0 vbp vbn c2 c1 c0 settle pemlin_pr
Xhalfwellw xhalf_w 0 ddnwpsub w=3.7u l=42.9u
Xhalfwellx xhalf_x 0 ddnwpsub w=18.74u l=22.3u

* Floating S as in use, with a zero-DC current source on S for its admittance
Va a 0 {vcm} ac 0
Vb b 0 {vcm} ac 0
Is 0 s dc 0 ac 0
Xdut a b s xdut_w xdut_x vdd 0 vbp vbn c2 c1 c0 settle pemlin_pr
Xdutwellw xdut_w 0 ddnwpsub w=3.7u l=42.9u
Xdutwellx xdut_x 0 ddnwpsub w=18.74u l=22.3u

* Start the floating nodes near their operating points
.nodeset v(s)={vcm}
.nodeset v(xhalf_x)={vcm+0.5} v(xdut_x)={vcm+0.5}
.nodeset v(xhalf.g)={vcm} v(xdut.g)={vcm}
.nodeset v(xhalf_w)={vcm} v(xdut_w)={vcm}

* The operating point needs more than the default 100 Newton iterations.
.options itl1=1000

.control
let supply = @vdd[dc]
let common = @va[dc]
let two_pi_cf = 2*pi*100e-15
let sweep_low = common - 0.3
let sweep_high = common + 0.3
let b_pos = common - 0.25
let b_neg = common + 0.25

foreach code 0 4 7
  if $code = 0
    alter vc2 dc = 0
    alter vc1 dc = 0
    alter vc0 dc = 0
  end
  if $code = 4
    alter vc2 dc = supply
    alter vc1 dc = 0
    alter vc0 dc = 0
  end
  if $code = 7
    alter vc2 dc = supply
    alter vc1 dc = supply
    alter vc0 dc = supply
  end

  * Halves, each against S
  dc vahalf $&sweep_low $&sweep_high 5m
  let vas = v(a_half) - v(s_half)
  let ia = -i(vahalf) + i(vbhalf)
  let ib = -i(vbhalf)
  wrdata pr_dc_code{$code}.dat vas ia ib
  destroy

  * Gate against S at rest
  alter vb dc = common
  op
  let gate_mv = 1000*(v(xdut.g) - v(s))
  echo "gate_code{$code}_mv = $&gate_mv"

  * Small-signal conductance at Vab = 0
  alter @vb[acmag] = 1
  ac lin 1 1e-6 1e-6
  let g0 = real(i(va))
  let g0_ps = g0*1e12
  echo "g0_code{$code}_ps = $&g0_ps"
  if $code = 0
    set g0_code0_value = "$&g0"
  end
  if $code = 4
    let fhp = g0/two_pi_cf
    echo "fhp_code4_hz = $&fhp"
  end
  if $code = 7
    let g0_code0 = $g0_code0_value
    let code_span = g0/g0_code0
    echo "code_span = $&code_span"
  end
  alter @vb[acmag] = 0

  * C_S at codes 0 and 4: what the bootstrap leaves of the pair's source junctions and overlaps and the follower's gate; a small negative value means X and W move slightly more than S
  if $code < 7
    alter @is[acmag] = 1e-15
    ac lin 1 5 5
    let admittance = 1e-15/v(s)
    let cs = imag(admittance)/(2*pi*5)*1e15
    echo "cs_code{$code}_ff = $&cs"
    alter @is[acmag] = 0
  end
  destroy
end

* Floating pair at code 4 and V(a,b) = +0.25 V and -0.25 V
alter vc2 dc = supply
alter vc1 dc = 0
alter vc0 dc = 0
alter vb dc = b_pos
op
let ia_pos_fa = abs(i(va))*1e15
set ia_pos_value = "$&ia_pos_fa"
alter vb dc = b_neg
op
let ia_neg_fa = abs(i(va))*1e15
let ia_pos_fa = $ia_pos_value
let asym = 200*abs(ia_pos_fa - ia_neg_fa)/(ia_pos_fa + ia_neg_fa + abs(ia_pos_fa - ia_neg_fa))
echo "ia_pos_fa = $&ia_pos_fa"
echo "ia_neg_fa = $&ia_neg_fa"
echo "asym_pct = $&asym"

.endc
.end
