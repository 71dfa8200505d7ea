* model block run: pemlin_pr at code 4 with S as a port, each half swept against S

.include benches/pr_fixture.spice

.param source_level={vcm}
Vs s 0 {source_level} ac 0
Va a 0 {source_level} ac 0
Vb b 0 {source_level} ac 0
Xdut a b s xdut_w xdut_x vdd 0 vbp vbn c2 c1 c0 settle pemlin_pr
Xdutwellw xdut_w 0 ddnwpsub w=3.7u l=42.9u
Xdutwellx xdut_x 0 ddnwpsub w=18.74u l=22.3u

* Start the floating nodes near their operating points
.nodeset v(xdut_x)={source_level+0.5} v(xdut.g)={source_level} v(xdut_w)={source_level}

* The operating point needs more than the default 100 Newton iterations.
.options itl1=1000

.control
set wr_singlescale
set wr_vecnames
let common = @vs[dc]
let below = 1.6
let above = 0.6
let step = 2.5m
* Each half is swept from S down and from S up, and each sweep starts from a
* fresh operating point at its level, with the nodesets moved to that level.
* Started from the last point of the sweep before, the replica loop at slow and
* fast took a state that carries nanoamperes with both terminals on S, and an
* upward sweep from the low end lost the operating point a few steps in. No
* node of the channel goes below ground, so the downward sweep stops at 0 V;
* its records run on the fall from S, since a record's first column must rise.
let floor = 0

* One level of S four files; each half swept with the other terminal on S
let index = 0
foreach level 0.25 0.35 0.45 0.55 0.6 0.65 0.75 0.85 0.95 1.05 1.15 1.25 1.35 1.45 1.55 1.75
  alterparam source_level = $level
  let low = $level - below
  if low < floor
    let low = floor
  end
  let high = $level + above

  reset
  dc va $level $&low -$&step
  let v = v(a) - v(s)
  let terminal = -i(va)
  let other = -i(vb)
  let source = i(vs)
  let fall = $level - v(a)
  setscale fall
  wrdata pr_iv_a{$&index}_below.dat v terminal other source
  destroy all

  reset
  dc va $level $&high $&step
  let v = v(a) - v(s)
  let terminal = -i(va)
  let other = -i(vb)
  let source = i(vs)
  wrdata pr_iv_a{$&index}_above.dat v terminal other source
  destroy all

  reset
  dc vb $level $&low -$&step
  let v = v(b) - v(s)
  let terminal = -i(vb)
  let other = -i(va)
  let source = i(vs)
  let fall = $level - v(b)
  setscale fall
  wrdata pr_iv_b{$&index}_below.dat v terminal other source
  destroy all

  reset
  dc vb $level $&high $&step
  let v = v(b) - v(s)
  let terminal = -i(vb)
  let other = -i(va)
  let source = i(vs)
  wrdata pr_iv_b{$&index}_above.dat v terminal other source
  destroy all

  echo "level{$&index} = $level"
  let index = index + 1
end
echo "levels = $&index"
alterparam source_level = $&common
reset

* C_S against S with both terminals on vcm, as after the settle release; C_S
* changes by a hundred times where the follower leaves its range, so the
* grid is finer than the sweeps'.
alter va dc = common
alter vb dc = common
let count = 0
foreach level 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5 1.55 1.6 1.65 1.7 1.75
  alter vs dc = $level
  alter @vs[acmag] = 1
  ac lin 1 5 5
  let c_level = imag(-i(vs))/(2*pi*5)
  echo "c_level{$&count} = $level"
  echo "c_ss_level{$&count} = $&c_level"
  alter @vs[acmag] = 0
  destroy
  let count = count + 1
end
echo "c_levels = $&count"
echo "common = $&common"

* Admittances at 5 Hz with S held on vcm, one port driven at a time; each
* y_XY is the current into port X per volt on port Y.
alter vs dc = common
alter va dc = common
alter vb dc = common
foreach port a b s
  alter @v{$port}[acmag] = 1
  ac lin 1 5 5
  let y_a = -i(va)
  let y_b = -i(vb)
  let y_s = -i(vs)
  let g_a = real(y_a)
  let g_b = real(y_b)
  let g_s = real(y_s)
  let c_a = imag(y_a)/(2*pi*5)
  let c_b = imag(y_b)/(2*pi*5)
  let c_s = imag(y_s)/(2*pi*5)
  echo "g_a$port = $&g_a"
  echo "g_b$port = $&g_b"
  echo "g_s$port = $&g_s"
  echo "c_a$port = $&c_a"
  echo "c_b$port = $&c_b"
  echo "c_s$port = $&c_s"
  alter @v{$port}[acmag] = 0
  destroy
end
.endc
.end
