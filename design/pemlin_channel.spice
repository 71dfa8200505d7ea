* pemlin_channel: one differential channel with the balanced pseudo-resistors
* The well diodes of W and X are not here, because Magic extracts no n-well
* diode; benches/channel_wells.spice carries them at the drawn well sizes.

.subckt pemlin_channel inp inn outp outn vcm ibias c2 c1 c0 settle vdd vss

* bias
Xbias ibias vbpc vbnc vbn vdd vss pemlin_bias

* amplifier and common-mode loop
Xota xp xn outp outn cmc ibias vbpc vbnc vbn vdd vss pemlin_ota
Xcmfb outp outn outp outn vcm cmc ibias vbn vdd vss pemlin_cmfb

* feedback network
Xcaps inp inn xp xn outp outn vss pemlin_caps
Xprp xp outn sp wp xpbias vdd vss ibias vbn c2 c1 c0 settle pemlin_pr
Xprn xn outp sn wn xnbias vdd vss ibias vbn c2 c1 c0 settle pemlin_pr

.ends pemlin_channel
