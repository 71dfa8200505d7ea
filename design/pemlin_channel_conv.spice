* pemlin_channel_conv: the same channel with the conventional pseudo-resistor, schematic only

.subckt pemlin_channel_conv inp inn outp outn vcm ibias c2 c1 c0 settle vdd vss

* bias
Xbias ibias vbpc vbnc vbn vdd vss pemlin_bias

* amplifier and common-mode loop
Xota xp xn outp outn cmc ibias vbpc vbnc vbn vdd vss pemlin_ota
Xcmfb outp outn outp outn vcm cmc ibias vbn vdd vss pemlin_cmfb

* feedback network
Xcaps inp inn xp xn outp outn vss pemlin_caps
Xprp xp outn vdd vss ibias vbn settle pemlin_pr_conv
Xprn xn outp vdd vss ibias vbn settle pemlin_pr_conv

* estimated wire loads
* xp and xn carry 10 fF of wire and about 70 fF of capacitor bottom plate.
* The 0.5 fF from each output to the far input node adds to Cf and lowers
* the gain by about 0.04 dB; the layout must keep it near that value.
Xwxp xp vss cparasitic c=80f
Xwxn xn vss cparasitic c=80f
Xwfp outn xp cparasitic c=0.5f
Xwfn outp xn cparasitic c=0.5f
Xwop outp vss cparasitic c=20f
Xwon outn vss cparasitic c=20f
Xwcmc cmc vss cparasitic c=5f
Xwibias ibias vdd cparasitic c=10f
Xwvbpc vbpc vss cparasitic c=10f
Xwvbnc vbnc vss cparasitic c=10f
Xwvbn vbn vss cparasitic c=10f
Xwinp inp vss cparasitic c=20f
Xwinn inn vss cparasitic c=20f

* estimated wells of the pseudo-resistors, on the outputs
Xwellp outn vss ddnwpsub w=5u l=14u
Xwelln outp vss ddnwpsub w=5u l=14u

.ends pemlin_channel_conv
