* pemlin_ota_chop: pemlin_ota with choppers at the folding nodes and the PMOS cascode sources
* The pair, the NMOS sinks, the common-mode sinks and the PMOS sources sit ahead of
* the two choppers, so their offset and flicker leave at f_chop; only the cascodes
* are left unchopped. In phase 1 corrp feeds the NMOS cascode on outp and sourcep the
* PMOS cascode on outp; in phase 2 both cross. A current into corrp therefore lifts
* outp in phase 1 and outn in phase 2, and acts like a positive input in both.
.subckt pemlin_ota_chop inp inn outp outn cmc corrp corrn vbp vbpc vbnc vbn phase1 phase1b phase2 phase2b vdd vss

* tail, 2.4 uA
XTAIL tail vbp vdd vdd sg13_hv_pmos w=26u l=10u ng=3 as=6.24p ad=6.24p ps=36.11u pd=36.11u

* input pair, weak inversion, wells on tail
* About 8 nA per square keeps V_SG near 0.66 V at the slow corner, so the tail keeps 0.3 V.
XINP corrn inp tail tail sg13_hv_pmos w=300u l=2u ng=30 as=60p ad=57p ps=332u pd=311.4u
XINN corrp inn tail tail sg13_hv_pmos w=300u l=2u ng=30 as=60p ad=57p ps=332u pd=311.4u

* PMOS sources, 0.3 uA, long for low flicker
XSRCP1 srcp1 vbp vdd vdd sg13_hv_pmos w=6.4u l=10u as=2.176p ad=2.176p ps=13.48u pd=13.48u
XSRCP2 sourcep vbp srcp1 vdd sg13_hv_pmos w=6.4u l=10u as=2.176p ad=2.176p ps=13.48u pd=13.48u
XSRCN1 srcn1 vbp vdd vdd sg13_hv_pmos w=6.4u l=10u as=2.176p ad=2.176p ps=13.48u pd=13.48u
XSRCN2 sourcen vbp srcn1 vdd sg13_hv_pmos w=6.4u l=10u as=2.176p ad=2.176p ps=13.48u pd=13.48u

* PMOS cascodes
XPCASP outp vbpc topp vdd sg13_hv_pmos w=20u l=2u ng=3 as=4.8p ad=4.8p ps=28.11u pd=28.11u
XPCASN outn vbpc topn vdd sg13_hv_pmos w=20u l=2u ng=3 as=4.8p ad=4.8p ps=28.11u pd=28.11u

* NMOS cascodes, 60u/6u
* Unchopped, they set the offset left at DC and the flicker left in the band: a
* cascode's V_GS moves its folding node, and the chopped sinks' output conductance
* turns that into current. At 20u/2u this left 13 uV sigma of offset and a 0.7 Hz
* flicker corner; 60u/6u keeps W/L, lifts the folding node 17 mV into the sinks'
* saturation and leaves 2.3 uV and 0.02 Hz, with the folding pole at 2.8 MHz.
XNCASP outp vbnc foldp vss sg13_hv_nmos w=60u l=6u ng=5 as=13.2p ad=13.2p ps=74.2u pd=74.2u
XNCASN outn vbnc foldn vss sg13_hv_nmos w=60u l=6u ng=5 as=13.2p ad=13.2p ps=74.2u pd=74.2u

* NMOS sinks, 1.2 uA, four in series
XSINKP1 corrp vbn sinkp1 vss sg13_hv_nmos w=40u l=10u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
XSINKP2 sinkp1 vbn sinkp2 vss sg13_hv_nmos w=40u l=10u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
XSINKP3 sinkp2 vbn sinkp3 vss sg13_hv_nmos w=40u l=10u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
XSINKP4 sinkp3 vbn vss vss sg13_hv_nmos w=40u l=10u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
XSINKN1 corrn vbn sinkn1 vss sg13_hv_nmos w=40u l=10u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
XSINKN2 sinkn1 vbn sinkn2 vss sg13_hv_nmos w=40u l=10u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
XSINKN3 sinkn2 vbn sinkn3 vss sg13_hv_nmos w=40u l=10u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
XSINKN4 sinkn3 vbn vss vss sg13_hv_nmos w=40u l=10u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u

* common-mode sinks, 0.3 uA
XCMP corrp cmc vss vss sg13_hv_nmos w=30u l=10u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
XCMN corrn cmc vss vss sg13_hv_nmos w=30u l=10u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u

* choppers, in phase
* Only the NMOS halves conduct at the folding nodes (0.21 to 0.23 V), only the PMOS
* halves at the PMOS sources (1.36 to 1.68 V); 2.9 to 7.4 kohm is small against a
* cascode's 1/gm of about 100 kohm.
* These two carry the branch currents, so they break after they make: the
* straight switches take phase2's complements and stay on through both gaps,
* and the crossed ones phase1's. Open in the gap, the folding nodes discharged
* and the PMOS sources' drains rose to vdd at every edge.
Xchopfold corrp corrn foldp foldn phase2b phase2 phase1b phase1 vdd vss pemlin_chopper
Xchoptop sourcep sourcen topp topn phase2b phase2 phase1b phase1 vdd vss pemlin_chopper

.ends pemlin_ota_chop
