* pemlin loop: differential and common-mode loop gain by probe

.include benches/fixture.spice

Vsup vdd 0 {vdd}

* The channel's wiring on the listed leaves, cut at the OTA outputs: each output
* reaches outp through a probe. The CMFB's Miller capacitors (millerp, millern)
* stay on the driver side with the OTA, so the Miller loop is closed and the
* common-mode loop passes the cut once. A cut at the sense gates alone is
* bridged by the extracted coupling from millerp to the sense gate, which is
* large against the gate's own capacitance. A test checks that this wiring
* equals design/pemlin_channel.spice once the probes are shorted.
Xbias ibias vbpc vbnc vbn vdd 0 pemlin_bias
Xota xp xn outpdriver outndriver cmc ibias vbpc vbnc vbn vdd 0 pemlin_ota
Xcmfb outp outn outpdriver outndriver vcm cmc ibias vbn vdd 0 pemlin_cmfb
Xcaps inp inn xp xn outp outn 0 pemlin_caps
Xprp xp outn sp wp xpbias vdd 0 ibias vbn c2 c1 c0 settle pemlin_pr
Xprn xn outp sn wn xnbias vdd 0 ibias vbn c2 c1 c0 settle pemlin_pr

* wells, holds and nodesets as in benches/channel_wells.spice and channel_holds.spice
Xwellwp wp 0 ddnwpsub w=3.7u l=42.9u
Xwellwn wn 0 ddnwpsub w=3.7u l=42.9u
Xwellxp xpbias 0 ddnwpsub w=18.74u l=22.3u
Xwellxn xnbias 0 ddnwpsub w=18.74u l=22.3u
Lholdsp sp xp 1e30
Lholdsn sn xn 1e30
Lholdxp xp outn 1e30
Lholdxn xn outp 1e30
.param xstart={vdd < 1.71 ? vcm+0.57 : vdd > 1.89 ? vcm+0.34 : vcm+0.47}
.nodeset v(wp)={vcm} v(wn)={vcm} v(xpbias)={xstart} v(xnbias)={xstart}

* probes: series voltage and shunt current on each side
Vprobep outpdriver outp dc 0 ac 0
Iprobep 0 outpdriver dc 0 ac 0
Vproben outndriver outn dc 0 ac 0
Iproben 0 outndriver dc 0 ac 0

.include benches/small_signal.spice

.control
set wr_singlescale
set wr_vecnames

* differential loop: sides driven in antiphase
alter Vprobep ac = 1
alter Vproben acphase = 180
alter Vproben ac = 1
ac dec 20 1 100meg
let vx1 = v(outpdriver)
let iv1 = i(Vprobep)
alter Vprobep ac = 0
alter Vproben ac = 0
alter Iprobep ac = 1
alter Iproben acphase = 180
alter Iproben ac = 1
ac dec 20 1 100meg
let vx2 = v(outpdriver)
let iv2 = i(Vprobep)
let tdm = -1 / (1 - 1 / (2 * (ac1.iv1 * vx2 - ac1.vx1 * iv2) + ac1.vx1 + iv2))
wrdata loop_dm.dat tdm
alter Iprobep ac = 0
alter Iproben ac = 0

* common-mode loop: sides driven in phase
alter Vprobep ac = 1
alter Vproben acphase = 0
alter Vproben ac = 1
ac dec 20 1 100meg
let vx3 = v(outpdriver)
let iv3 = i(Vprobep)
alter Vprobep ac = 0
alter Vproben ac = 0
alter Iprobep ac = 1
alter Iproben acphase = 0
alter Iproben ac = 1
ac dec 20 1 100meg
let vx4 = v(outpdriver)
let iv4 = i(Vprobep)
let tcm = -1 / (1 - 1 / (2 * (ac3.iv3 * vx4 - ac3.vx3 * iv4) + ac3.vx3 + iv4))
wrdata loop_cm.dat tcm
.endc

.end
