* pemlin_pr_conv conventional pseudo-resistor, reference only
* The well is on b; its well diode sits with the wire loads in the level above.
.subckt pemlin_pr_conv a b vdd vss vbp vbn settle

* One device, well on the output side
XMp a bias b b sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Gate bias, 20 nA into an NMOS diode; its width sets the gate 0.07 V below a at
* tt, so that the conventional channel's corner there matches pemlin's at code 4
XMr1 reference1 vbp vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr2 reference2 vbp reference1 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr3 reference3 vbp reference2 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr4 reference4 vbp reference3 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr5 bias vbp reference4 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn1 bias bias diode vss sg13_hv_nmos w=3.2u l=5u as=1.088p ad=1.088p ps=7.08u pd=7.08u
XMn2 diode bias vss vss sg13_hv_nmos w=3.2u l=2u as=1.088p ad=1.088p ps=7.08u pd=7.08u

* Settle switch and its inverter
XMis settle_gate settle vdd vdd sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMns settle_gate settle vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsw a settle_gate b b sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
