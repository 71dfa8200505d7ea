* pemlin_chop levels: THD at 5 Hz for 1 Vpp output from the static transfer
* The bridge steps through a 5 mV peak sine at 16 equally spaced phases, each
* held for four chopper periods; the output's average over the last two periods
* of each level gives one sample of the output sine. A 5 Hz tone is slow against
* the main loop and the ripple loop, so the static transfer stands for it; the
* record of a whole 5 Hz period is the make target chop_long. Every corner of the
* levels falls on a multiple of 2^-17 s, as the clock's do
* (doc/failures/chop_pulse_breakpoint.md).

.include benches/chop/fixture.spice
.param settle_end=0.5m amplitude=5m first=5.859375m hold=0.48828125m edge=7.62939453125u

* sensor: the bridge as in benches/chop/bridge.spice, with the levels in place of
* DC, step and tone; amplitude is the differential peak
Vbridge bridge 0 pwl(0 0 {ramp} {vcm})
Vsensep sensep bridge pwl(0 0 {first} 0 {first+0*hold+edge} {amplitude*0.000000/2}
+ {first+1*hold} {amplitude*0.000000/2} {first+1*hold+edge} {amplitude*0.382683/2}
+ {first+2*hold} {amplitude*0.382683/2} {first+2*hold+edge} {amplitude*0.707107/2}
+ {first+3*hold} {amplitude*0.707107/2} {first+3*hold+edge} {amplitude*0.923880/2}
+ {first+4*hold} {amplitude*0.923880/2} {first+4*hold+edge} {amplitude*1.000000/2}
+ {first+5*hold} {amplitude*1.000000/2} {first+5*hold+edge} {amplitude*0.923880/2}
+ {first+6*hold} {amplitude*0.923880/2} {first+6*hold+edge} {amplitude*0.707107/2}
+ {first+7*hold} {amplitude*0.707107/2} {first+7*hold+edge} {amplitude*0.382683/2}
+ {first+8*hold} {amplitude*0.382683/2} {first+8*hold+edge} {amplitude*0.000000/2}
+ {first+9*hold} {amplitude*0.000000/2} {first+9*hold+edge} {amplitude*-0.382683/2}
+ {first+10*hold} {amplitude*-0.382683/2} {first+10*hold+edge} {amplitude*-0.707107/2}
+ {first+11*hold} {amplitude*-0.707107/2} {first+11*hold+edge} {amplitude*-0.923880/2}
+ {first+12*hold} {amplitude*-0.923880/2} {first+12*hold+edge} {amplitude*-1.000000/2}
+ {first+13*hold} {amplitude*-1.000000/2} {first+13*hold+edge} {amplitude*-0.923880/2}
+ {first+14*hold} {amplitude*-0.923880/2} {first+14*hold+edge} {amplitude*-0.707107/2}
+ {first+15*hold} {amplitude*-0.707107/2} {first+15*hold+edge} {amplitude*-0.382683/2}
+ {first+16*hold} {amplitude*-0.382683/2})
Rsensep sensep inp 1k noisy=0
Vsensen sensen bridge pwl(0 0 {first} 0 {first+0*hold+edge} {-amplitude*0.000000/2}
+ {first+1*hold} {-amplitude*0.000000/2} {first+1*hold+edge} {-amplitude*0.382683/2}
+ {first+2*hold} {-amplitude*0.382683/2} {first+2*hold+edge} {-amplitude*0.707107/2}
+ {first+3*hold} {-amplitude*0.707107/2} {first+3*hold+edge} {-amplitude*0.923880/2}
+ {first+4*hold} {-amplitude*0.923880/2} {first+4*hold+edge} {-amplitude*1.000000/2}
+ {first+5*hold} {-amplitude*1.000000/2} {first+5*hold+edge} {-amplitude*0.923880/2}
+ {first+6*hold} {-amplitude*0.923880/2} {first+6*hold+edge} {-amplitude*0.707107/2}
+ {first+7*hold} {-amplitude*0.707107/2} {first+7*hold+edge} {-amplitude*0.382683/2}
+ {first+8*hold} {-amplitude*0.382683/2} {first+8*hold+edge} {-amplitude*0.000000/2}
+ {first+9*hold} {-amplitude*0.000000/2} {first+9*hold+edge} {-amplitude*-0.382683/2}
+ {first+10*hold} {-amplitude*-0.382683/2} {first+10*hold+edge} {-amplitude*-0.707107/2}
+ {first+11*hold} {-amplitude*-0.707107/2} {first+11*hold+edge} {-amplitude*-0.923880/2}
+ {first+12*hold} {-amplitude*-0.923880/2} {first+12*hold+edge} {-amplitude*-1.000000/2}
+ {first+13*hold} {-amplitude*-1.000000/2} {first+13*hold+edge} {-amplitude*-0.923880/2}
+ {first+14*hold} {-amplitude*-0.923880/2} {first+14*hold+edge} {-amplitude*-0.707107/2}
+ {first+15*hold} {-amplitude*-0.707107/2} {first+15*hold+edge} {-amplitude*-0.382683/2}
+ {first+16*hold} {-amplitude*-0.382683/2})
Rsensen sensen inn 1k noisy=0

Xdut inp inn outp outn vcm ibias c2 c1 c0 settle clk vdd 0 pemlin_chop
.include design/pemlin_chop.spice

.control
save v(outp) v(outn)
tran 1u 13.75m 0 5u
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata levels.dat vout
.endc

.end
