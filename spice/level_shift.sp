.subckt level_shift in out vreg vdd vss

* junctions from the layout rules: nfin fin pitches of 27 nm by the 34 nm gate spacing, perimeter less the gate edge

* input buffers on vreg
* the set side takes one inverter more than the reset side, which offsets the slow latch rise
* and keeps the duty cycle near half
Np1 in_n in vreg vreg pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ two fins, drives nn3 and the second inverter
Nn1 in_n in vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ two fins, drives nn3 and the second inverter
Np6 in_d in_n vreg vreg pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ same as np1, delay matching
Nn6 in_d in_n vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ same as nn1, delay matching

* cross-coupled shifter
* slvt pull-downs are needed because the input is only 0.40 v at the fast cold corner
Nn2 x in_d vss vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ overpowers np2 with a 0.40 v gate at ff -40 c
Nn3 y in_n vss vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ overpowers np3 with a 0.40 v gate at ff -40 c
Np2 x y vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ latch, weak against the 0.40 v pull-down
Np3 y x vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ latch, weak against the 0.40 v pull-down

* output and matching load
Np4 out x vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ weak rise offsets the fast fall of x
Nn4 out x vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ strong fall offsets the slow rise of x
Np5 dummy y vdd vdd pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ equal load on y
Nn5 dummy y vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ equal load on y

* wire loads
Cw1 in_n vss {0.15f*wire_scale*cap_scale}
Cw5 in_d vss {0.15f*wire_scale*cap_scale}
Cw2 x vss {0.15f*wire_scale*cap_scale}
Cw3 y vss {0.15f*wire_scale*cap_scale}
Cw4 dummy vss {0.15f*wire_scale*cap_scale}

.ends level_shift
