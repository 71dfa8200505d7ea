* pemlin_chopper: passes or crosses a differential pair on two clock phases
* phase1 high passes inp to outp and inn to outn; phase2 high crosses them.
* The clock generator keeps phase1 and phase2 from being high together, and
* phase1b and phase2b are their complements for the PMOS halves.
.subckt pemlin_chopper inp inn outp outn phase1 phase1b phase2 phase2b vdd vss

* Straight switches, phase1
* Transmission gates, because the choppers sit at 0.3 V (folding nodes), 0.6 V
* (inputs, feedback) and 1.5 V (PMOS cascode sources). Minimum length keeps the
* channel charge, and so the injection into the 100 fF feedback capacitors, small.
XNstraightp inp phase1 outp vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPstraightp inp phase1b outp vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNstraightn inn phase1 outn vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPstraightn inn phase1b outn vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Crossed switches, phase2
XNcrossp inp phase2 outn vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPcrossp inp phase2b outn vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNcrossn inn phase2 outp vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPcrossn inn phase2b outp vdd sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends pemlin_chopper
