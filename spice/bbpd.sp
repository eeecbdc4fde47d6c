.subckt bbpd shifted divider_clock div div_n edge ref_clk trim0 trim1 trim2 early vreg vdd vss

* junctions from the layout rules: nfin fin pitches of 27 nm by the 34 nm gate spacing, perimeter less the gate edge

* divider clock
* tspc_div2 toggles on a rising clock, so the shifted tap is inverted to count the falling edges of n0
* the first inverter carries the trim's load at code 4, and two more restore the edge, since a slow
* clock edge makes the divider's rise and fall unequal
Np1 clock_trim shifted vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ weak on purpose, as the trim inverter
Nn1 clock_trim shifted vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ weak on purpose, as the trim inverter
Nfix0 clock_trim vss fixed0 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ open, as trim0 at code 4
Nfix1 clock_trim vss fixed1 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ open, as trim1 at code 4
Nfix2 clock_trim vdd fixed2 vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ closed, as trim2 at code 4
Cfix0 fixed0 vss {0.125f*cap_scale} $ each plate less its switch junction, so the trim step keeps its size
Cfix1 fixed1 vss {0.29f*cap_scale}
Cfix2 fixed2 vss {0.62f*cap_scale}
Rfix0 fixed0 vss {10meg*res_scale}
Rfix1 fixed1 vss {10meg*res_scale}
Rfix2 fixed2 vss {10meg*res_scale}
* the sense amplifier decides several picoseconds after its clock's crossing, so the data side's
* clock is made later by about that much, which puts the zero on the injected edge at code 4
Caperture clock_trim vss {0.46f*cap_scale}
Np7 clock_mid clock_trim vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ light load on the trim node
Nn7 clock_mid clock_trim vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ light load on the trim node
Np8 divider_clock clock_mid vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ drives the divider's clock gates
Nn8 divider_clock clock_mid vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ drives the divider's clock gates

* copy of n0's path from the injected edge
Xcopy_tap edge copy_a copy_b vreg vss tap_buffer
Ccombiner copy_a vss {0.6f*cap_scale} $ the two x5 slices that a0 drives
Xcopy_shift copy_a copy_shifted vreg vdd vss level_shift

* copy divider clock and strobe trim
* the trim sits ahead of the copy divider, where every edge it times is a rising one
Np2 copy_trim copy_shifted vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ weak on purpose, sets the trim step with the switched caps
Nn2 copy_trim copy_shifted vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ weak on purpose, sets the trim step with the switched caps
Nsw0 copy_trim trim0 plate0 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ switch, small against its capacitor
Nsw1 copy_trim trim1 plate1 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ scaled with its capacitor
Nsw2 copy_trim trim2 plate2 vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ scaled with its capacitor
Ctrim0 plate0 vss {0.125f*cap_scale} $ as cfix0
Ctrim1 plate1 vss {0.29f*cap_scale}
Ctrim2 plate2 vss {0.62f*cap_scale}
* bleeders give the open plates a dc level for the operating point
Rbleed0 plate0 vss {10meg*res_scale}
Rbleed1 plate1 vss {10meg*res_scale}
Rbleed2 plate2 vss {10meg*res_scale}
Np9 copy_mid copy_trim vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ as np7
Nn9 copy_mid copy_trim vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ as nn7
Np10 copy_clock copy_mid vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ as np8
Nn10 copy_clock copy_mid vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ as nn8
Xcopy_divider copy_clock copy_q copy_qb vdd vss tspc_div2
Clogic copy_q vss {1f*cap_scale} $ the logic's load on ring_clk

* strobe
* the strobe is the copy divider's own output, high for a whole reference period after every second
* injected edge, so it has no pulse width to lose and only its rising edge times a decision
Np3 strobe_n copy_q vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ one gate on copy_q, as the data buffer on div
Nn3 strobe_n copy_q vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ one gate on copy_q, as the data buffer on div
Np4 strobe strobe_n vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ drives the sense amplifier clock
Nn4 strobe strobe_n vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ drives the sense amplifier clock

* data buffers, copies of the strobe buffer
* div and its complement drive the sampler inputs through equal buffers, so each divider state meets
* one rising and one falling buffer
* the complement lags div by the divider's output inverter, and a lag between the inputs moves their
* common mode, and the zero with it, one way in one state and the other way in the other, so a weak
* cross-coupled pair makes the two buffers switch together
Np5 data_n div vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ as the strobe buffer
Nn5 data_n div vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ speeds up the fall that follows a rising div, which evens the zero between the divider's two states
Np6 sample_p data_n vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ as the strobe driver
Nn6 sample_p data_n vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ as the strobe driver
Np11 data_b_n div_n vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ as the strobe buffer
Nn11 data_b_n div_n vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ as the strobe buffer
Np12 sample_n data_b_n vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ as the strobe driver
Nn12 sample_n data_b_n vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ as the strobe driver
Nppair1 data_b_n data_n vdd vdd pmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ weak against the 1-fin buffers
Nnpair1 data_b_n data_n vss vss nmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ weak against the 1-fin buffers
Nppair2 data_n data_b_n vdd vdd pmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ weak against the 1-fin buffers
Nnpair2 data_n data_b_n vss vss nmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ weak against the 1-fin buffers

* second strobe, between two edges of div
* it is taken from the copy divider's complement, which times nothing, and delayed by gates rather
* than rc sections, so a short high phase of the copy divider still reaches the second sampler
Np13 late1 copy_qb vdd vdd pmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ slow on purpose, thirteen stages put the second sample 0.42 to 0.51 ns late at tt
Nn13 late1 copy_qb vss vss nmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Clate1 late1 vss {0.9f*cap_scale} $ 1 fF less the stage junctions, as on every late node
Np14 late2 late1 vdd vdd pmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn14 late2 late1 vss vss nmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Clate2 late2 vss {0.9f*cap_scale}
Np15 late3 late2 vdd vdd pmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn15 late3 late2 vss vss nmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Clate3 late3 vss {0.9f*cap_scale}
Np16 late4 late3 vdd vdd pmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn16 late4 late3 vss vss nmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Clate4 late4 vss {0.9f*cap_scale}
Np17 late5 late4 vdd vdd pmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn17 late5 late4 vss vss nmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Clate5 late5 vss {0.9f*cap_scale}
Np18 late6 late5 vdd vdd pmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn18 late6 late5 vss vss nmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Clate6 late6 vss {0.9f*cap_scale}
Np19 late7 late6 vdd vdd pmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn19 late7 late6 vss vss nmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Clate7 late7 vss {0.9f*cap_scale}
Np20 late8 late7 vdd vdd pmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn20 late8 late7 vss vss nmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Clate8 late8 vss {0.9f*cap_scale}
Np21 late9 late8 vdd vdd pmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn21 late9 late8 vss vss nmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Clate9 late9 vss {0.9f*cap_scale}
Np22 late10 late9 vdd vdd pmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn22 late10 late9 vss vss nmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Clate10 late10 vss {0.9f*cap_scale}
Np23 late11 late10 vdd vdd pmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn23 late11 late10 vss vss nmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Clate11 late11 vss {0.9f*cap_scale}
Np24 late12 late11 vdd vdd pmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn24 late12 late11 vss vss nmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Clate12 late12 vss {0.9f*cap_scale}
Np25 late13 late12 vdd vdd pmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nn25 late13 late12 vss vss nmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Clate13 late13 vss {0.9f*cap_scale}
* a slow edge like the first strobe's, since a fast clock edge kicks the sense amplifier nodes above vdd
Np26 strobe2_n late13 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ weak into cslow
Nn26 strobe2_n late13 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ weak into cslow
Cslow strobe2_n vss {1.3f*cap_scale} $ 1.4 fF less the driver junctions
Np27 strobe2 strobe2_n vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ as the strobe driver
Nn27 strobe2 strobe2_n vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ as the strobe driver

* samplers and latches
Xsense1 sample_p sample_n strobe out1p out1n vdd vss bbpd_strongarm
Xsense2 sample_p sample_n strobe2 out2p out2n vdd vss bbpd_strongarm
Xlatch1 out1n out1p first first_b vdd vss bbpd_sr
Xlatch2 out2n out2p second second_b vdd vss bbpd_sr

* decision and retiming
* equal samples mean the div edge had passed before the main strobe
Xsame first second first_b second_b differ vdd vss bbpd_xor
Np28 decision differ vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ xnor output
Nn28 decision differ vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ xnor output
Xretime decision ref_clk early vdd vss sample_flop

* wire loads
Cw1 divider_clock vss {0.15f*wire_scale*cap_scale}
Cw29 clock_trim vss {0.15f*wire_scale*cap_scale}
Cw30 clock_mid vss {0.15f*wire_scale*cap_scale}
Cw31 copy_trim vss {0.15f*wire_scale*cap_scale}
Cw32 copy_mid vss {0.15f*wire_scale*cap_scale}
Cw2 copy_a vss {0.5f*wire_scale*cap_scale}
Cw3 copy_b vss {0.5f*wire_scale*cap_scale}
Cw4 copy_shifted vss {0.15f*wire_scale*cap_scale}
Cw5 copy_clock vss {0.15f*wire_scale*cap_scale}
Cw6 copy_q vss {0.15f*wire_scale*cap_scale}
Cw7 copy_qb vss {0.15f*wire_scale*cap_scale}
Cw8 strobe_n vss {0.15f*wire_scale*cap_scale}
Cw9 strobe vss {0.15f*wire_scale*cap_scale}
Cw10 data_n vss {0.15f*wire_scale*cap_scale}
Cw11 data_b_n vss {0.15f*wire_scale*cap_scale}
Cw12 sample_p vss {0.15f*wire_scale*cap_scale}
Cw13 sample_n vss {0.15f*wire_scale*cap_scale}
Cw17 strobe2_n vss {0.15f*wire_scale*cap_scale}
Cw18 strobe2 vss {0.15f*wire_scale*cap_scale}
Cw19 out1p vss {0.15f*wire_scale*cap_scale}
Cw20 out1n vss {0.15f*wire_scale*cap_scale}
Cw21 out2p vss {0.15f*wire_scale*cap_scale}
Cw22 out2n vss {0.15f*wire_scale*cap_scale}
Cw23 first vss {0.15f*wire_scale*cap_scale}
Cw24 first_b vss {0.15f*wire_scale*cap_scale}
Cw25 second vss {0.15f*wire_scale*cap_scale}
Cw26 second_b vss {0.15f*wire_scale*cap_scale}
Cw27 differ vss {0.15f*wire_scale*cap_scale}
Cw28 decision vss {0.15f*wire_scale*cap_scale}
.ends bbpd

.subckt bbpd_xor a b ab bb y vdd vss
Np1 y1 a vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ aoi22 pull-up
Np2 y1 b vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ aoi22 pull-up
Np3 y ab y1 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ aoi22 pull-up
Np4 y bb y1 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ aoi22 pull-up
Nn1 y a x1 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ aoi22 pull-down
Nn2 x1 b vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ aoi22 pull-down
Nn3 y ab x2 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ aoi22 pull-down
Nn4 x2 bb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ aoi22 pull-down
Cw1 y1 vss {0.15f*wire_scale*cap_scale}
Cw2 x1 vss {0.15f*wire_scale*cap_scale}
Cw3 x2 vss {0.15f*wire_scale*cap_scale}
.ends bbpd_xor

.subckt bbpd_strongarm inp inn clk outp outn vdd vss
Ntail tail clk vss vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ tail, fast evaluation
Nin1 xp inp tail vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ input pair, four fins for offset
Nin2 xn inn tail vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ input pair, four fins for offset
Nlat1 outn outp xp vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ cross-coupled nmos
Nlat2 outp outn xn vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ cross-coupled nmos
Nplat1 outn outp vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ cross-coupled pmos
Nplat2 outp outn vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ cross-coupled pmos
Npre1 outn clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ precharge
Npre2 outp clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ precharge
Npre3 xp clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ precharge, clears the internal nodes
Npre4 xn clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ precharge, clears the internal nodes
Cw1 tail vss {0.15f*wire_scale*cap_scale}
Cw2 xp vss {0.15f*wire_scale*cap_scale}
Cw3 xn vss {0.15f*wire_scale*cap_scale}
.ends bbpd_strongarm

.subckt bbpd_sr setn resetn q qb vdd vss
Np1 q setn vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ nand latch
Np2 q qb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ nand latch
Nn1 q setn x1 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ nand latch, stacked
Nn2 x1 qb vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ nand latch, stacked
Np3 qb resetn vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ nand latch
Np4 qb q vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ nand latch
Nn3 qb resetn x2 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ nand latch, stacked
Nn4 x2 q vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ nand latch, stacked
Cw1 x1 vss {0.15f*wire_scale*cap_scale}
Cw2 x2 vss {0.15f*wire_scale*cap_scale}
.ends bbpd_sr
