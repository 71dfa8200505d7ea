* pemlin clock: phases, gap, skew, edges and power of pemlin_clock under five choppers

* Supply ramp, clk on or held low, and clk edge; the start-up runs below set the first two
.param ramp_from=1 ramp_time=1u clk_run=1 clk_edge=30n

* supply, and the choppers' wells on their own source so that Vsup is the generator's alone
Vsup vdd 0 pwl(0 {ramp_from*vdd} {ramp_time} {vdd})
Vwell well 0 pwl(0 {ramp_from*vdd} {ramp_time} {vdd})

* clk, 10 kHz, 30 ns edges unless clk_edge is set, 10 kohm; its level follows the supply
Vclkunit clkunit 0 pulse(0 1 10u {clk_edge} {clk_edge} {50u-clk_edge} 100u)
Bclk clksource 0 v = v(vdd) * v(clkunit) * clk_run
Rclk clksource clk 10k

Xdut clk phase1 phase1b phase2 phase2b vdd 0 pemlin_clock

* five choppers with their signal pins at 0.6 V through 10 kohm
Vsignal signal 0 0.6
* A bleed keeps the branch currents of the bench sources far above abstol
* (1e-18), where ngspice otherwise cuts the step to nothing on them.
Rbleed signal 0 1k
Rbleed_well well 0 100k
Rinp1 signal inp1 10k
Rinn1 signal inn1 10k
Routp1 signal outp1 10k
Routn1 signal outn1 10k
Xchopper1 inp1 inn1 outp1 outn1 phase1 phase1b phase2 phase2b well 0 pemlin_chopper
Rinp2 signal inp2 10k
Rinn2 signal inn2 10k
Routp2 signal outp2 10k
Routn2 signal outn2 10k
Xchopper2 inp2 inn2 outp2 outn2 phase1 phase1b phase2 phase2b well 0 pemlin_chopper
Rinp3 signal inp3 10k
Rinn3 signal inn3 10k
Routp3 signal outp3 10k
Routn3 signal outn3 10k
Xchopper3 inp3 inn3 outp3 outn3 phase1 phase1b phase2 phase2b well 0 pemlin_chopper
Rinp4 signal inp4 10k
Rinn4 signal inn4 10k
Routp4 signal outp4 10k
Routn4 signal outn4 10k
Xchopper4 inp4 inn4 outp4 outn4 phase1 phase1b phase2 phase2b well 0 pemlin_chopper
Rinp5 signal inp5 10k
Rinn5 signal inn5 10k
Routp5 signal outp5 10k
Routn5 signal outn5 10k
Xchopper5 inp5 inn5 outp5 outn5 phase1 phase1b phase2 phase2b well 0 pemlin_chopper

* wire
Cwire1 phase1 0 50f
Cwire1b phase1b 0 50f
Cwire2 phase2 0 50f
Cwire2b phase2b 0 50f

.options method=gear itl1=1000

.control
* Steady clock from the operating point with clk low, two periods and a bit.
* The 10 to 90% edges need the 1 ns step; at 0.2 ns each step costs twenty
* times as much at slow. At slow the operating point falls back to a transient
* one, which ends in the clk-low state (phase2 high) as at tt.
tran 1n 215u
let vs = v(vdd)[length(v(vdd)) - 1]
let vh = 0.5 * vs
let v10 = 0.1 * vs
let v90 = 0.9 * vs

* Gaps at vdd/2, clk rising near 110 us and falling near 160 us. Each figure is
* one trig-targ measure, because meas stores absolute times to 7 digits only.
meas tran gap_rise trig v(phase2) val=$&vh fall=1 td=105u targ v(phase1) val=$&vh rise=1 td=105u
meas tran gap_fall trig v(phase1) val=$&vh fall=1 td=155u targ v(phase2) val=$&vh rise=1 td=155u
let gap_clk_rise_ns = gap_rise * 1e9
let gap_clk_fall_ns = gap_fall * 1e9
let nonoverlap_ns = gap_clk_rise_ns
if gap_clk_fall_ns < gap_clk_rise_ns
  let nonoverlap_ns = gap_clk_fall_ns
end
echo "gap_clk_rise_ns = $&gap_clk_rise_ns"
echo "gap_clk_fall_ns = $&gap_clk_fall_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"

* Skew of each complement against its phase
meas tran skew1r trig v(phase1) val=$&vh rise=1 td=105u targ v(phase1b) val=$&vh fall=1 td=105u
meas tran skew1f trig v(phase1) val=$&vh fall=1 td=155u targ v(phase1b) val=$&vh rise=1 td=155u
meas tran skew2f trig v(phase2) val=$&vh fall=1 td=105u targ v(phase2b) val=$&vh rise=1 td=105u
meas tran skew2r trig v(phase2) val=$&vh rise=1 td=155u targ v(phase2b) val=$&vh fall=1 td=155u
let skew = vector(4)
let skew[0] = abs(skew1r) * 1e9
let skew[1] = abs(skew1f) * 1e9
let skew[2] = abs(skew2f) * 1e9
let skew[3] = abs(skew2r) * 1e9
let skew_ns = maximum(skew)
echo "skew_ns = $&skew_ns"

* Output edges, 10 to 90%
meas tran r1 trig v(phase1) val=$&v10 rise=1 td=105u targ v(phase1) val=$&v90 rise=1 td=105u
meas tran f1 trig v(phase1) val=$&v90 fall=1 td=155u targ v(phase1) val=$&v10 fall=1 td=155u
meas tran r2 trig v(phase2) val=$&v10 rise=1 td=155u targ v(phase2) val=$&v90 rise=1 td=155u
meas tran f2 trig v(phase2) val=$&v90 fall=1 td=105u targ v(phase2) val=$&v10 fall=1 td=105u
meas tran r1b trig v(phase1b) val=$&v10 rise=1 td=155u targ v(phase1b) val=$&v90 rise=1 td=155u
meas tran f1b trig v(phase1b) val=$&v90 fall=1 td=105u targ v(phase1b) val=$&v10 fall=1 td=105u
meas tran r2b trig v(phase2b) val=$&v10 rise=1 td=105u targ v(phase2b) val=$&v90 rise=1 td=105u
meas tran f2b trig v(phase2b) val=$&v90 fall=1 td=155u targ v(phase2b) val=$&v10 fall=1 td=155u
let edges = vector(4)
let edges[0] = r1
let edges[1] = r2
let edges[2] = r1b
let edges[3] = r2b
let rise_ns = maximum(edges) * 1e9
let edges[0] = f1
let edges[1] = f2
let edges[2] = f1b
let edges[3] = f2b
let fall_ns = maximum(edges) * 1e9
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"

* Power over two whole periods, and the held current late in each half period
let psup = -v(vdd) * i(Vsup)
meas tran pavg avg psup from=10u to=210u
let power_uw = pavg * 1e6
echo "power_uw = $&power_uw"
meas tran ihigh avg i(Vsup) from=150u to=159u
meas tran ilow avg i(Vsup) from=200u to=209u
let static_high_pa = -ihigh * 1e12
let static_low_pa = -ilow * 1e12
echo "static_high_pa = $&static_high_pa"
echo "static_low_pa = $&static_low_pa"

* Overlap of the phase lines, and of the gates' on states with their complements
let both = 0.5 * (v(phase1) + v(phase2) - abs(v(phase1) - v(phase2)))
let on1 = 0.5 * (v(phase1) + vs - v(phase1b) + abs(v(phase1) - vs + v(phase1b)))
let on2 = 0.5 * (v(phase2) + vs - v(phase2b) + abs(v(phase2) - vs + v(phase2b)))
let gates = 0.5 * (on1 + on2 - abs(on1 - on2))
meas tran peak_both max both from=0 to=215u
meas tran peak_gates max gates from=0 to=215u
let overlap_v = peak_both
let gate_overlap_v = peak_gates
echo "overlap_v = $&overlap_v"
echo "gate_overlap_v = $&gate_overlap_v"

* Start-up: supply ramp 0 to vdd in 1 ms with clk running; the first full
* period after the ramp starts with the clk rise near 1.01 ms
alterparam ramp_from=0
alterparam ramp_time=1m
reset
tran 50n 1.31m
let vs = v(vdd)[length(v(vdd)) - 1]
let vh = 0.5 * vs
let both = 0.5 * (v(phase1) + v(phase2) - abs(v(phase1) - v(phase2)))
meas tran peak_start max both from=1.01m to=1.31m
meas tran start_phase1_high find v(phase1) at=1.035m
meas tran start_phase2_high find v(phase2) at=1.085m
meas tran start_phase1_low find v(phase1) at=1.085m
meas tran start_phase2_low find v(phase2) at=1.035m
meas tran gap_start trig v(phase2) val=$&vh fall=1 td=1.005m targ v(phase1) val=$&vh rise=1 td=1.005m
let startup_overlap_v = peak_start
let startup_high_v = start_phase1_high
if start_phase2_high < startup_high_v
  let startup_high_v = start_phase2_high
end
let startup_low_v = start_phase1_low
if start_phase2_low > startup_low_v
  let startup_low_v = start_phase2_low
end
let startup_gap_ns = gap_start * 1e9
echo "startup_overlap_v = $&startup_overlap_v"
echo "startup_high_v = $&startup_high_v"
echo "startup_low_v = $&startup_low_v"
echo "startup_gap_ns = $&startup_gap_ns"

* Start-up with clk held low: phase2 high, phase1 low; 1.235 ms would be in a
* clk high half had clk run
alterparam clk_run=0
reset
tran 50n 1.24m
meas tran held_phase1 find v(phase1) at=1.235m
meas tran held_phase1b find v(phase1b) at=1.235m
meas tran held_phase2 find v(phase2) at=1.235m
meas tran held_phase2b find v(phase2b) at=1.235m
meas tran held_peak_phase1 max v(phase1) from=0 to=1.24m
let held_low_phase1_v = held_phase1
let held_low_phase2_v = held_phase2
let held_low_phase1b_v = held_phase1b
let held_low_phase2b_v = held_phase2b
let held_low_phase1_peak_v = held_peak_phase1
echo "held_low_phase1_v = $&held_low_phase1_v"
echo "held_low_phase1b_v = $&held_low_phase1b_v"
echo "held_low_phase2_v = $&held_low_phase2_v"
echo "held_low_phase2b_v = $&held_low_phase2b_v"
echo "held_low_phase1_peak_v = $&held_low_phase1_peak_v"
.endc

.end
