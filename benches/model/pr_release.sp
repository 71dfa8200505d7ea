* model block run: pemlin_pr through a settle pulse, a and b on vcm, and the fall of S after it

.param ibias=100n

Vdd vdd 0 {vdd}

* Bias lines
Ibp vbp 0 {ibias}
XMbp vbp vbp vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Ibn vdd vbn {ibias}
XMbn vbn vbn 0 0 sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Code 4 and the channel's settle pulse, 1 ms, through 10 kohm
Vc2 c2_drive 0 {vdd}
Rc2 c2_drive c2 10k
Rc1 c1 0 10k
Rc0 c0 0 10k
Vsettle settle_drive 0 pwl(0 {vdd} 1m {vdd} 1.00001m 0)
Rsettle settle_drive settle 10k

Va a 0 {vcm}
Vb b 0 {vcm}
Xdut a b s xdut_w xdut_x vdd 0 vbp vbn c2 c1 c0 settle pemlin_pr
Xdutwellw xdut_w 0 ddnwpsub w=3.7u l=42.9u
Xdutwellx xdut_x 0 ddnwpsub w=18.74u l=22.3u

.nodeset v(s)={vcm} v(xdut_x)={vcm+0.5}

* The operating point needs more than the default 100 Newton iterations.
.options method=gear itl1=1000

.control
set wr_singlescale
set wr_vecnames
tran 0.1m 2 0 1m
meas tran s_before find v(s) at=0.9m
meas tran s_release find v(s) at=2m
linearize
let source = v(s)
wrdata pr_release.dat source
.endc
.end
