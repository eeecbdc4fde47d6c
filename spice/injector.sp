.subckt injector ref_inj inj_en s0 s1 band0 band1 edge marker sel0 sel1 sel2 vreg vdd vss

* junctions from the layout rules: nfin fin pitches of 27 nm by the 34 nm gate spacing, perimeter less the gate edge

* replica chain
* quarter-size copies of ring_stage with the band capacitors, so each delay is the ring's stage delay
* the first copy takes the receiver's vdd-level edge directly, which only turns its pull-up off harder
Nq1_gate q1_supply vss vreg vreg pmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=3.92e-07 pdej=3.92e-07 $ quarter of the stage header
Nq1_hold q1 vss vss vss nmos_slvt l=20n nfin=9 asej=8.26e-15 adej=8.26e-15 psej=3.11e-07 pdej=3.11e-07 $ quarter of the hold device, for its drain load
Nq1_p q1 ref_inj q1_supply vreg pmos_slvt l=40n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07 $ quarter of the stage pull-up
Nq1_n q1 ref_inj vss vss nmos_slvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ quarter of the stage pull-down
Cq1_node q1 vss {1.85f*cap_scale} $ a quarter of the ring node less its own junctions
Cq1_band0 q1 q1_plate0 {0.75f*cap_scale}
Nq1_band0 q1_plate0 band0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ quarter of band0
Cq1_band1 q1 q1_plate1 {1.5f*cap_scale}
Nq1_band1 q1_plate1 band1 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ quarter of band1
* quarter of a tap buffer's input and its wire
Cq1_tap q1 vss {0.2f*cap_scale}

Nq2_gate q2_supply vss vreg vreg pmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=3.92e-07 pdej=3.92e-07
Nq2_hold q2 vss vss vss nmos_slvt l=20n nfin=9 asej=8.26e-15 adej=8.26e-15 psej=3.11e-07 pdej=3.11e-07
Nq2_p q2 q1 q2_supply vreg pmos_slvt l=40n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07
Nq2_n q2 q1 vss vss nmos_slvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Cq2_node q2 vss {1.85f*cap_scale}
Cq2_band0 q2 q2_plate0 {0.75f*cap_scale}
Nq2_band0 q2_plate0 band0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cq2_band1 q2 q2_plate1 {1.5f*cap_scale}
Nq2_band1 q2_plate1 band1 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Cq2_tap q2 vss {0.2f*cap_scale}

Nq3_gate q3_supply vss vreg vreg pmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=3.92e-07 pdej=3.92e-07
Nq3_hold q3 vss vss vss nmos_slvt l=20n nfin=9 asej=8.26e-15 adej=8.26e-15 psej=3.11e-07 pdej=3.11e-07
Nq3_p q3 q2 q3_supply vreg pmos_slvt l=40n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07
Nq3_n q3 q2 vss vss nmos_slvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Cq3_node q3 vss {1.85f*cap_scale}
Cq3_band0 q3 q3_plate0 {0.75f*cap_scale}
Nq3_band0 q3_plate0 band0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cq3_band1 q3 q3_plate1 {1.5f*cap_scale}
Nq3_band1 q3_plate1 band1 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Cq3_tap q3 vss {0.2f*cap_scale}

Nq4_gate q4_supply vss vreg vreg pmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=3.92e-07 pdej=3.92e-07
Nq4_hold q4 vss vss vss nmos_slvt l=20n nfin=9 asej=8.26e-15 adej=8.26e-15 psej=3.11e-07 pdej=3.11e-07
Nq4_p q4 q3 q4_supply vreg pmos_slvt l=40n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07
Nq4_n q4 q3 vss vss nmos_slvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Cq4_node q4 vss {1.85f*cap_scale}
Cq4_band0 q4 q4_plate0 {0.75f*cap_scale}
Nq4_band0 q4_plate0 band0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cq4_band1 q4 q4_plate1 {1.5f*cap_scale}
Nq4_band1 q4_plate1 band1 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Cq4_tap q4 vss {0.2f*cap_scale}

Nq5_gate q5_supply vss vreg vreg pmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=3.92e-07 pdej=3.92e-07
Nq5_hold q5 vss vss vss nmos_slvt l=20n nfin=9 asej=8.26e-15 adej=8.26e-15 psej=3.11e-07 pdej=3.11e-07
Nq5_p q5 q4 q5_supply vreg pmos_slvt l=40n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07
Nq5_n q5 q4 vss vss nmos_slvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
* mring's gates stand in for part of the node capacitor
Cq5_node q5 vss {1.1f*cap_scale} $ 1.5 fF less its own junctions
Cq5_band0 q5 q5_plate0 {0.75f*cap_scale}
Nq5_band0 q5_plate0 band0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cq5_band1 q5 q5_plate1 {1.5f*cap_scale}
Nq5_band1 q5_plate1 band1 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Cq5_tap q5 vss {0.2f*cap_scale}

Nq6_gate q6_supply vss vreg vreg pmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=3.92e-07 pdej=3.92e-07
Nq6_hold edge vss vss vss nmos_slvt l=20n nfin=9 asej=8.26e-15 adej=8.26e-15 psej=3.11e-07 pdej=3.11e-07
Nq6_p edge q5 q6_supply vreg pmos_slvt l=40n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07
Nq6_n edge q5 vss vss nmos_slvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Cq6_node edge vss {0.45f*cap_scale} $ as r34, with the junctions of the select pass gates in ring35
Cq6_band0 edge q6_plate0 {0.75f*cap_scale}
Nq6_band0 q6_plate0 band0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cq6_band1 edge q6_plate1 {1.5f*cap_scale}
Nq6_band1 q6_plate1 band1 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Cq6_tap edge vss {0.2f*cap_scale}

* marker, a copy of the stage that drives n0 at half size
* its ring branch takes a copy of n34 from q5, as n34 comes from n33, and its injection branch takes
* edge through a pass gate onto a node loaded as the branch gates, so it falls as n0 does at the null
Nmring_gate mring_supply vss vreg vreg pmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=3.92e-07 pdej=3.92e-07 $ quarter of stage 33, as q6 is of the replica r34
Nmring_hold mring vss vss vss nmos_slvt l=20n nfin=9 asej=8.26e-15 adej=8.26e-15 psej=3.11e-07 pdej=3.11e-07
Nmring_p mring q5 mring_supply vreg pmos_slvt l=40n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07
Nmring_n mring q5 vss vss nmos_slvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
* the marker's ring branch is two fins more than a quarter of n34's gates and dummy
Cmring_node mring vss {1.7f*cap_scale} $ 2.1 fF less its own junctions
Cmring_band0 mring mring_plate0 {0.75f*cap_scale}
Nmring_band0 mring_plate0 band0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cmring_band1 mring mring_plate1 {1.5f*cap_scale}
Nmring_band1 mring_plate1 band1 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Cmring_tap mring vss {0.2f*cap_scale}

Nmgate_n edge vreg mgate vss nmos_slvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ held on, 3 fins into 8 as the branch's 5 into 13
Nmgate_p edge vss mgate vreg pmos_slvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ held on

Nq7_gate q7_supply vss vreg vreg pmos_slvt l=20n nfin=24 asej=2.2e-14 adej=2.2e-14 psej=7.16e-07 pdej=7.16e-07 $ half of the stage header
Nq7_hold marker vss vss vss nmos_slvt l=20n nfin=18 asej=1.65e-14 adej=1.65e-14 psej=5.54e-07 pdej=5.54e-07 $ half of the hold device
Nq7_p marker mring q7_supply vreg pmos_slvt l=40n nfin=7 asej=6.43e-15 adej=6.43e-15 psej=2.57e-07 pdej=2.57e-07 $ half of the ring branch
Nq7_n marker mring vss vss nmos_slvt l=40n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07 $ half of the ring branch
Nq7_injp marker mgate q7_supply vreg pmos_slvt l=40n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07 $ half of every injection unit, each at the null's timing
Nq7_injn marker mgate vss vss nmos_slvt l=40n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ half of every injection unit
* half of n0's node, less the half tap buffer by which the detector's copy tap buffer is more
Cq7_node marker vss {3.45f*cap_scale} $ 4.2 fF less the marker junctions
Cq7_band0 marker q7_plate0 {1.5f*cap_scale}
Nq7_band0 q7_plate0 band0 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Cq7_band1 marker q7_plate1 {3f*cap_scale}
Nq7_band1 q7_plate1 band1 vss vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
* q8 and 0.7 fF in place of ten more gate fins make half of stage 0's gates
* an inverter as that load left the detector bench without an operating point at tt, -40 C
Cq7_load marker vss {0.7f*cap_scale}

Nq8_gate q8_supply vss vreg vreg pmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=3.92e-07 pdej=3.92e-07
Nq8_hold q8 vss vss vss nmos_slvt l=20n nfin=9 asej=8.26e-15 adej=8.26e-15 psej=3.11e-07 pdej=3.11e-07
Nq8_p q8 marker q8_supply vreg pmos_slvt l=40n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07
Nq8_n q8 marker vss vss nmos_slvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Cq8_node q8 vss {1.85f*cap_scale}
Cq8_band0 q8 q8_plate0 {0.75f*cap_scale}
Nq8_band0 q8_plate0 band0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cq8_band1 q8 q8_plate1 {1.5f*cap_scale}
Nq8_band1 q8_plate1 band1 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Cq8_tap q8 vss {0.2f*cap_scale}

Nq9_gate q9_supply vss vreg vreg pmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=3.92e-07 pdej=3.92e-07
Nq9_hold q9 vss vss vss nmos_slvt l=20n nfin=9 asej=8.26e-15 adej=8.26e-15 psej=3.11e-07 pdej=3.11e-07
Nq9_p q9 q8 q9_supply vreg pmos_slvt l=40n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07
Nq9_n q9 q8 vss vss nmos_slvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Cq9_node q9 vss {1.85f*cap_scale}
Cq9_band0 q9 q9_plate0 {0.75f*cap_scale}
Nq9_band0 q9_plate0 band0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cq9_band1 q9 q9_plate1 {1.5f*cap_scale}
Nq9_band1 q9_plate1 band1 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Cq9_tap q9 vss {0.2f*cap_scale}

Nq10_gate q10_supply vss vreg vreg pmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=3.92e-07 pdej=3.92e-07
Nq10_hold q10 vss vss vss nmos_slvt l=20n nfin=9 asej=8.26e-15 adej=8.26e-15 psej=3.11e-07 pdej=3.11e-07
Nq10_p q10 q9 q10_supply vreg pmos_slvt l=40n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07
Nq10_n q10 q9 vss vss nmos_slvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Cq10_node q10 vss {1.85f*cap_scale}
Cq10_band0 q10 q10_plate0 {0.75f*cap_scale}
Nq10_band0 q10_plate0 band0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cq10_band1 q10 q10_plate1 {1.5f*cap_scale}
Nq10_band1 q10_plate1 band1 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Cq10_tap q10 vss {0.2f*cap_scale}

* window, from the fall of q1 to the rise of q10, nine stage delays with the edge at the sixth
Nwin_p1 win_a q1 vreg vreg pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ nor2 series pair
Nwin_p2 win q10 win_a vreg pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ nor2 series pair
Nwin_n1 win q1 vss vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nwin_n2 win q10 vss vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07

* unit selects, a nand with the vdd-level enable and an inverter each
Nsel0_p1 sel0_n win vreg vreg pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nsel0_p2 sel0_n enable0 vreg vreg pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ vdd-level gate turns it off hard
Nsel0_n1 sel0_n win sel0_a vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nsel0_n2 sel0_a enable0 vss vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nsel0_p sel0 sel0_n vreg vreg pmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ drives the fixed unit pass gates
Nsel0_n sel0 sel0_n vss vss nmos_slvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07
Nsel1_p1 sel1_n win vreg vreg pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nsel1_p2 sel1_n enable1 vreg vreg pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ vdd-level gate turns it off hard
Nsel1_n1 sel1_n win sel1_a vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nsel1_n2 sel1_a enable1 vss vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nsel1_p sel1 sel1_n vreg vreg pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ drives one trim unit
Nsel1_n sel1 sel1_n vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsel2_p1 sel2_n win vreg vreg pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nsel2_p2 sel2_n enable2 vreg vreg pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ vdd-level gate turns it off hard
Nsel2_n1 sel2_n win sel2_a vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nsel2_n2 sel2_a enable2 vss vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nsel2_p sel2 sel2_n vreg vreg pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ drives one trim unit
Nsel2_n sel2 sel2_n vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* strength decode
Nenable0_p1 enable0_n inj_en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nenable0_n1 enable0_n inj_en vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nenable0_p enable0 enable0_n vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nenable0_n enable0 enable0_n vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nenable1_p1 enable1_n inj_en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nenable1_p2 enable1_n s0 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nenable1_n1 enable1_n inj_en enable1_a vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nenable1_n2 enable1_a s0 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nenable1_p enable1 enable1_n vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nenable1_n enable1 enable1_n vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nenable2_p1 enable2_n inj_en vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nenable2_p2 enable2_n s1 vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nenable2_n1 enable2_n inj_en enable2_a vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nenable2_n2 enable2_a s1 vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nenable2_p enable2 enable2_n vdd vdd pmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nenable2_n enable2 enable2_n vss vss nmos_rvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08

* wire loads
Cwire1 q1_supply vss {0.15f*wire_scale*cap_scale}
Cwire2 q1_plate0 vss {0.15f*wire_scale*cap_scale}
Cwire3 q1_plate1 vss {0.15f*wire_scale*cap_scale}
Cwire4 q2_supply vss {0.15f*wire_scale*cap_scale}
Cwire5 q2_plate0 vss {0.15f*wire_scale*cap_scale}
Cwire6 q2_plate1 vss {0.15f*wire_scale*cap_scale}
Cwire7 q3_supply vss {0.15f*wire_scale*cap_scale}
Cwire8 q3_plate0 vss {0.15f*wire_scale*cap_scale}
Cwire9 q3_plate1 vss {0.15f*wire_scale*cap_scale}
Cwire10 q4_supply vss {0.15f*wire_scale*cap_scale}
Cwire11 q4_plate0 vss {0.15f*wire_scale*cap_scale}
Cwire12 q4_plate1 vss {0.15f*wire_scale*cap_scale}
Cwire13 q5_supply vss {0.15f*wire_scale*cap_scale}
Cwire14 q5_plate0 vss {0.15f*wire_scale*cap_scale}
Cwire15 q5_plate1 vss {0.15f*wire_scale*cap_scale}
Cwire16 q6_supply vss {0.15f*wire_scale*cap_scale}
Cwire17 q6_plate0 vss {0.15f*wire_scale*cap_scale}
Cwire18 q6_plate1 vss {0.15f*wire_scale*cap_scale}
Cwire19 q7_supply vss {0.15f*wire_scale*cap_scale}
Cwire20 q7_plate0 vss {0.15f*wire_scale*cap_scale}
Cwire21 q7_plate1 vss {0.15f*wire_scale*cap_scale}
Cwire47 mring vss {0.15f*wire_scale*cap_scale}
Cwire48 mring_supply vss {0.15f*wire_scale*cap_scale}
Cwire49 mring_plate0 vss {0.15f*wire_scale*cap_scale}
Cwire50 mring_plate1 vss {0.15f*wire_scale*cap_scale}
Cwire51 mgate vss {0.15f*wire_scale*cap_scale}
Cwire22 q8_supply vss {0.15f*wire_scale*cap_scale}
Cwire23 q8_plate0 vss {0.15f*wire_scale*cap_scale}
Cwire24 q8_plate1 vss {0.15f*wire_scale*cap_scale}
Cwire25 q9_supply vss {0.15f*wire_scale*cap_scale}
Cwire26 q9_plate0 vss {0.15f*wire_scale*cap_scale}
Cwire27 q9_plate1 vss {0.15f*wire_scale*cap_scale}
Cwire28 q10_supply vss {0.15f*wire_scale*cap_scale}
Cwire29 q10_plate0 vss {0.15f*wire_scale*cap_scale}
Cwire30 q10_plate1 vss {0.15f*wire_scale*cap_scale}
Cwire31 win_a vss {0.15f*wire_scale*cap_scale}
Cwire32 win vss {0.15f*wire_scale*cap_scale}
Cwire33 sel0_n vss {0.15f*wire_scale*cap_scale}
Cwire34 sel0_a vss {0.15f*wire_scale*cap_scale}
Cwire35 sel1_n vss {0.15f*wire_scale*cap_scale}
Cwire36 sel1_a vss {0.15f*wire_scale*cap_scale}
Cwire37 sel2_n vss {0.15f*wire_scale*cap_scale}
Cwire38 sel2_a vss {0.15f*wire_scale*cap_scale}
Cwire39 enable0_n vss {0.15f*wire_scale*cap_scale}
Cwire40 enable0 vss {0.15f*wire_scale*cap_scale}
Cwire41 enable1_n vss {0.15f*wire_scale*cap_scale}
Cwire42 enable1_a vss {0.15f*wire_scale*cap_scale}
Cwire43 enable1 vss {0.15f*wire_scale*cap_scale}
Cwire44 enable2_n vss {0.15f*wire_scale*cap_scale}
Cwire45 enable2_a vss {0.15f*wire_scale*cap_scale}
Cwire46 enable2 vss {0.15f*wire_scale*cap_scale}
.ends
