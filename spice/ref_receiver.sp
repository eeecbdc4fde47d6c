.subckt ref_receiver ref_in ref_inj ref_clk vdd vss

* junctions from the layout rules: nfin fin pitches of 27 nm by the 34 nm gate spacing, perimeter less the gate edge

* input squaring
Np1 r1 ref_in vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ first stage, small input load on the pad net
Nn1 r1 ref_in vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ first stage, small input load on the pad net
Np2 r2 r1 vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ restores the edge before the split
Nn2 r2 r1 vss vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ restores the edge before the split

* injector branch
Np3 i1 r2 vdd vdd pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ own branch, so ref_clk loading cannot move the injection time
Nn3 i1 r2 vss vss nmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ own branch, so ref_clk loading cannot move the injection time
Np4 ref_inj i1 vdd vdd pmos_lvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07 $ few fF of injector gate, under 20 ps at ss
Nn4 ref_inj i1 vss vss nmos_lvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07 $ few fF of injector gate, under 20 ps at ss

* logic branch
Np5 c1 r2 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ fan-out stage
Nn5 c1 r2 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ fan-out stage
Np6 ref_clk c1 vdd vdd pmos_lvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07 $ logic, retiming flop and tap sampler clock
Nn6 ref_clk c1 vss vss nmos_lvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07 $ logic, retiming flop and tap sampler clock

* wire loads
Cw1 r1 vss {0.15f*wire_scale*cap_scale}
Cw2 r2 vss {0.15f*wire_scale*cap_scale}
Cw3 i1 vss {0.15f*wire_scale*cap_scale}
Cw4 c1 vss {0.15f*wire_scale*cap_scale}
.ends ref_receiver
