* pr_rest: resting offset of pemlin_pr with no DC path but the element, code 4

.include benches/pr_fixture.spice

* b only on the element and 10 pF
Varest a_rest 0 {vcm}
Cbrest b_rest 0 10p
Xrest a_rest b_rest s_rest xrest_w xrest_x vdd 0 vbp vbn c2 c1 c0 settle pemlin_pr
Xrestwellw xrest_w 0 ddnwpsub w=3.7u l=42.9u
Xrestwellx xrest_x 0 ddnwpsub w=18.74u l=22.3u

* Start the floating nodes near their operating points
.nodeset v(s_rest)={vcm} v(b_rest)={vcm} v(xrest_x)={vcm+0.5} v(xrest.g)={vcm}
.nodeset v(xrest_w)={vcm}

* The operating point needs more than the default 100 Newton iterations.
.options itl1=1000

.control
op
let vba = 1000*(v(b_rest) - v(a_rest))
echo "vba_mv = $&vba"
.endc

.end
