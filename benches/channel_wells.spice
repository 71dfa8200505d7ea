* pemlin channel wells: n-well diodes and nodesets for the channel instance xdut
* Every deck that instantiates pemlin_channel as xdut includes this file. The
* diodes stand for the drawn W and X wells of both pseudo-resistors (layout/pr.py:
* W 3.70 x 42.90 um, X 18.74 x 22.30 um), which Magic
* does not extract. ngspice joins an element on a misspelt inner net to a fresh
* node without a word, so the ac bench prints the held operating point.
Xwellwp xdut.wp 0 ddnwpsub w=3.7u l=42.9u
Xwellwn xdut.wn 0 ddnwpsub w=3.7u l=42.9u
Xwellxp xdut.xpbias 0 ddnwpsub w=18.74u l=22.3u
Xwellxn xdut.xnbias 0 ddnwpsub w=18.74u l=22.3u

* Newton fails from zero on the kit's n-well diodes, so each well starts near its
* working level: W at S, and X one follower V_SG above it, which the supply picks
* by corner (0.57 V slow, 0.47 V typical, 0.34 V fast).
.param xstart={vdd < 1.71 ? vcm+0.57 : vdd > 1.89 ? vcm+0.34 : vcm+0.47}
.nodeset v(xdut.wp)={vcm} v(xdut.wn)={vcm}
.nodeset v(xdut.xpbias)={xstart} v(xdut.xnbias)={xstart}

* On the extracted channel Newton fails from zero and the operating point
* falls back to a transient one, which fails outright with a second channel in
* the deck; starting the outputs, the OTA inputs and cmc near their levels
* lets gmin stepping converge.
.nodeset v(outp)={vcm} v(outn)={vcm} v(xdut.xp)={vcm} v(xdut.xn)={vcm} v(xdut.cmc)=0.47
