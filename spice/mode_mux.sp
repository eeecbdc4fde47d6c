.subckt mode_mux in5 in7 sel0 sel1 out vdd vss

* junctions from the layout rules: nfin fin pitches of 27 nm by the 34 nm gate spacing, perimeter less the gate edge

* select decode
* a channel is requested only while the other channel's enable is low, so a switch always
* passes through off. code 11 requests neither channel.
Nps0 sel0_n sel0 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, static control
Nns0 sel0_n sel0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, static control
Nps1 sel1_n sel1 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, static control
Nns1 sel1_n sel1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, static control
Np5r1 r51 sel0_n vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, static control
Np5r2 r52 sel1 r51 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, static control
Np5r3 req5 en7 r52 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, static control
Nn5r1 req5 sel0_n vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, static control
Nn5r2 req5 sel1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, static control
Nn5r3 req5 en7 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, static control
Np7r1 r71 sel1_n vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, static control
Np7r2 r72 sel0 r71 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, static control
Np7r3 req7 en5 r72 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, static control
Nn7r1 req7 sel1_n vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, static control
Nn7r2 req7 sel0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, static control
Nn7r3 req7 en5 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, static control

* x5 clock, two flops on the falling edge
Npc5a ck5_n in5 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, one gate load on the clock input
Nnc5a ck5_n in5 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, one gate load on the clock input
Npc5b ck5 ck5_n vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ two fins, drives eight flop gates
Nnc5b ck5 ck5_n vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ two fins, drives eight flop gates
Nnf5at1 f5a_m ck5 req5 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Npf5at1 f5a_m ck5_n req5 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Npf5ai1 f5a_mb f5a_m vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, master latch
Nnf5ai1 f5a_mb f5a_m vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, master latch
Npf5ai2 f5a_mf f5a_mb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, master keeper
Nnf5ai2 f5a_mf f5a_mb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, master keeper
Nnf5at2 f5a_m ck5_n f5a_mf vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Npf5at2 f5a_m ck5 f5a_mf vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Nnf5at3 f5a_s ck5_n f5a_mb vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Npf5at3 f5a_s ck5 f5a_mb vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Npf5ai3 sync5 f5a_s vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, slave latch
Nnf5ai3 sync5 f5a_s vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, slave latch
Npf5ai4 f5a_sf sync5 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, slave keeper
Nnf5ai4 f5a_sf sync5 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, slave keeper
Nnf5at4 f5a_s ck5 f5a_sf vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Npf5at4 f5a_s ck5_n f5a_sf vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Nnf5bt1 f5b_m ck5 sync5 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Npf5bt1 f5b_m ck5_n sync5 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Npf5bi1 f5b_mb f5b_m vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, master latch
Nnf5bi1 f5b_mb f5b_m vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, master latch
Npf5bi2 f5b_mf f5b_mb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, master keeper
Nnf5bi2 f5b_mf f5b_mb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, master keeper
Nnf5bt2 f5b_m ck5_n f5b_mf vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Npf5bt2 f5b_m ck5 f5b_mf vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Nnf5bt3 f5b_s ck5_n f5b_mb vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Npf5bt3 f5b_s ck5 f5b_mb vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Npf5bi3 en5 f5b_s vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, slave latch
Nnf5bi3 en5 f5b_s vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, slave latch
Npf5bi4 f5b_sf en5 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, slave keeper
Nnf5bi4 f5b_sf en5 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, slave keeper
Nnf5bt4 f5b_s ck5 f5b_sf vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Npf5bt4 f5b_s ck5_n f5b_sf vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate

* x7 clock, two flops on the falling edge
Npc7a ck7_n in7 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, one gate load on the clock input
Nnc7a ck7_n in7 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, one gate load on the clock input
Npc7b ck7 ck7_n vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ two fins, drives eight flop gates
Nnc7b ck7 ck7_n vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ two fins, drives eight flop gates
Nnf7at1 f7a_m ck7 req7 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Npf7at1 f7a_m ck7_n req7 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Npf7ai1 f7a_mb f7a_m vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, master latch
Nnf7ai1 f7a_mb f7a_m vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, master latch
Npf7ai2 f7a_mf f7a_mb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, master keeper
Nnf7ai2 f7a_mf f7a_mb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, master keeper
Nnf7at2 f7a_m ck7_n f7a_mf vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Npf7at2 f7a_m ck7 f7a_mf vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Nnf7at3 f7a_s ck7_n f7a_mb vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Npf7at3 f7a_s ck7 f7a_mb vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Npf7ai3 sync7 f7a_s vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, slave latch
Nnf7ai3 sync7 f7a_s vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, slave latch
Npf7ai4 f7a_sf sync7 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, slave keeper
Nnf7ai4 f7a_sf sync7 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, slave keeper
Nnf7at4 f7a_s ck7 f7a_sf vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Npf7at4 f7a_s ck7_n f7a_sf vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Nnf7bt1 f7b_m ck7 sync7 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Npf7bt1 f7b_m ck7_n sync7 vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Npf7bi1 f7b_mb f7b_m vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, master latch
Nnf7bi1 f7b_mb f7b_m vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, master latch
Npf7bi2 f7b_mf f7b_mb vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, master keeper
Nnf7bi2 f7b_mf f7b_mb vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, master keeper
Nnf7bt2 f7b_m ck7_n f7b_mf vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Npf7bt2 f7b_m ck7 f7b_mf vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Nnf7bt3 f7b_s ck7_n f7b_mb vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Npf7bt3 f7b_s ck7 f7b_mb vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Npf7bi3 en7 f7b_s vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, slave latch
Nnf7bi3 en7 f7b_s vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, slave latch
Npf7bi4 f7b_sf en7 vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, slave keeper
Nnf7bi4 f7b_sf en7 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, slave keeper
Nnf7bt4 f7b_s ck7 f7b_sf vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate
Npf7bt4 f7b_s ck7_n f7b_sf vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, flop transfer gate

* clock gating
Np5g1 g5 in5 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ two fins, balanced edges into the output nand
Np5g2 g5 en5 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ two fins, balanced edges into the output nand
Nn5g1 g5 in5 k5 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ two fins, stacked pull-down
Nn5g2 k5 en5 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ two fins, stacked pull-down
Np7g1 g7 in7 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ two fins, balanced edges into the output nand
Np7g2 g7 en7 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ two fins, balanced edges into the output nand
Nn7g1 g7 in7 k7 vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ two fins, stacked pull-down
Nn7g2 k7 en7 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ two fins, stacked pull-down
Np9 out g5 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ two fins, drives the output buffer
Np10 out g7 vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ two fins, drives the output buffer
Nn9 out g5 k9 vss nmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ three fins, stacked pull-down matches the pull-up
Nn10 k9 g7 vss vss nmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ three fins, stacked pull-down matches the pull-up

* wire loads
Cw1 sel0_n vss {0.15f*wire_scale*cap_scale}
Cw2 sel1_n vss {0.15f*wire_scale*cap_scale}
Cw3 r51 vss {0.15f*wire_scale*cap_scale}
Cw4 r52 vss {0.15f*wire_scale*cap_scale}
Cw5 req5 vss {0.15f*wire_scale*cap_scale}
Cw6 r71 vss {0.15f*wire_scale*cap_scale}
Cw7 r72 vss {0.15f*wire_scale*cap_scale}
Cw8 req7 vss {0.15f*wire_scale*cap_scale}
Cw9 ck5_n vss {0.15f*wire_scale*cap_scale}
Cw10 ck5 vss {0.15f*wire_scale*cap_scale}
Cw11 f5a_m vss {0.15f*wire_scale*cap_scale}
Cw12 f5a_mb vss {0.15f*wire_scale*cap_scale}
Cw13 f5a_mf vss {0.15f*wire_scale*cap_scale}
Cw14 f5a_s vss {0.15f*wire_scale*cap_scale}
Cw15 f5a_sf vss {0.15f*wire_scale*cap_scale}
Cw16 f5b_m vss {0.15f*wire_scale*cap_scale}
Cw17 f5b_mb vss {0.15f*wire_scale*cap_scale}
Cw18 f5b_mf vss {0.15f*wire_scale*cap_scale}
Cw19 f5b_s vss {0.15f*wire_scale*cap_scale}
Cw20 f5b_sf vss {0.15f*wire_scale*cap_scale}
Cw21 sync5 vss {0.15f*wire_scale*cap_scale}
Cw22 en5 vss {0.15f*wire_scale*cap_scale}
Cw23 ck7_n vss {0.15f*wire_scale*cap_scale}
Cw24 ck7 vss {0.15f*wire_scale*cap_scale}
Cw25 f7a_m vss {0.15f*wire_scale*cap_scale}
Cw26 f7a_mb vss {0.15f*wire_scale*cap_scale}
Cw27 f7a_mf vss {0.15f*wire_scale*cap_scale}
Cw28 f7a_s vss {0.15f*wire_scale*cap_scale}
Cw29 f7a_sf vss {0.15f*wire_scale*cap_scale}
Cw30 f7b_m vss {0.15f*wire_scale*cap_scale}
Cw31 f7b_mb vss {0.15f*wire_scale*cap_scale}
Cw32 f7b_mf vss {0.15f*wire_scale*cap_scale}
Cw33 f7b_s vss {0.15f*wire_scale*cap_scale}
Cw34 f7b_sf vss {0.15f*wire_scale*cap_scale}
Cw35 sync7 vss {0.15f*wire_scale*cap_scale}
Cw36 en7 vss {0.15f*wire_scale*cap_scale}
Cw37 g5 vss {0.15f*wire_scale*cap_scale}
Cw38 k5 vss {0.15f*wire_scale*cap_scale}
Cw39 g7 vss {0.15f*wire_scale*cap_scale}
Cw40 k7 vss {0.15f*wire_scale*cap_scale}
Cw41 k9 vss {0.15f*wire_scale*cap_scale}

.ends mode_mux
