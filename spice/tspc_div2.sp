.subckt tspc_div2 clk q qb vdd vss

* junctions from the layout rules: nfin fin pitches of 27 nm by the 34 nm gate spacing, perimeter less the gate edge

* p-type input latch
Np1 x1 d vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stacked pull-up, two fins for the 4.5 GHz setup
Np2 a clk x1 vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ same as np1 in the stack
Nn1 a d vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ single device, a only has to fall within a clock phase

* precharged stage
Np3 b clk vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ precharge within half a 4.5 GHz period
Nn2 b a y1 vss nmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ evaluate stack, widened to balance q rise and fall
Nn3 y1 clk vss vss nmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ evaluate stack, widened to balance q rise and fall

* n-type output latch
Np4 d b vdd vdd pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ d rise is one stage longer than d fall, so this side is wider
Nn4 d clk y2 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack with nn5
Nn5 y2 b vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ stack with nn4

* keepers
* every dynamic node gets a weak keeper, because without them the operating point has floating nodes and does not converge
Np7 d q vdd vdd pmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ long and rvt so the latch stages always win
Nn8 d q vss vss nmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ long and rvt so the latch stages always win
Np9 a b x1 vdd pmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ fed through np1, so it never fights nn1
Np8 b d vdd vdd pmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ long and rvt, loses to the evaluate stack
Nn9 b d y1 vss nmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ returns through nn3, so it never fights the precharge

* outputs
Np5 q d vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ drives the next divider clock or the detector
Nn6 q d vss vss nmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ stronger fall balances clk to q rise and fall
Np6 qb q vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ complement, light load
Nn7 qb q vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ complement, light load

* wire loads
Cw1 x1 vss {0.15f*wire_scale*cap_scale}
Cw2 a vss {0.15f*wire_scale*cap_scale}
Cw3 b vss {0.15f*wire_scale*cap_scale}
Cw4 y1 vss {0.15f*wire_scale*cap_scale}
Cw5 d vss {0.15f*wire_scale*cap_scale}
Cw6 y2 vss {0.15f*wire_scale*cap_scale}
.ends tspc_div2
