* pemlin_rrl: ripple-reduction loop
* Senses the chopped-offset triangle on outp and outn through Cs, demodulates the
* Cs current with the chopper phases, integrates it, and steers a PMOS pair that
* sources the correcting currents into corrp and corrn.
* A surplus into corrp makes v(outp)-v(outn) ramp up in phase 1; the loop then
* moves current from corrp to corrn.
.subckt pemlin_rrl outp outn corrp corrn phase1 phase1b phase2 phase2b vcm vbp vbn vdd vss
* vbn is not used inside; the port stays for the fixed interface.

* Sensing capacitors, bottom plates on the switched side
* 100 fF each: about 1 pA of demodulated current per mVpp of ripple. The
* chopper's diffusions on sensep and sensen add to the null ripple in proportion
* to their share of Cs, and smaller units would make that share larger. With the
* kit's 55 mohm PLUS resistor on the switched nodes the operating point fails.
XCsensep outp sensep cap_cmim w=8.11u l=8.11u
XCsensen outn sensen cap_cmim w=8.11u l=8.11u

* Demodulator
* Phase 1 takes sensep to the inverting input, phase 2 sensen.
Xdemodulator sensep sensen inverting noninverting phase1 phase1b phase2 phase2b vdd vss pemlin_chopper

* Integrating capacitor and its twin on the reference side
* 4 pF each sets the loop's crossing near 280 Hz with the output pair's 0.7 uS.
* The twin goes to vcm rather than vss: both inputs then follow vcm on the supply
* ramp, where the pseudo-resistors alone would take a minute to lift them, and a
* common-mode step on outp and outn leaves the integrator's output in place.
* Bottom plates face the femtoampere inputs, as in pemlin_caps.
XCintegrator integrator inverting cap_cmim w=51.5u l=51.5u
XCreference vcm noninverting cap_cmim w=51.5u l=51.5u

* Pseudo-resistors, two diode-connected PMOS back to back
* Sources and well at the middle node: either polarity conducts through one MOS
* diode and the other device's drain junction, 1.4 fA at 0.1 V and 0.2 pA at
* 0.6 V at tt. Long and narrow, because at fast the feedback pair's current at
* the integrator's full swing shifted the null ripple by 0.3 mV at l=1u.
* The floating wells' substrate diodes are left to the extraction: signoff takes
* no ddnwpsub inside a cell, and the ports are fixed.
XPfeedback1 integrator integrator feedback feedback sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPfeedback2 inverting inverting feedback feedback sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPreference1 vcm vcm reference reference sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPreference2 noninverting noninverting reference reference sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Integrator tail, 40 nA: five units of twice the 100 nA reference's W/L in series
* The current is for the mirror's share of the offset: the mirror's gm grows as
* the root of the current, the pair's in proportion.
XPtail1 tail1 vbp vdd vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPtail2 tail2 vbp tail1 vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPtail3 tail3 vbp tail2 vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPtail4 tail4 vbp tail3 vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPtail5 tail vbp tail4 vdd sg13_hv_pmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Integrator pair, weak inversion, wells on tail
* The loop settles where the ripple is twice the integrator's input offset, so
* the pair is sized for area: 960 um2 a side gives 0.19 mV of offset sigma.
XPinverting integrator inverting tail tail sg13_hv_pmos w=96u l=10u ng=5 as=21.12p ad=21.12p ps=117.4u pd=117.4u
XPnoninverting mirror noninverting tail tail sg13_hv_pmos w=96u l=10u ng=5 as=21.12p ad=21.12p ps=117.4u pd=117.4u

* Integrator mirror, W/L 1/100 in twenty series units a side
* At 20 nA its gm is about 0.4 of the pair's, so its 0.5 mV of threshold sigma
* adds 0.19 mV at the input; 0.30 mV in all over 30 samples.
XNmirror1 mirror mirror mirror1 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNmirror2 mirror1 mirror mirror2 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNmirror3 mirror2 mirror mirror3 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNmirror4 mirror3 mirror mirror4 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNmirror5 mirror4 mirror mirror5 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNmirror6 mirror5 mirror mirror6 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNmirror7 mirror6 mirror mirror7 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNmirror8 mirror7 mirror mirror8 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNmirror9 mirror8 mirror mirror9 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNmirror10 mirror9 mirror mirror10 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNmirror11 mirror10 mirror mirror11 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNmirror12 mirror11 mirror mirror12 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNmirror13 mirror12 mirror mirror13 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNmirror14 mirror13 mirror mirror14 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNmirror15 mirror14 mirror mirror15 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNmirror16 mirror15 mirror mirror16 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNmirror17 mirror16 mirror mirror17 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNmirror18 mirror17 mirror mirror18 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNmirror19 mirror18 mirror mirror19 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNmirror20 mirror19 mirror vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNoutput1 integrator mirror output1 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNoutput2 output1 mirror output2 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNoutput3 output2 mirror output3 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNoutput4 output3 mirror output4 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNoutput5 output4 mirror output5 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNoutput6 output5 mirror output6 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNoutput7 output6 mirror output7 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNoutput8 output7 mirror output8 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNoutput9 output8 mirror output9 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNoutput10 output9 mirror output10 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNoutput11 output10 mirror output11 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNoutput12 output11 mirror output12 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNoutput13 output12 mirror output13 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNoutput14 output13 mirror output14 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNoutput15 output14 mirror output15 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNoutput16 output15 mirror output16 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNoutput17 output16 mirror output17 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNoutput18 output17 mirror output18 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNoutput19 output18 mirror output19 vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNoutput20 output19 mirror vss vss sg13_hv_nmos w=2u l=10u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Correction tail, 60 nA: five units of 3/10 in series, so full steering covers +-60 nA
XPsource1 source1 vbp vdd vdd sg13_hv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPsource2 source2 vbp source1 vdd sg13_hv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPsource3 source3 vbp source2 vdd sg13_hv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPsource4 source4 vbp source3 vdd sg13_hv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XPsource5 steer vbp source4 vdd sg13_hv_pmos w=3u l=10u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* Correction pair, weak inversion, wells on steer
* Wide and short for the lowest V_SG, so the tail keeps its headroom at slow.
* A falling integrator output raises the current into corrn.
XPcorrectn corrn integrator steer steer sg13_hv_pmos w=20u l=4u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XPcorrectp corrp vcm steer steer sg13_hv_pmos w=20u l=4u as=6.8p ad=6.8p ps=40.68u pd=40.68u
.ends pemlin_rrl
