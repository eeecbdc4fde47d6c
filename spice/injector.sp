.subckt injector ref_inj inj_en s0 s1 band0 band1 up_n dn1 dn2 dn3 mark vreg vdd vss

* reference into the vreg domain
Nin1p ref_n ref_inj vreg vreg pmos_slvt l=20n nfin=3 $ small load on the receiver
Nin1n ref_n ref_inj vss vss nmos_slvt l=20n nfin=2 $ small load on the receiver
Nin2p x ref_n vreg vreg pmos_slvt l=20n nfin=3 $ drives the chain head and the hold gate
Nin2n x ref_n vss vss nmos_slvt l=20n nfin=2 $ drives the chain head and the hold gate

* delay chain
* each cell is slowed by its capacitor to about two thirds of a ring stage, on the same supply
Nd1p d1 x vreg vreg pmos_slvt l=40n nfin=3 $ long channel to follow the ring stage
Nd1n d1 x vss vss nmos_slvt l=40n nfin=2 $ long channel to follow the ring stage
Nd2p d2 d1 vreg vreg pmos_slvt l=40n nfin=3 $ long channel to follow the ring stage
Nd2n d2 d1 vss vss nmos_slvt l=40n nfin=2 $ long channel to follow the ring stage
Nd3p d3 d2 vreg vreg pmos_slvt l=40n nfin=3 $ long channel to follow the ring stage
Nd3n d3 d2 vss vss nmos_slvt l=40n nfin=2 $ long channel to follow the ring stage
Nd4p d4 d3 vreg vreg pmos_slvt l=40n nfin=3 $ long channel to follow the ring stage
Nd4n d4 d3 vss vss nmos_slvt l=40n nfin=2 $ long channel to follow the ring stage
Nd5p d5 d4 vreg vreg pmos_slvt l=40n nfin=3 $ long channel to follow the ring stage
Nd5n d5 d4 vss vss nmos_slvt l=40n nfin=2 $ long channel to follow the ring stage
Nd6p d6 d5 vreg vreg pmos_slvt l=40n nfin=3 $ long channel to follow the ring stage
Nd6n d6 d5 vss vss nmos_slvt l=40n nfin=2 $ long channel to follow the ring stage
Nd7p d7 d6 vreg vreg pmos_slvt l=40n nfin=3 $ long channel to follow the ring stage
Nd7n d7 d6 vss vss nmos_slvt l=40n nfin=2 $ long channel to follow the ring stage
Nd8p d8 d7 vreg vreg pmos_slvt l=40n nfin=3 $ long channel to follow the ring stage
Nd8n d8 d7 vss vss nmos_slvt l=40n nfin=2 $ long channel to follow the ring stage
Cdelay1 d1 vss {1f*cap_scale}
Cdelay2 d2 vss {1f*cap_scale}
Cdelay3 d3 vss {1f*cap_scale}
Cdelay4 d4 vss {1f*cap_scale}
Cdelay5 d5 vss {1f*cap_scale}
Cdelay6 d6 vss {1f*cap_scale}
Cdelay7 d7 vss {1f*cap_scale}
Cdelay8 d8 vss {1f*cap_scale}

* hold pulse, from the reference edge to the end of the fifth cell
Nholdp1 up_n x vreg vreg pmos_slvt l=20n nfin=2 $ nand3, drives the eight-fin hold device
Nholdp2 up_n d5 vreg vreg pmos_slvt l=20n nfin=2 $ nand3
Nholdp3 up_n inj_en vreg vreg pmos_slvt l=20n nfin=2 $ nand3, enable is vdd level so it turns off hard
Nholdn1 up_n x hold_a vss nmos_slvt l=20n nfin=4 $ series stack of three
Nholdn2 hold_a d5 hold_b vss nmos_slvt l=20n nfin=4 $ series stack of three
Nholdn3 hold_b inj_en vss vss nmos_slvt l=20n nfin=4 $ series stack of three

* pull-down window, from the end of the fifth cell to the end of the eighth
Nwindowp1 window_a d5 vreg vreg pmos_slvt l=20n nfin=4 $ nor2 series pair
Nwindowp2 window d8 window_a vreg pmos_slvt l=20n nfin=4 $ nor2 series pair
Nwindown1 window d5 vss vss nmos_slvt l=20n nfin=2 $ nor2
Nwindown2 window d8 vss vss nmos_slvt l=20n nfin=2 $ nor2

* finger drivers
Nfinger1p1 dn1_n window vreg vreg pmos_slvt l=20n nfin=2 $ nand3
Nfinger1p2 dn1_n inj_en vreg vreg pmos_slvt l=20n nfin=2 $ nand3
Nfinger1p3 dn1_n enable1 vreg vreg pmos_slvt l=20n nfin=2 $ nand3
Nfinger1n1 dn1_n window finger1_a vss nmos_slvt l=20n nfin=4 $ series stack of three
Nfinger1n2 finger1_a inj_en finger1_b vss nmos_slvt l=20n nfin=4 $ series stack of three
Nfinger1n3 finger1_b enable1 vss vss nmos_slvt l=20n nfin=4 $ series stack of three
Nfinger1p dn1 dn1_n vreg vreg pmos_slvt l=20n nfin=3 $ edge under 15 ps on the finger gates
Nfinger1n dn1 dn1_n vss vss nmos_slvt l=20n nfin=2 $ edge under 15 ps on the finger gates
Nfinger2p1 dn2_n window vreg vreg pmos_slvt l=20n nfin=2 $ nand3
Nfinger2p2 dn2_n inj_en vreg vreg pmos_slvt l=20n nfin=2 $ nand3
Nfinger2p3 dn2_n enable2 vreg vreg pmos_slvt l=20n nfin=2 $ nand3
Nfinger2n1 dn2_n window finger2_a vss nmos_slvt l=20n nfin=4 $ series stack of three
Nfinger2n2 finger2_a inj_en finger2_b vss nmos_slvt l=20n nfin=4 $ series stack of three
Nfinger2n3 finger2_b enable2 vss vss nmos_slvt l=20n nfin=4 $ series stack of three
Nfinger2p dn2 dn2_n vreg vreg pmos_slvt l=20n nfin=3 $ edge under 15 ps on the finger gates
Nfinger2n dn2 dn2_n vss vss nmos_slvt l=20n nfin=2 $ edge under 15 ps on the finger gates
Nfinger3p1 dn3_n window vreg vreg pmos_slvt l=20n nfin=2 $ nand3
Nfinger3p2 dn3_n inj_en vreg vreg pmos_slvt l=20n nfin=2 $ nand3
Nfinger3p3 dn3_n enable3 vreg vreg pmos_slvt l=20n nfin=2 $ nand3
Nfinger3n1 dn3_n window finger3_a vss nmos_slvt l=20n nfin=4 $ series stack of three
Nfinger3n2 finger3_a inj_en finger3_b vss nmos_slvt l=20n nfin=4 $ series stack of three
Nfinger3n3 finger3_b enable3 vss vss nmos_slvt l=20n nfin=4 $ series stack of three
Nfinger3p dn3 dn3_n vreg vreg pmos_slvt l=20n nfin=6 $ edge under 15 ps on the finger gates
Nfinger3n dn3 dn3_n vss vss nmos_slvt l=20n nfin=4 $ edge under 15 ps on the finger gates

* mark, a copy of the finger path with its side inputs tied on
* it starts from the first cell, four cells ahead of the window, because the detector's strobe replica
* (ring stage, tap buffer, shifter, divider, pulse and trim) takes about that long to reach the null
Nmarkp1 mark_a d1 vreg vreg pmos_slvt l=20n nfin=4 $ as the window nor2
Nmarkp2 mark_w vss mark_a vreg pmos_slvt l=20n nfin=4 $ as the window nor2
Nmarkn1 mark_w d1 vss vss nmos_slvt l=20n nfin=2 $ as the window nor2
Nmarkn2 mark_w vss vss vss nmos_slvt l=20n nfin=2 $ as the window nor2, held off
Nmarkp3 mark_n mark_w vreg vreg pmos_slvt l=20n nfin=2 $ as the finger nand3
Nmarkp4 mark_n vdd vreg vreg pmos_slvt l=20n nfin=2 $ as the finger nand3, held off
Nmarkp5 mark_n vdd vreg vreg pmos_slvt l=20n nfin=2 $ as the finger nand3, held off
Nmarkn3 mark_n mark_w mark_b vss nmos_slvt l=20n nfin=4 $ as the finger nand3
Nmarkn4 mark_b vdd mark_c vss nmos_slvt l=20n nfin=4 $ as the finger nand3
Nmarkn5 mark_c vdd vss vss nmos_slvt l=20n nfin=4 $ as the finger nand3
Nmarkp mark mark_n vreg vreg pmos_slvt l=20n nfin=3 $ as the one-unit finger driver
Nmarkn mark mark_n vss vss nmos_slvt l=20n nfin=2 $ as the one-unit finger driver

* strength decode, one to four units for s1 s0 from 00 to 11
Ns0invp s0_n s0 vdd vdd pmos_rvt l=20n nfin=1 $ static logic, minimum
Ns0invn s0_n s0 vss vss nmos_rvt l=20n nfin=1 $ static logic, minimum
Ns1invp s1_n s1 vdd vdd pmos_rvt l=20n nfin=1 $ static logic, minimum
Ns1invn s1_n s1 vss vss nmos_rvt l=20n nfin=1 $ static logic, minimum
Nenable1p1 enable1 s1_n vdd vdd pmos_rvt l=20n nfin=1 $ static logic, minimum
Nenable1p2 enable1 s0 vdd vdd pmos_rvt l=20n nfin=1 $ static logic, minimum
Nenable1n1 enable1 s1_n enable1_a vss nmos_rvt l=20n nfin=1 $ static logic, minimum
Nenable1n2 enable1_a s0 vss vss nmos_rvt l=20n nfin=1 $ static logic, minimum
Nenable2np1 enable2_n s1 vdd vdd pmos_rvt l=20n nfin=1 $ static logic, minimum
Nenable2np2 enable2_n s0 vdd vdd pmos_rvt l=20n nfin=1 $ static logic, minimum
Nenable2nn1 enable2_n s1 enable2_a vss nmos_rvt l=20n nfin=1 $ static logic, minimum
Nenable2nn2 enable2_a s0 vss vss nmos_rvt l=20n nfin=1 $ static logic, minimum
Nenable2p enable2 enable2_n vdd vdd pmos_rvt l=20n nfin=1 $ static logic, minimum
Nenable2n enable2 enable2_n vss vss nmos_rvt l=20n nfin=1 $ static logic, minimum
Nenable3p1 enable3 s1_n vdd vdd pmos_rvt l=20n nfin=1 $ static logic, minimum
Nenable3p2 enable3 s0_n vdd vdd pmos_rvt l=20n nfin=1 $ static logic, minimum
Nenable3n1 enable3 s1_n enable3_a vss nmos_rvt l=20n nfin=1 $ static logic, minimum
Nenable3n2 enable3_a s0_n vss vss nmos_rvt l=20n nfin=1 $ static logic, minimum

* wire loads
Cwire1 ref_n vss {0.15f*wire_scale*cap_scale}
Cwire2 x vss {0.15f*wire_scale*cap_scale}
Cwire3 d1 vss {0.15f*wire_scale*cap_scale}
Cwire4 d2 vss {0.15f*wire_scale*cap_scale}
Cwire5 d3 vss {0.15f*wire_scale*cap_scale}
Cwire6 d4 vss {0.15f*wire_scale*cap_scale}
Cwire7 d5 vss {0.15f*wire_scale*cap_scale}
Cwire8 d6 vss {0.15f*wire_scale*cap_scale}
Cwire9 d7 vss {0.15f*wire_scale*cap_scale}
Cwire10 d8 vss {0.15f*wire_scale*cap_scale}
Cwire11 hold_a vss {0.15f*wire_scale*cap_scale}
Cwire12 hold_b vss {0.15f*wire_scale*cap_scale}
Cwire13 window_a vss {0.15f*wire_scale*cap_scale}
Cwire14 window vss {0.15f*wire_scale*cap_scale}
Cwire15 dn1_n vss {0.15f*wire_scale*cap_scale}
Cwire16 finger1_a vss {0.15f*wire_scale*cap_scale}
Cwire17 finger1_b vss {0.15f*wire_scale*cap_scale}
Cwire18 dn2_n vss {0.15f*wire_scale*cap_scale}
Cwire19 finger2_a vss {0.15f*wire_scale*cap_scale}
Cwire20 finger2_b vss {0.15f*wire_scale*cap_scale}
Cwire21 dn3_n vss {0.15f*wire_scale*cap_scale}
Cwire22 finger3_a vss {0.15f*wire_scale*cap_scale}
Cwire23 finger3_b vss {0.15f*wire_scale*cap_scale}
Cwire24 mark_a vss {0.15f*wire_scale*cap_scale}
Cwire25 mark_w vss {0.15f*wire_scale*cap_scale}
Cwire26 mark_n vss {0.15f*wire_scale*cap_scale}
Cwire27 mark_b vss {0.15f*wire_scale*cap_scale}
Cwire28 mark_c vss {0.15f*wire_scale*cap_scale}
Cwire29 s0_n vss {0.15f*wire_scale*cap_scale}
Cwire30 s1_n vss {0.15f*wire_scale*cap_scale}
Cwire31 enable1 vss {0.15f*wire_scale*cap_scale}
Cwire32 enable1_a vss {0.15f*wire_scale*cap_scale}
Cwire33 enable2_n vss {0.15f*wire_scale*cap_scale}
Cwire34 enable2_a vss {0.15f*wire_scale*cap_scale}
Cwire35 enable2 vss {0.15f*wire_scale*cap_scale}
Cwire36 enable3 vss {0.15f*wire_scale*cap_scale}
Cwire37 enable3_a vss {0.15f*wire_scale*cap_scale}
.ends
