.subckt ring35 band0 band1 ring_hold edge sel0 sel1 sel2
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 a33 a34
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34
+ vreg vss

* stages, every injection branch on its own stage input but in the stage driving n0
Xstage0 n0 n0 n0 n0 n1 band0 band1 vss vreg vss ring_stage
Xstage1 n1 n1 n1 n1 n2 band0 band1 vss vreg vss ring_stage
Xstage2 n2 n2 n2 n2 n3 band0 band1 vss vreg vss ring_stage
Xstage3 n3 n3 n3 n3 n4 band0 band1 vss vreg vss ring_stage
Xstage4 n4 n4 n4 n4 n5 band0 band1 vss vreg vss ring_stage
Xstage5 n5 n5 n5 n5 n6 band0 band1 vss vreg vss ring_stage
Xstage6 n6 n6 n6 n6 n7 band0 band1 vss vreg vss ring_stage
Xstage7 n7 n7 n7 n7 n8 band0 band1 vss vreg vss ring_stage
Xstage8 n8 n8 n8 n8 n9 band0 band1 vss vreg vss ring_stage
Xstage9 n9 n9 n9 n9 n10 band0 band1 vss vreg vss ring_stage
Xstage10 n10 n10 n10 n10 n11 band0 band1 vss vreg vss ring_stage
Xstage11 n11 n11 n11 n11 n12 band0 band1 vss vreg vss ring_stage
Xstage12 n12 n12 n12 n12 n13 band0 band1 vss vreg vss ring_stage
Xstage13 n13 n13 n13 n13 n14 band0 band1 vss vreg vss ring_stage
Xstage14 n14 n14 n14 n14 n15 band0 band1 vss vreg vss ring_stage
Xstage15 n15 n15 n15 n15 n16 band0 band1 vss vreg vss ring_stage
Xstage16 n16 n16 n16 n16 n17 band0 band1 vss vreg vss ring_stage
Xstage17 n17 n17 n17 n17 n18 band0 band1 vss vreg vss ring_stage
Xstage18 n18 n18 n18 n18 n19 band0 band1 vss vreg vss ring_stage
Xstage19 n19 n19 n19 n19 n20 band0 band1 vss vreg vss ring_stage
Xstage20 n20 n20 n20 n20 n21 band0 band1 vss vreg vss ring_stage
Xstage21 n21 n21 n21 n21 n22 band0 band1 vss vreg vss ring_stage
Xstage22 n22 n22 n22 n22 n23 band0 band1 vss vreg vss ring_stage
Xstage23 n23 n23 n23 n23 n24 band0 band1 vss vreg vss ring_stage
Xstage24 n24 n24 n24 n24 n25 band0 band1 vss vreg vss ring_stage
Xstage25 n25 n25 n25 n25 n26 band0 band1 vss vreg vss ring_stage
Xstage26 n26 n26 n26 n26 n27 band0 band1 vss vreg vss ring_stage
Xstage27 n27 n27 n27 n27 n28 band0 band1 vss vreg vss ring_stage
Xstage28 n28 n28 n28 n28 n29 band0 band1 vss vreg vss ring_stage
Xstage29 n29 n29 n29 n29 n30 band0 band1 vss vreg vss ring_stage
Xstage30 n30 n30 n30 n30 n31 band0 band1 vss vreg vss ring_stage
Xstage31 n31 n31 n31 n31 n32 band0 band1 vss vreg vss ring_stage
Xstage32 n32 n32 n32 n32 n33 band0 band1 vss vreg vss ring_stage
Xstage33 n33 n33 n33 n33 n34 band0 band1 vss vreg vss ring_stage
Xstage34 n34 gate0 gate1 gate2 n0 band0 band1 ring_hold vreg vss ring_stage

* junctions from the layout rules: nfin fin pitches of 27 nm by the 34 nm gate spacing, perimeter less the gate edge

* replica of stage 33 for the injection branch
* quarter size with its load, so its output follows n34 in every band
Nrep_gate rep_supply vss vreg vreg pmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=3.92e-07 pdej=3.92e-07 $ quarter of the stage header
Nrep_hold r34 vss vss vss nmos_slvt l=20n nfin=9 asej=8.26e-15 adej=8.26e-15 psej=3.11e-07 pdej=3.11e-07 $ quarter of the hold device, held off, for its drain load
Nrep_p r34 n33 rep_supply vreg pmos_slvt l=40n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07 $ quarter of the stage pull-up
Nrep_n r34 n33 vss vss nmos_slvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ quarter of the stage pull-down
Crep_node r34 vss {0.6f*cap_scale} $ 2.25 fF less the junctions on r34, and 0.9 fF for those that slow gate0
Crep_band0 r34 rep_plate0 {0.75f*cap_scale}
Nrep_band0 rep_plate0 band0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ quarter of band0
Crep_band1 r34 rep_plate1 {1.5f*cap_scale}
Nrep_band1 rep_plate1 band1 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ quarter of band1

* n34 carries a copy of the injection branch's gates, so its load never depends on the select
Ndummy_p dummy n34 vreg vreg pmos_slvt l=40n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07 $ as the injection branch pull-up
Ndummy_n dummy n34 vss vss nmos_slvt l=40n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07 $ as the injection branch pull-down

* select, each unit takes the replica or the injected edge and is never left floating
Nsel0_p sel0_n sel0 vreg vreg pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nsel0_n sel0_n sel0 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsel1_p sel1_n sel1 vreg vreg pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nsel1_n sel1_n sel1 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsel2_p sel2_n sel2 vreg vreg pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nsel2_n sel2_n sel2 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nring0_n r34 sel0_n gate0 vss nmos_slvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07 $ fixed unit, 13 gate fins
Nring0_p r34 sel0 gate0 vreg pmos_slvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07 $ fixed unit, 13 gate fins
Nedge0_n edge sel0 gate0 vss nmos_slvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07 $ as the ring side
Nedge0_p edge sel0_n gate0 vreg pmos_slvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07 $ as the ring side
Nring1_n r34 sel1_n gate1 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ first trim unit, one gate fin
Nring1_p r34 sel1 gate1 vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ first trim unit, one gate fin
Nedge1_n edge sel1 gate1 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ as the ring side
Nedge1_p edge sel1_n gate1 vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ as the ring side
Nring2_n r34 sel2_n gate2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ second trim unit, two gate fins
Nring2_p r34 sel2 gate2 vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ second trim unit, two gate fins
Nedge2_n edge sel2 gate2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ as the ring side
Nedge2_p edge sel2_n gate2 vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ as the ring side

* tap buffers
Xtap0 n0 a0 b0 vreg vss tap_buffer
Xtap1 n1 a1 b1 vreg vss tap_buffer
Xtap2 n2 a2 b2 vreg vss tap_buffer
Xtap3 n3 a3 b3 vreg vss tap_buffer
Xtap4 n4 a4 b4 vreg vss tap_buffer
Xtap5 n5 a5 b5 vreg vss tap_buffer
Xtap6 n6 a6 b6 vreg vss tap_buffer
Xtap7 n7 a7 b7 vreg vss tap_buffer
Xtap8 n8 a8 b8 vreg vss tap_buffer
Xtap9 n9 a9 b9 vreg vss tap_buffer
Xtap10 n10 a10 b10 vreg vss tap_buffer
Xtap11 n11 a11 b11 vreg vss tap_buffer
Xtap12 n12 a12 b12 vreg vss tap_buffer
Xtap13 n13 a13 b13 vreg vss tap_buffer
Xtap14 n14 a14 b14 vreg vss tap_buffer
Xtap15 n15 a15 b15 vreg vss tap_buffer
Xtap16 n16 a16 b16 vreg vss tap_buffer
Xtap17 n17 a17 b17 vreg vss tap_buffer
Xtap18 n18 a18 b18 vreg vss tap_buffer
Xtap19 n19 a19 b19 vreg vss tap_buffer
Xtap20 n20 a20 b20 vreg vss tap_buffer
Xtap21 n21 a21 b21 vreg vss tap_buffer
Xtap22 n22 a22 b22 vreg vss tap_buffer
Xtap23 n23 a23 b23 vreg vss tap_buffer
Xtap24 n24 a24 b24 vreg vss tap_buffer
Xtap25 n25 a25 b25 vreg vss tap_buffer
Xtap26 n26 a26 b26 vreg vss tap_buffer
Xtap27 n27 a27 b27 vreg vss tap_buffer
Xtap28 n28 a28 b28 vreg vss tap_buffer
Xtap29 n29 a29 b29 vreg vss tap_buffer
Xtap30 n30 a30 b30 vreg vss tap_buffer
Xtap31 n31 a31 b31 vreg vss tap_buffer
Xtap32 n32 a32 b32 vreg vss tap_buffer
Xtap33 n33 a33 b33 vreg vss tap_buffer
Xtap34 n34 a34 b34 vreg vss tap_buffer

* wire loads
Cwire0 n0 vss {0.15f*wire_scale*cap_scale}
Cwire1 n1 vss {0.15f*wire_scale*cap_scale}
Cwire2 n2 vss {0.15f*wire_scale*cap_scale}
Cwire3 n3 vss {0.15f*wire_scale*cap_scale}
Cwire4 n4 vss {0.15f*wire_scale*cap_scale}
Cwire5 n5 vss {0.15f*wire_scale*cap_scale}
Cwire6 n6 vss {0.15f*wire_scale*cap_scale}
Cwire7 n7 vss {0.15f*wire_scale*cap_scale}
Cwire8 n8 vss {0.15f*wire_scale*cap_scale}
Cwire9 n9 vss {0.15f*wire_scale*cap_scale}
Cwire10 n10 vss {0.15f*wire_scale*cap_scale}
Cwire11 n11 vss {0.15f*wire_scale*cap_scale}
Cwire12 n12 vss {0.15f*wire_scale*cap_scale}
Cwire13 n13 vss {0.15f*wire_scale*cap_scale}
Cwire14 n14 vss {0.15f*wire_scale*cap_scale}
Cwire15 n15 vss {0.15f*wire_scale*cap_scale}
Cwire16 n16 vss {0.15f*wire_scale*cap_scale}
Cwire17 n17 vss {0.15f*wire_scale*cap_scale}
Cwire18 n18 vss {0.15f*wire_scale*cap_scale}
Cwire19 n19 vss {0.15f*wire_scale*cap_scale}
Cwire20 n20 vss {0.15f*wire_scale*cap_scale}
Cwire21 n21 vss {0.15f*wire_scale*cap_scale}
Cwire22 n22 vss {0.15f*wire_scale*cap_scale}
Cwire23 n23 vss {0.15f*wire_scale*cap_scale}
Cwire24 n24 vss {0.15f*wire_scale*cap_scale}
Cwire25 n25 vss {0.15f*wire_scale*cap_scale}
Cwire26 n26 vss {0.15f*wire_scale*cap_scale}
Cwire27 n27 vss {0.15f*wire_scale*cap_scale}
Cwire28 n28 vss {0.15f*wire_scale*cap_scale}
Cwire29 n29 vss {0.15f*wire_scale*cap_scale}
Cwire30 n30 vss {0.15f*wire_scale*cap_scale}
Cwire31 n31 vss {0.15f*wire_scale*cap_scale}
Cwire32 n32 vss {0.15f*wire_scale*cap_scale}
Cwire33 n33 vss {0.15f*wire_scale*cap_scale}
Cwire34 n34 vss {0.15f*wire_scale*cap_scale}
Cwire35 r34 vss {0.15f*wire_scale*cap_scale}
Cwire36 rep_supply vss {0.15f*wire_scale*cap_scale}
Cwire37 rep_plate0 vss {0.15f*wire_scale*cap_scale}
Cwire38 rep_plate1 vss {0.15f*wire_scale*cap_scale}
Cwire39 dummy vss {0.15f*wire_scale*cap_scale}
Cwire40 sel0_n vss {0.15f*wire_scale*cap_scale}
Cwire41 sel1_n vss {0.15f*wire_scale*cap_scale}
Cwire42 sel2_n vss {0.15f*wire_scale*cap_scale}
Cwire43 gate0 vss {0.15f*wire_scale*cap_scale}
Cwire44 gate1 vss {0.15f*wire_scale*cap_scale}
Cwire45 gate2 vss {0.15f*wire_scale*cap_scale}
.ends
