* pemlin_cmfb: degenerated differential-difference common-mode sense
.subckt pemlin_cmfb outp outn millerp millern vcm cmc vbp vbn vdd vss

* tail gate line, weak inversion
* The tails get their own low-overdrive line, because a vbp mirror needs 0.18 V and the tails have 0.1 V at the slow corner.
XLINEN1 line vbn lineb vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLINEN2 lineb vbn vss vss sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLINEP line line vdd vdd sg13_hv_pmos w=20u l=4u ng=3 as=4.8p ad=4.8p ps=28.11u pd=28.11u

* tails, 0.1 uA each
XTAILA sourcea line vdd vdd sg13_hv_pmos w=40u l=4u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
XTAILB sourceb line vdd vdd sg13_hv_pmos w=40u l=4u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
XTAILC sourcec line vdd vdd sg13_hv_pmos w=40u l=4u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
XTAILD sourced line vdd vdd sg13_hv_pmos w=40u l=4u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u

* pair on outp, wells on sources
XSENSEP balance outp sourcea sourcea sg13_hv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
XREFP cmc vcm sourceb sourceb sg13_hv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
XDEGP1 sourcea degp1 vss rhigh w=0.5u l=592u
XDEGP2 degp1 degp2 vss rhigh w=0.5u l=592u
XDEGP3 degp2 degp3 vss rhigh w=0.5u l=592u
XDEGP4 degp3 sourceb vss rhigh w=0.5u l=592u

* pair on outn, wells on sources
XSENSEN balance outn sourcec sourcec sg13_hv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
XREFN cmc vcm sourced sourced sg13_hv_pmos w=50u l=1u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
XDEGN1 sourcec degn1 vss rhigh w=0.5u l=592u
XDEGN2 degn1 degn2 vss rhigh w=0.5u l=592u
XDEGN3 degn2 degn3 vss rhigh w=0.5u l=592u
XDEGN4 degn3 sourced vss rhigh w=0.5u l=592u

* sense current mirror onto cmc
* cmc is a high-impedance node, so any sink mismatch in the OTA is taken up by cmc and not by the output common mode.
XBALANCE balance balance vss vss sg13_hv_nmos w=20u l=10u ng=3 as=4.8p ad=4.8p ps=28.11u pd=28.11u
XMIRROR cmc balance vss vss sg13_hv_nmos w=20u l=10u ng=3 as=4.8p ad=4.8p ps=28.11u pd=28.11u

* loop compensation, common mode only
* Equal capacitors to both outputs cancel the differential signal at cmc and split the poles of the common-mode loop.
* They land on their own ports, millerp and millern, which the channel joins to outp and outn, so that the loop
* bench can keep them with the OTA on the driver side of its cut at the OTA outputs. With them on the load side of
* that cut the Miller loop is cut too, and the open loop shows two right-half-plane poles.
XCOMPP cmc millerp cap_cmim w=25.8u l=25.8u
XCOMPN cmc millern cap_cmim w=25.8u l=25.8u
.ends pemlin_cmfb
