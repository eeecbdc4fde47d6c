.subckt bbpd div mark ref_clk trim0 trim1 trim2 early vreg vdd vss

* strobe replica
* the real tap buffer, level shifter and divider are instanced so the strobe tracks the div path over corners
Xrep_buf mark rep_a rep_b vreg vss tap_buffer
Xrep_shift rep_a rep_clk vreg vdd vss level_shift
Xrep_div rep_clk rep_q rep_qb vdd vss tspc_div2

* edge to pulse, main strobe
Rpw1 rep_q pw1 {20k*res_scale}
Cpw1 pw1 vss {3f*cap_scale}
Np1 pw1b pw1 vdd vdd pmos_lvt l=20n nfin=1 $ squares the rc ramp
Nn1 pw1b pw1 vss vss nmos_lvt l=20n nfin=1 $ squares the rc ramp
Np2 pw1d pw1b vdd vdd pmos_lvt l=20n nfin=1 $ delayed copy of rep_q
Nn2 pw1d pw1b vss vss nmos_lvt l=20n nfin=1 $ delayed copy of rep_q
Xedge1 rep_q pw1d rep_qb pw1b pulse1 vdd vss bbpd_xor

* strobe trim
Np3 tn pulse1 vdd vdd pmos_lvt l=20n nfin=1 $ weak on purpose, sets the trim step with the switched caps
Nn3 tn pulse1 vss vss nmos_lvt l=20n nfin=1 $ weak on purpose, sets the trim step with the switched caps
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
Np4 strobe tn vdd vdd pmos_lvt l=20n nfin=4 $ drives the sense amplifier clock
Nn4 strobe tn vss vss nmos_lvt l=20n nfin=4 $ drives the sense amplifier clock

* late copy for the second sample
* four rc sections put the second sample near mid-way between div edges at 560 MHz
Rlate1 rep_q lt1 {45k*res_scale}
Clate1 lt1 vss {5f*cap_scale}
Np5 lt1b lt1 vdd vdd pmos_lvt l=20n nfin=1 $ delay section
Nn5 lt1b lt1 vss vss nmos_lvt l=20n nfin=1 $ delay section
Rlate2 lt1b lt2 {45k*res_scale}
Clate2 lt2 vss {5f*cap_scale}
Np6 lt2b lt2 vdd vdd pmos_lvt l=20n nfin=1 $ delay section
Nn6 lt2b lt2 vss vss nmos_lvt l=20n nfin=1 $ delay section
Rlate3 lt2b lt3 {45k*res_scale}
Clate3 lt3 vss {5f*cap_scale}
Np7 lt3b lt3 vdd vdd pmos_lvt l=20n nfin=1 $ delay section
Nn7 lt3b lt3 vss vss nmos_lvt l=20n nfin=1 $ delay section
Rlate4 lt3b lt4 {45k*res_scale}
Clate4 lt4 vss {5f*cap_scale}
Np8 late_b lt4 vdd vdd pmos_lvt l=20n nfin=1 $ delay section
Nn8 late_b lt4 vss vss nmos_lvt l=20n nfin=1 $ delay section
Np9 late late_b vdd vdd pmos_lvt l=20n nfin=1 $ complement for the edge detector
Nn9 late late_b vss vss nmos_lvt l=20n nfin=1 $ complement for the edge detector

* edge to pulse, second strobe
Rpw2 late pw2 {20k*res_scale}
Cpw2 pw2 vss {3f*cap_scale}
Np10 pw2b pw2 vdd vdd pmos_lvt l=20n nfin=1 $ squares the rc ramp
Nn10 pw2b pw2 vss vss nmos_lvt l=20n nfin=1 $ squares the rc ramp
Np11 pw2d pw2b vdd vdd pmos_lvt l=20n nfin=1 $ delayed copy of late
Nn11 pw2d pw2b vss vss nmos_lvt l=20n nfin=1 $ delayed copy of late
Xedge2 late pw2d late_b pw2b pulse2 vdd vss bbpd_xor
Np12 strobe2_b pulse2 vdd vdd pmos_lvt l=20n nfin=2 $ clock buffer
Nn12 strobe2_b pulse2 vss vss nmos_lvt l=20n nfin=2 $ clock buffer
Np13 strobe2 strobe2_b vdd vdd pmos_lvt l=20n nfin=4 $ drives the sense amplifier clock
Nn13 strobe2 strobe2_b vss vss nmos_lvt l=20n nfin=4 $ drives the sense amplifier clock

* complement of div
* the samplers compare div with its own complement, so a rising and a falling div edge meet mirrored sense amplifiers
Np15 div_n div vdd vdd pmos_lvt l=20n nfin=2 $ equal fins keep the crossing near the middle of the edge
Nn15 div_n div vss vss nmos_lvt l=20n nfin=2 $ equal fins keep the crossing near the middle of the edge

* samplers and latches
Xsense1 div div_n strobe out1p out1n vdd vss bbpd_strongarm
Xsense2 div div_n strobe2 out2p out2n vdd vss bbpd_strongarm
Xlatch1 out1n out1p first first_b vdd vss bbpd_sr
Xlatch2 out2n out2p second second_b vdd vss bbpd_sr

* decision and retiming
* equal samples mean the div edge had passed before the main strobe
Xsame first second first_b second_b differ vdd vss bbpd_xor
Np14 decision differ vdd vdd pmos_lvt l=20n nfin=1 $ xnor output
Nn14 decision differ vss vss nmos_lvt l=20n nfin=1 $ xnor output
Xretime decision ref_clk early vdd vss sample_flop

* wire loads
Cw1 rep_a vss {0.15f*wire_scale*cap_scale}
Cw2 rep_b vss {0.15f*wire_scale*cap_scale}
Cw3 rep_clk vss {0.15f*wire_scale*cap_scale}
Cw4 rep_q vss {0.15f*wire_scale*cap_scale}
Cw5 rep_qb vss {0.15f*wire_scale*cap_scale}
Cw6 pw1 vss {0.15f*wire_scale*cap_scale}
Cw7 pw1b vss {0.15f*wire_scale*cap_scale}
Cw8 pw1d vss {0.15f*wire_scale*cap_scale}
Cw9 pulse1 vss {0.15f*wire_scale*cap_scale}
Cw10 tn vss {0.15f*wire_scale*cap_scale}
Cw11 strobe vss {0.15f*wire_scale*cap_scale}
Cw12 lt1b vss {0.15f*wire_scale*cap_scale}
Cw13 lt2b vss {0.15f*wire_scale*cap_scale}
Cw14 lt3b vss {0.15f*wire_scale*cap_scale}
Cw15 late_b vss {0.15f*wire_scale*cap_scale}
Cw16 late vss {0.15f*wire_scale*cap_scale}
Cw17 pw2 vss {0.15f*wire_scale*cap_scale}
Cw18 pw2b vss {0.15f*wire_scale*cap_scale}
Cw19 pw2d vss {0.15f*wire_scale*cap_scale}
Cw20 pulse2 vss {0.15f*wire_scale*cap_scale}
Cw21 strobe2_b vss {0.15f*wire_scale*cap_scale}
Cw22 strobe2 vss {0.15f*wire_scale*cap_scale}
Cw23 out1p vss {0.15f*wire_scale*cap_scale}
Cw24 out1n vss {0.15f*wire_scale*cap_scale}
Cw25 out2p vss {0.15f*wire_scale*cap_scale}
Cw26 out2n vss {0.15f*wire_scale*cap_scale}
Cw27 first vss {0.15f*wire_scale*cap_scale}
Cw28 first_b vss {0.15f*wire_scale*cap_scale}
Cw29 second vss {0.15f*wire_scale*cap_scale}
Cw30 second_b vss {0.15f*wire_scale*cap_scale}
Cw31 differ vss {0.15f*wire_scale*cap_scale}
Cw32 decision vss {0.15f*wire_scale*cap_scale}
Cw33 div_n vss {0.15f*wire_scale*cap_scale}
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
