.subckt sample_flop d clk q vdd vss

* junctions from the layout rules: nfin fin pitches of 27 nm by the 34 nm gate spacing, perimeter less the gate edge

* local clocks
Np1 clkb clk vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ local clock inverter, one gate load on clk
Nn1 clkb clk vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ local clock inverter, one gate load on clk
Np2 clki clkb vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ drives four gates
Nn2 clki clkb vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ drives four gates

* master, open while clk is low
Np3 m clki d vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ input gate
Nn3 m clkb d vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ input gate
Np4 mb m vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ regenerative pair, two fins for a short metastable time constant
Nn4 mb m vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ regenerative pair
Np5 mf mb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ feedback inverter
Nn5 mf mb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ feedback inverter
Np6 m clkb mf vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ feedback gate
Nn6 m clki mf vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ feedback gate

* slave, open while clk is high
Np7 s clkb mb vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ transfer gate
Nn7 s clki mb vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ transfer gate
Np8 q s vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ output drive into the next rank or logic
Nn8 q s vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ output drive into the next rank or logic
Np9 sf q vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ feedback inverter
Nn9 sf q vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ feedback inverter
Np10 s clki sf vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ feedback gate
Nn10 s clkb sf vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ feedback gate

* wire loads
Cw1 clkb vss {0.15f*wire_scale*cap_scale}
Cw2 clki vss {0.15f*wire_scale*cap_scale}
Cw3 m vss {0.15f*wire_scale*cap_scale}
Cw4 mb vss {0.15f*wire_scale*cap_scale}
Cw5 mf vss {0.15f*wire_scale*cap_scale}
Cw6 s vss {0.15f*wire_scale*cap_scale}
Cw7 sf vss {0.15f*wire_scale*cap_scale}
.ends sample_flop
