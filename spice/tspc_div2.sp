.subckt tspc_div2 clk q qb vdd vss

* p-type input latch
Np1 x1 d vdd vdd pmos_lvt l=20n nfin=2 $ stacked pull-up, two fins for the 4.5 GHz setup
Np2 a clk x1 vdd pmos_lvt l=20n nfin=2 $ same as np1 in the stack
Nn1 a d vss vss nmos_lvt l=20n nfin=1 $ single device, a only has to fall within a clock phase

* precharged stage
Np3 b clk vdd vdd pmos_lvt l=20n nfin=2 $ precharge within half a 4.5 GHz period
Nn2 b a y1 vss nmos_lvt l=20n nfin=3 $ evaluate stack, widened to balance q rise and fall
Nn3 y1 clk vss vss nmos_lvt l=20n nfin=3 $ evaluate stack, widened to balance q rise and fall

* n-type output latch
Np4 d b vdd vdd pmos_lvt l=20n nfin=3 $ d rise is one stage longer than d fall, so this side is wider
Nn4 d clk y2 vss nmos_lvt l=20n nfin=2 $ stack with nn5
Nn5 y2 b vss vss nmos_lvt l=20n nfin=2 $ stack with nn4

* keepers
* every dynamic node gets a weak keeper, because without them the operating point has floating nodes and does not converge
Np7 d q vdd vdd pmos_rvt l=40n nfin=1 $ long and rvt so the latch stages always win
Nn8 d q vss vss nmos_rvt l=40n nfin=1 $ long and rvt so the latch stages always win
Np9 a b x1 vdd pmos_rvt l=40n nfin=1 $ fed through np1, so it never fights nn1
Np8 b d vdd vdd pmos_rvt l=40n nfin=1 $ long and rvt, loses to the evaluate stack
Nn9 b d y1 vss nmos_rvt l=40n nfin=1 $ returns through nn3, so it never fights the precharge

* outputs
Np5 q d vdd vdd pmos_lvt l=20n nfin=2 $ drives the next divider clock or the detector
Nn6 q d vss vss nmos_lvt l=20n nfin=3 $ stronger fall balances clk to q rise and fall
Np6 qb q vdd vdd pmos_lvt l=20n nfin=1 $ complement, light load
Nn7 qb q vss vss nmos_lvt l=20n nfin=1 $ complement, light load

* wire loads
Cw1 x1 vss {0.15f*wire_scale*cap_scale}
Cw2 a vss {0.15f*wire_scale*cap_scale}
Cw3 b vss {0.15f*wire_scale*cap_scale}
Cw4 y1 vss {0.15f*wire_scale*cap_scale}
Cw5 d vss {0.15f*wire_scale*cap_scale}
Cw6 y2 vss {0.15f*wire_scale*cap_scale}
.ends tspc_div2
