* pr_step: the floating bias of pemlin_pr after a 0.1 V step on S, code 4

.include benches/pr_fixture.spice

* S driven as a port, a and b held at vcm
Vs s_drive 0 pwl(0 {vcm} 5m {vcm} 5.001m {vcm+0.1})
Rs s_drive s 10k
Va a 0 {vcm}
Vb b 0 {vcm}
Xdut a b s xdut_w xdut_x vdd 0 vbp vbn c2 c1 c0 settle pemlin_pr
Xdutwellw xdut_w 0 ddnwpsub w=3.7u l=42.9u
Xdutwellx xdut_x 0 ddnwpsub w=18.74u l=22.3u

* Start the floating nodes near their operating points
.nodeset v(xdut_x)={vcm+0.5} v(xdut_w)={vcm} v(xdut.g)={vcm}

* The operating point needs more than the default 100 Newton iterations.
.options method=gear itl1=1000

.control
set wr_singlescale
set wr_vecnames
save v(s) v(xdut.g) v(xdut_w)
tran 20u 45m 0 20u
linearize
let gate = v(xdut.g) - v(s)
let well = v(xdut_w) - v(s)
meas tran gate_before find gate at=4.9m
meas tran gate_after find gate at=44.9m
meas tran well_after find well at=44.9m
let gate_error = gate - gate_after
let well_error = well - well_after
let gate_mv = 1000*gate_after
let gate_shift_mv = 1000*(gate_after - gate_before)
echo "gate_mv = $&gate_mv"
echo "gate_shift_mv = $&gate_shift_mv"
wrdata pr_step.dat gate_error well_error
.endc
.end
