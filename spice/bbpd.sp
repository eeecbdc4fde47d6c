.subckt bbpd shifted divider_clock div mark ref_clk trim0 trim1 trim2 band0 band1 early vreg vdd vss

* divider clock
* tspc_div2 toggles on a rising clock, so the shifted tap is inverted to count the falling edges of n0
Np1 divider_clock shifted vdd vdd pmos_lvt l=20n nfin=1
Nn1 divider_clock shifted vss vss nmos_lvt l=20n nfin=1

* strobe replica
* mark rises where stage 34 would drive n0 low, so the replica stage falls as n0 does
Xreplica_stage mark replica_node band0 band1 vss vreg vss vss vss vreg vss ring_stage
Np2 vreg replica_node vreg vreg pmos_slvt l=40n nfin=24 $ gate load of the next ring stage
Nn2 vss replica_node vss vss nmos_slvt l=40n nfin=16 $ gate load of the next ring stage
Xreplica_tap replica_node replica_a replica_b vreg vss tap_buffer
Xreplica_shift replica_a replica_shifted vreg vdd vss level_shift
Np3 replica_clock replica_shifted vdd vdd pmos_lvt l=20n nfin=1
Nn3 replica_clock replica_shifted vss vss nmos_lvt l=20n nfin=1
Xreplica_divider replica_clock replica_q replica_qb vdd vss tspc_div2
Ccombiner replica_a vss {1f*cap_scale}

* edge to pulse, main strobe
Rpw1 replica_q pw1 {20k*res_scale}
Cpw1 pw1 vss {3f*cap_scale}
Np4 pw1b pw1 vdd vdd pmos_lvt l=20n nfin=1 $ squares the rc ramp
Nn4 pw1b pw1 vss vss nmos_lvt l=20n nfin=1 $ squares the rc ramp
Np5 pw1d pw1b vdd vdd pmos_lvt l=20n nfin=1 $ delayed copy of replica_q
Nn5 pw1d pw1b vss vss nmos_lvt l=20n nfin=1 $ delayed copy of replica_q
Np6 replica_true vss replica_q vdd pmos_lvt l=20n nfin=1 $ pass gate as long as the divider's own complement inverter
Nn6 replica_true vdd replica_q vss nmos_lvt l=20n nfin=1 $ pass gate as long as the divider's own complement inverter
Xedge1 replica_true pw1d replica_qb pw1b pulse1 vdd vss bbpd_xor

* strobe trim
Np7 tn pulse1 vdd vdd pmos_lvt l=20n nfin=1 $ weak on purpose, sets the trim step with the switched caps
Nn7 tn pulse1 vss vss nmos_lvt l=20n nfin=1 $ weak on purpose, sets the trim step with the switched caps
* the switches sit on the top plate, so an open switch leaves its capacitor isolated whatever tn does
Nsw0 tn trim0 ts0 vss nmos_lvt l=20n nfin=1 $ switch, small against its capacitor
Nsw1 tn trim1 ts1 vss nmos_lvt l=20n nfin=2 $ switch, scaled with its capacitor
Nsw2 tn trim2 ts2 vss nmos_lvt l=20n nfin=4 $ switch, scaled with its capacitor
Ctrim0 ts0 vss {0.4f*cap_scale}
Ctrim1 ts1 vss {0.8f*cap_scale}
Ctrim2 ts2 vss {1.6f*cap_scale}
* bleeders give the isolated plates a dc level, without them the operating point does not converge
Rbleed0 ts0 vss {10meg*res_scale}
Rbleed1 ts1 vss {10meg*res_scale}
Rbleed2 ts2 vss {10meg*res_scale}
Np8 strobe tn vdd vdd pmos_lvt l=20n nfin=2 $ drives the sense amplifier clock
Nn8 strobe tn vss vss nmos_lvt l=20n nfin=2 $ drives the sense amplifier clock

* late copy for the second sample
* four rc sections put the second sample near mid-way between div edges at 560 MHz
Rlate1 replica_q lt1 {45k*res_scale}
Clate1 lt1 vss {5f*cap_scale}
Np9 lt1b lt1 vdd vdd pmos_lvt l=20n nfin=1 $ delay section
Nn9 lt1b lt1 vss vss nmos_lvt l=20n nfin=1 $ delay section
Rlate2 lt1b lt2 {45k*res_scale}
Clate2 lt2 vss {5f*cap_scale}
Np10 lt2b lt2 vdd vdd pmos_lvt l=20n nfin=1 $ delay section
Nn10 lt2b lt2 vss vss nmos_lvt l=20n nfin=1 $ delay section
Rlate3 lt2b lt3 {45k*res_scale}
Clate3 lt3 vss {5f*cap_scale}
Np11 lt3b lt3 vdd vdd pmos_lvt l=20n nfin=1 $ delay section
Nn11 lt3b lt3 vss vss nmos_lvt l=20n nfin=1 $ delay section
Rlate4 lt3b lt4 {45k*res_scale}
Clate4 lt4 vss {5f*cap_scale}
Np12 late_b lt4 vdd vdd pmos_lvt l=20n nfin=1 $ delay section
Nn12 late_b lt4 vss vss nmos_lvt l=20n nfin=1 $ delay section
Np13 late late_b vdd vdd pmos_lvt l=20n nfin=1 $ complement for the edge detector
Nn13 late late_b vss vss nmos_lvt l=20n nfin=1 $ complement for the edge detector

* edge to pulse, second strobe
Rpw2 late pw2 {20k*res_scale}
Cpw2 pw2 vss {3f*cap_scale}
Np14 pw2b pw2 vdd vdd pmos_lvt l=20n nfin=1 $ squares the rc ramp
Nn14 pw2b pw2 vss vss nmos_lvt l=20n nfin=1 $ squares the rc ramp
Np15 pw2d pw2b vdd vdd pmos_lvt l=20n nfin=1 $ delayed copy of late
Nn15 pw2d pw2b vss vss nmos_lvt l=20n nfin=1 $ delayed copy of late
Xedge2 late pw2d late_b pw2b pulse2 vdd vss bbpd_xor
* the second strobe is slowed like the first, since a fast clock edge kicks the sense amplifier nodes above vdd
Np16 tn2 pulse2 vdd vdd pmos_lvt l=20n nfin=1
Nn16 tn2 pulse2 vss vss nmos_lvt l=20n nfin=1
Cslow tn2 vss {1.6f*cap_scale}
Np17 strobe2 tn2 vdd vdd pmos_lvt l=20n nfin=1
Nn17 strobe2 tn2 vss vss nmos_lvt l=20n nfin=1

* sampler inputs
* the buffer inverts, so the slow rise of the divider output meets a fast fall here and the two edges of div take equal time
* the pass gate stands in for an inverter delay, so both sampler inputs switch together and their mean stays near half supply
Np18 div_n div vdd vdd pmos_lvt l=20n nfin=3
Nn18 div_n div vss vss nmos_lvt l=20n nfin=2
Np20 sample_n vss div_n vdd pmos_lvt l=20n nfin=2
Nn20 sample_n vdd div_n vss nmos_lvt l=20n nfin=2
Np21 sample_p div_n vdd vdd pmos_lvt l=20n nfin=2
Nn21 sample_p div_n vss vss nmos_lvt l=20n nfin=2

* samplers and latches
Xsense1 sample_p sample_n strobe out1p out1n vdd vss bbpd_strongarm
Xsense2 sample_p sample_n strobe2 out2p out2n vdd vss bbpd_strongarm
Xlatch1 out1n out1p first first_b vdd vss bbpd_sr
Xlatch2 out2n out2p second second_b vdd vss bbpd_sr

* decision and retiming
* equal samples mean the div edge had passed before the main strobe
Xsame first second first_b second_b differ vdd vss bbpd_xor
Np19 decision differ vdd vdd pmos_lvt l=20n nfin=1 $ xnor output
Nn19 decision differ vss vss nmos_lvt l=20n nfin=1 $ xnor output
Xretime decision ref_clk early vdd vss sample_flop

* wire loads
Cw1 divider_clock vss {0.15f*wire_scale*cap_scale}
Cw2 replica_node vss {0.15f*wire_scale*cap_scale}
Cw3 replica_a vss {0.5f*wire_scale*cap_scale}
Cw4 replica_b vss {0.5f*wire_scale*cap_scale}
Cw5 replica_shifted vss {0.15f*wire_scale*cap_scale}
Cw6 replica_clock vss {0.15f*wire_scale*cap_scale}
Cw7 replica_q vss {0.15f*wire_scale*cap_scale}
Cw8 replica_qb vss {0.15f*wire_scale*cap_scale}
Cw9 replica_true vss {0.15f*wire_scale*cap_scale}
Cw10 pw1 vss {0.15f*wire_scale*cap_scale}
Cw11 pw1b vss {0.15f*wire_scale*cap_scale}
Cw12 pw1d vss {0.15f*wire_scale*cap_scale}
Cw13 pulse1 vss {0.15f*wire_scale*cap_scale}
Cw14 tn vss {0.15f*wire_scale*cap_scale}
Cw15 strobe vss {0.15f*wire_scale*cap_scale}
Cw16 lt1b vss {0.15f*wire_scale*cap_scale}
Cw17 lt2b vss {0.15f*wire_scale*cap_scale}
Cw18 lt3b vss {0.15f*wire_scale*cap_scale}
Cw19 late_b vss {0.15f*wire_scale*cap_scale}
Cw20 late vss {0.15f*wire_scale*cap_scale}
Cw21 pw2 vss {0.15f*wire_scale*cap_scale}
Cw22 pw2b vss {0.15f*wire_scale*cap_scale}
Cw23 pw2d vss {0.15f*wire_scale*cap_scale}
Cw24 pulse2 vss {0.15f*wire_scale*cap_scale}
Cw25 tn2 vss {0.15f*wire_scale*cap_scale}
Cw26 strobe2 vss {0.15f*wire_scale*cap_scale}
Cw27 div_n vss {0.15f*wire_scale*cap_scale}
Cw38 sample_p vss {0.15f*wire_scale*cap_scale}
Cw39 sample_n vss {0.15f*wire_scale*cap_scale}
Cw28 out1p vss {0.15f*wire_scale*cap_scale}
Cw29 out1n vss {0.15f*wire_scale*cap_scale}
Cw30 out2p vss {0.15f*wire_scale*cap_scale}
Cw31 out2n vss {0.15f*wire_scale*cap_scale}
Cw32 first vss {0.15f*wire_scale*cap_scale}
Cw33 first_b vss {0.15f*wire_scale*cap_scale}
Cw34 second vss {0.15f*wire_scale*cap_scale}
Cw35 second_b vss {0.15f*wire_scale*cap_scale}
Cw36 differ vss {0.15f*wire_scale*cap_scale}
Cw37 decision vss {0.15f*wire_scale*cap_scale}
.ends bbpd

.subckt bbpd_xor a b ab bb y vdd vss
Np1 y1 a vdd vdd pmos_lvt l=20n nfin=1 $ aoi22 pull-up
Np2 y1 b vdd vdd pmos_lvt l=20n nfin=1 $ aoi22 pull-up
Np3 y ab y1 vdd pmos_lvt l=20n nfin=1 $ aoi22 pull-up
Np4 y bb y1 vdd pmos_lvt l=20n nfin=1 $ aoi22 pull-up
Nn1 y a x1 vss nmos_lvt l=20n nfin=1 $ aoi22 pull-down
Nn2 x1 b vss vss nmos_lvt l=20n nfin=1 $ aoi22 pull-down
Nn3 y ab x2 vss nmos_lvt l=20n nfin=1 $ aoi22 pull-down
Nn4 x2 bb vss vss nmos_lvt l=20n nfin=1 $ aoi22 pull-down
Cw1 y1 vss {0.15f*wire_scale*cap_scale}
Cw2 x1 vss {0.15f*wire_scale*cap_scale}
Cw3 x2 vss {0.15f*wire_scale*cap_scale}
.ends bbpd_xor

.subckt bbpd_strongarm inp inn clk outp outn vdd vss
Ntail tail clk vss vss nmos_lvt l=20n nfin=4 $ tail, fast evaluation
Nin1 xp inp tail vss nmos_lvt l=20n nfin=4 $ input pair, four fins for offset
Nin2 xn inn tail vss nmos_lvt l=20n nfin=4 $ input pair, four fins for offset
Nlat1 outn outp xp vss nmos_lvt l=20n nfin=2 $ cross-coupled nmos
Nlat2 outp outn xn vss nmos_lvt l=20n nfin=2 $ cross-coupled nmos
Nplat1 outn outp vdd vdd pmos_lvt l=20n nfin=2 $ cross-coupled pmos
Nplat2 outp outn vdd vdd pmos_lvt l=20n nfin=2 $ cross-coupled pmos
Npre1 outn clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge
Npre2 outp clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge
Npre3 xp clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, clears the internal nodes
Npre4 xn clk vdd vdd pmos_lvt l=20n nfin=1 $ precharge, clears the internal nodes
Cw1 tail vss {0.15f*wire_scale*cap_scale}
Cw2 xp vss {0.15f*wire_scale*cap_scale}
Cw3 xn vss {0.15f*wire_scale*cap_scale}
.ends bbpd_strongarm

.subckt bbpd_sr setn resetn q qb vdd vss
Np1 q setn vdd vdd pmos_lvt l=20n nfin=1 $ nand latch
Np2 q qb vdd vdd pmos_lvt l=20n nfin=1 $ nand latch
Nn1 q setn x1 vss nmos_lvt l=20n nfin=2 $ nand latch, stacked
Nn2 x1 qb vss vss nmos_lvt l=20n nfin=2 $ nand latch, stacked
Np3 qb resetn vdd vdd pmos_lvt l=20n nfin=1 $ nand latch
Np4 qb q vdd vdd pmos_lvt l=20n nfin=1 $ nand latch
Nn3 qb resetn x2 vss nmos_lvt l=20n nfin=2 $ nand latch, stacked
Nn4 x2 q vss vss nmos_lvt l=20n nfin=2 $ nand latch, stacked
Cw1 x1 vss {0.15f*wire_scale*cap_scale}
Cw2 x2 vss {0.15f*wire_scale*cap_scale}
.ends bbpd_sr
