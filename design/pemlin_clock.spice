* pemlin_clock: non-overlapping chopper phases from the clk pin
* phase1 is high while clk is high and phase2 while clk is low. Each NOR gate
* waits for the other phase's output line to fall, so the gap between the phases
* is the loop from that line through the NOR gate, the delay chain and a driver.
* phase1b and phase2b come from the same chain end through an inverter, and the
* phases through an always-on transmission gate of about the same delay.
.subckt pemlin_clock clk phase1 phase1b phase2 phase2b vdd vss

* Input stage
* The pin comes through 10 kohm with edges up to 50 ns; 1 um length holds the
* shoot-through of the first inverter while its input crosses the middle.
XPin clk_inverse clk vdd vdd sg13_hv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNin clk_inverse clk vss vss sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPbuf clk_buffer clk_inverse vdd vdd sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNbuf clk_buffer clk_inverse vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* NOR gates, series PMOS at twice the inverter width
XPnor1a nor1_mid clk_inverse vdd vdd sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPnor1b gate1 phase2 nor1_mid vdd sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNnor1a gate1 clk_inverse vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNnor1b gate1 phase2 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPnor2a nor2_mid clk_buffer vdd vdd sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPnor2b gate2 phase1 nor2_mid vdd sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNnor2a gate2 clk_buffer vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNnor2b gate2 phase1 vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Delay chain, phase1
* Two 6 um long stages set most of the gap, 15 to 22 ns over the corners; the
* spread is small because mobility and supply move the other way at ss, 0 C.
XPd1a delay1a gate1 vdd vdd sg13_hv_pmos w=0.6u l=6u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNd1a delay1a gate1 vss vss sg13_hv_nmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPd1b delay1b delay1a vdd vdd sg13_hv_pmos w=0.6u l=6u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNd1b delay1b delay1a vss vss sg13_hv_nmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* Third stage twice the minimum, for a sharp edge into both split paths
XPd1c delay1c delay1b vdd vdd sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNd1c delay1c delay1b vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Delay chain, phase2
XPd2a delay2a gate2 vdd vdd sg13_hv_pmos w=0.6u l=6u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNd2a delay2a gate2 vss vss sg13_hv_nmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPd2b delay2b delay2a vdd vdd sg13_hv_pmos w=0.6u l=6u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNd2b delay2b delay2a vss vss sg13_hv_nmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPd2c delay2c delay2b vdd vdd sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XNd2c delay2c delay2b vss vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* Split, phase1
* The minimum transmission gate into a driver's gate has about the delay of a
* minimum inverter into the other driver's gate, so phase1 and phase1b align.
XNpass1 delay1c vdd drive1 vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPpass1 delay1c vss drive1 vdd sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPsplit1 drive1b delay1c vdd vdd sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNsplit1 drive1b delay1c vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Split, phase2
XNpass2 delay2c vdd drive2 vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPpass2 delay2c vss drive2 vdd sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPsplit2 drive2b delay2c vdd vdd sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNsplit2 drive2b delay2c vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Drivers
* Each line carries ten chopper gates and 50 fF of wire; these sizes give
* 10 to 90% edges near 1 ns at every corner.
XPdrv1 phase1 drive1 vdd vdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNdrv1 phase1 drive1 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPdrv1b phase1b drive1b vdd vdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNdrv1b phase1b drive1b vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPdrv2 phase2 drive2 vdd vdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNdrv2 phase2 drive2 vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPdrv2b phase2b drive2b vdd vdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNdrv2b phase2b drive2b vss vss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends pemlin_clock
