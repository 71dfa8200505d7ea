* model block run: pemlin_pr_conv, a swept against b at each level of b

.include benches/pr_fixture.spice

Va a 0 {vcm}
Vb b 0 {vcm}
Xdut a b vdd 0 vbp vbn settle pemlin_pr_conv

* The operating point needs more than the default 100 Newton iterations.
.options itl1=1000

.control
set wr_singlescale
set wr_vecnames
let span = 0.6
let step = 2.5m
let supply = @vdd[dc]

* One level of b a file
let index = 0
foreach level 0.1 0.15 0.25 0.35 0.45 0.55 0.6 0.65 0.75 0.85 0.95 1.05 1.1
  alter vb dc = $level
  alter va dc = $level
  let low = $level - span
  let high = $level + span
  dc va $&low $&high $&step
  let v = v(a) - v(b)
  let terminal = -i(va)
  let source = -i(vb)
  wrdata pr_iv_c{$&index}.dat v terminal source
  destroy
  echo "level{$&index} = $level"
  let index = index + 1
end
echo "levels = $&index"

* Conductance from b to a with settle high
alter va dc = 0.6
alter vsettle dc = supply
dc vb 0.599 0.601 1m
let current = i(va)
let g = (current[2] - current[0])/2m
echo "g_settle = $&g"
.endc
.end
