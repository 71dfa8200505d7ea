* model block run: pemlin_pr with S floating, conductance at every code and C_S at code 4

.include benches/pr_fixture.spice

Va a 0 {vcm} ac 0
Vb b 0 {vcm} ac 0
Is 0 s dc 0 ac 0
Xdut a b s xdut_w xdut_x vdd 0 vbp vbn c2 c1 c0 settle pemlin_pr
Xdutwellw xdut_w 0 ddnwpsub w=3.7u l=42.9u
Xdutwellx xdut_x 0 ddnwpsub w=18.74u l=22.3u

* Start the floating nodes near their operating points
.nodeset v(s)={vcm} v(xdut_x)={vcm+0.5} v(xdut.g)={vcm} v(xdut_w)={vcm}

* The operating point needs more than the default 100 Newton iterations.
.options itl1=1000

.control
let supply = @vdd[dc]

* Transfer conductance from b to a at each code
foreach code 0 1 2 3 4 5 6 7
  let bit2 = floor($code/4)
  let bit1 = floor($code/2) - 2*bit2
  let bit0 = $code - 2*floor($code/2)
  let level2 = bit2*supply
  let level1 = bit1*supply
  let level0 = bit0*supply
  alter vc2 dc = $&level2
  alter vc1 dc = $&level1
  alter vc0 dc = $&level0
  alter @vb[acmag] = 1
  ac lin 1 1e-6 1e-6
  let g = real(i(va))
  echo "g_code{$code} = $&g"
  alter @vb[acmag] = 0
  destroy
end

* Conductance from b to a with settle high, code 4
alter vc2 dc = supply
alter vc1 dc = 0
alter vc0 dc = 0
alter vsettle dc = supply
alter @vb[acmag] = 1
ac lin 1 1e-6 1e-6
let g = real(i(va))
echo "g_settle = $&g"
alter @vb[acmag] = 0
alter vsettle dc = 0
destroy

* Source admittance at code 4, 5 Hz
op
let s_rest = v(s)
echo "s_rest = $&s_rest"
alter @is[acmag] = 1e-15
ac lin 1 5 5
let admittance = 1e-15/v(s)
let cs = imag(admittance)/(2*pi*5)
let gs = real(admittance)
echo "c_source = $&cs"
echo "g_source = $&gs"
.endc
.end
