* pemlin_chop: chopper-stabilised, DC-coupled channel from the leaves of pemlin_channel
* The input chopper moves the sensor's DC and low-frequency signal to f_chop ahead of
* the input capacitors, the OTA demodulates it at its folding nodes, and the feedback
* chopper modulates the output again ahead of the feedback capacitors, so the gain
* Cin/Cf holds from DC. Estimated wire loads and well capacitances stand in for the layout.
.subckt pemlin_chop inp inn outp outn vcm ibias c2 c1 c0 settle clk vdd vss

* bias and clock
Xbias ibias vbpc vbnc vbn vdd vss pemlin_bias
Xclock clk phase1 phase1b phase2 phase2b vdd vss pemlin_clock

* input chopper
Xchopin inp inn cinp cinn phase1 phase1b phase2 phase2b vdd vss pemlin_chopper

* amplifier, common-mode loop and ripple loop
Xota xp xn outp outn cmc corrp corrn ibias vbpc vbnc vbn phase1 phase1b phase2 phase2b vdd vss pemlin_ota_chop
Xcmfb outp outn outp outn vcm cmc ibias vbn vdd vss pemlin_cmfb
Xrrl outp outn corrp corrn phase1 phase1b phase2 phase2b vcm ibias vbn vdd vss pemlin_rrl

* feedback chopper and capacitors
* In phase 1 the feedback capacitor on xp sees outn, as in pemlin_channel; in phase 2
* the OTA's folding chopper has turned its sign round and the capacitor sees outp.
Xchopfb outn outp fbn fbp phase1 phase1b phase2 phase2b vdd vss pemlin_chopper
Xcaps cinp cinn xp xn fbp fbn vss pemlin_caps

* pseudo-resistors from each OTA input to vcm
* Across the chopped feedback capacitor the far end of a pseudo-resistor would step
* by the output every half period; from the input to vcm both ends stay within
* millivolts, and its conductance is tiny against 4 f_chop Cf (3.3 nS at 8192 Hz).
Xprp xp vcm sp wp xpbias vdd vss ibias vbn c2 c1 c0 settle pemlin_pr
Xprn xn vcm sn wn xnbias vdd vss ibias vbn c2 c1 c0 settle pemlin_pr

* feedback capacitor reset during settle
* The amplifier has no DC path from its outputs to its inputs until the clock runs,
* so settle also shorts each feedback capacitor. This gives the operating point a
* unity-gain loop and starts the capacitors empty after power-up.
XIsettle settleb settle vdd vdd sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNsettle settleb settle vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNresetp fbn settle xp vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPresetp fbn settleb xp vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNresetn fbp settle xn vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPresetn fbp settleb xn vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
* xp and xn carry 10 fF of wire, about 70 fF of capacitor bottom plate and the
* chopper's and reset's junctions; the 0.5 fF from each feedback node to the far
* input adds to Cf.
Xwxp xp vss cparasitic c=80f
Xwxn xn vss cparasitic c=80f
Xwfp fbn xp cparasitic c=0.5f
Xwfn fbp xn cparasitic c=0.5f
Xwcinp cinp vss cparasitic c=20f
Xwcinn cinn vss cparasitic c=20f
Xwfbp fbp vss cparasitic c=10f
Xwfbn fbn vss cparasitic c=10f
Xwop outp vss cparasitic c=20f
Xwon outn vss cparasitic c=20f
Xwcorrp corrp vss cparasitic c=10f
Xwcorrn corrn vss cparasitic c=10f
Xwcmc cmc vss cparasitic c=5f
Xwibias ibias vdd cparasitic c=10f
Xwvbpc vbpc vss cparasitic c=10f
Xwvbnc vbnc vss cparasitic c=10f
Xwvbn vbn vss cparasitic c=10f
Xwinp inp vss cparasitic c=20f
Xwinn inn vss cparasitic c=20f
Xwphase1 phase1 vss cparasitic c=50f
Xwphase1b phase1b vss cparasitic c=50f
Xwphase2 phase2 vss cparasitic c=50f
Xwphase2b phase2b vss cparasitic c=50f

* estimated wells of the pseudo-resistors, at the drawn sizes of pemlin_pr
* The kit's n-well diode stops ngspice at the clock edges (timestep too small
* in its edge and corner diodes), so the wells are carried as their junction
* capacitance at 0.6 V: W 3.70 x 42.90 um, X 18.74 x 22.30 um. Their leakage comes
* from vdd through the floating bias and does not reach the OTA inputs.
* The wiring of S carries a few tenths of a femtofarad to fixed nodes; without it the
* bootstrapped node S, with X, W and G, rings after the settle release.
Xwiresp sp vss cparasitic c=0.5f
Xwiresn sn vss cparasitic c=0.5f
Xwellwp wp vss cparasitic c=41f
Xwellwn wn vss cparasitic c=41f
Xwellxp xpbias vss cparasitic c=55f
Xwellxn xnbias vss cparasitic c=55f

.ends pemlin_chop
