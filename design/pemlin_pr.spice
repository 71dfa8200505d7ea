* pemlin_pr balanced pseudo-resistor with replica-loop floating bias, code and settle switch
* The wells W and X are ports because their well diodes (the kit's ddnwpsub) are
* estimates of the drawn wells and sit with the wire loads in the level above.
.subckt pemlin_pr a b s w x vdd vss vbp vbn c2 c1 c0 settle

* Pair, two series devices a side; narrowest width because the gate-edge junction leakage of a and b scales with it
XMa1 a g pair_a w sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMa2 pair_a g s w sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb1 b g pair_b w sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMb2 pair_b g s w sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Follower on S, wide for V_SG near 0.55 V at slow
XMf1 drain s x x sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMf2 drain s x x sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Follower cascode, gate on level so the follower drain moves with S
XMc1 vss level drain x sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMc2 vss level drain x sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Well driver at the follower's current density, so W copies S
XMw w w x x sg13_hv_pmos w=10u l=1.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* Level shift for the cascode gate, about 0.2 V below S
XMl level level x x sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Source into X, 9 units (45 nA): follower 6, well driver 2, level 1
XMs1 source1 vbp vdd vdd sg13_hv_pmos w=2.25u l=10u as=0.765p ad=0.765p ps=5.18u pd=5.18u
XMs2 source2 vbp source1 vdd sg13_hv_pmos w=2.25u l=10u as=0.765p ad=0.765p ps=5.18u pd=5.18u
XMs3 source3 vbp source2 vdd sg13_hv_pmos w=2.25u l=10u as=0.765p ad=0.765p ps=5.18u pd=5.18u
XMs4 source4 vbp source3 vdd sg13_hv_pmos w=2.25u l=10u as=0.765p ad=0.765p ps=5.18u pd=5.18u
XMs5 x vbp source4 vdd sg13_hv_pmos w=2.25u l=10u as=0.765p ad=0.765p ps=5.18u pd=5.18u

* Local sink reference, 20 nA, for 5 nA units
XMr1 reference1 vbp vdd vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr2 reference2 vbp reference1 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr3 reference3 vbp reference2 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr4 reference4 vbp reference3 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr5 mirror vbp reference4 vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMn mirror mirror vss vss sg13_hv_nmos w=4u l=10u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Well sink, two units
XMv1 w mirror vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMv2 w mirror vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Level sink, one unit
XMh level mirror vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Replica of the pair's device on W, short so that it carries 800 times the pair's
* current and its own drain leakage stays a few percent of the reference at 70 C
XMq replica_drain g w w sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Replica current mirrored twice into G against the reference
XMqd replica_drain replica_drain vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMqm return replica_drain vss vss sg13_hv_nmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpd return return vdd vdd sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpm g return vdd vdd sg13_hv_pmos w=1u l=8u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* G integrates the difference and rides on X through this gate capacitor at signal frequencies.
* A cap_cmim here stalls the transient: its 55 mohm series resistor cannot be solved to the
* femtoampere tolerance that G needs, so the capacitor is a PMOS in the X well.
XMcg x g x x sg13_hv_pmos w=20u l=10u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* Reference ladder, 3.75 nA halved at each rung; leg k carries 3.75 nA / 2^(k+1), the termination 0.92 pA
XMrung1 rung1 mirror vss vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMrung2 rung2 mirror rung1 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMrung3 rung3 mirror rung2 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMrung4 rung4 mirror rung3 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMrung5 rung5 mirror rung4 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMrung6 rung6 mirror rung5 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMrung7 rung7 mirror rung6 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMrung8 rung8 mirror rung7 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMrung9 rung9 mirror rung8 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMrung10 rung10 mirror rung9 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMrung11 rung11 mirror rung10 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u

* Legs 0, 1, 3 to 7 and 11 return to vdd
XMleg0a vdd mirror leg0 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMleg0b leg0 mirror vss vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMleg1a vdd mirror leg1 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMleg1b leg1 mirror rung1 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMleg3a vdd mirror leg3 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMleg3b leg3 mirror rung3 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMleg4a vdd mirror leg4 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMleg4b leg4 mirror rung4 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMleg5a vdd mirror leg5 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMleg5b leg5 mirror rung5 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMleg6a vdd mirror leg6 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMleg6b leg6 mirror rung6 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMleg7a vdd mirror leg7 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMleg7b leg7 mirror rung7 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMleg11a vdd mirror leg11 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMleg11b leg11 mirror rung11 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u

* Leg 2 (512 units) joins the reference during settle, so the pair conducts about 100 times more
XMleg2a settle_leg mirror leg2 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMleg2b leg2 mirror rung2 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMts g settle settle_leg vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMds vdd settle_gate settle_leg vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Coded legs 8, 9 and 10 (8, 4 and 2 units) and the termination (1 unit): (2k+1) units into G
XMleg8a code2_leg mirror leg8 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMleg8b leg8 mirror rung8 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMleg9a code1_leg mirror leg9 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMleg9b leg9 mirror rung9 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMleg10a code0_leg mirror leg10 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMleg10b leg10 mirror rung10 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMenda g mirror end vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XMendb end mirror rung11 vss sg13_hv_nmos w=0.75u l=10u as=0.255p ad=0.255p ps=2.18u pd=2.18u

* Code steering, to G when the bit is high and to vdd when it is low
XMt2 g c2 code2_leg vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd2 vdd inverse2 code2_leg vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt1 g c1 code1_leg vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd1 vdd inverse1 code1_leg vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMt0 g c0 code0_leg vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMd0 vdd inverse0 code0_leg vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Code inverters
XMip0 inverse0 c0 vdd vdd sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMin0 inverse0 c0 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMip1 inverse1 c1 vdd vdd sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMin1 inverse1 c1 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMip2 inverse2 c2 vdd vdd sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMin2 inverse2 c2 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Settle switch and its inverter
XMis settle_gate settle vdd vdd sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMns settle_gate settle vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsw a settle_gate b w sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends
