.subckt twpc_slice prev tap out vreg vss

* junctions from the layout rules: nfin fin pitches of 27 nm by the 34 nm gate spacing, perimeter less the gate edge

* opening delay from the previous tap
* six stages against three on the closing side leave a three-stage gap between neighbouring
* windows, so two pass gates are never on at once.
Np1 o1 prev vreg vreg pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, delay cell
Nn1 o1 prev vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, delay cell
Np2 o2 o1 vreg vreg pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, delay cell
Nn2 o2 o1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, delay cell
Np3 o3 o2 vreg vreg pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, delay cell
Nn3 o3 o2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, delay cell
Np4 o4 o3 vreg vreg pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, delay cell
Nn4 o4 o3 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, delay cell
Np5 o5 o4 vreg vreg pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, delay cell
Nn5 o5 o4 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, delay cell
Np6 o6 o5 vreg vreg pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, delay cell
Nn6 o6 o5 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, delay cell

* closing delay from the own tap
* the gate must stay on until the shared node has settled, against the keeper
Np7 c1 tap vreg vreg pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, delay cell
Nn7 c1 tap vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, delay cell
Np8 c2 c1 vreg vreg pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, delay cell
Nn8 c2 c1 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, delay cell
Np9 c3 c2 vreg vreg pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, delay cell
Nn9 c3 c2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, delay cell

* window, xnor of the delayed taps
Np10 x1 o6 vreg vreg pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, window timing only
Np11 x1 c2 vreg vreg pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, window timing only
Np12 win_n o5 x1 vreg pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, window timing only
Np13 win_n c3 x1 vreg pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, window timing only
Nn10 win_n o6 x2 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, window timing only
Nn11 x2 c2 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, window timing only
Nn12 win_n o5 x3 vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, window timing only
Nn13 x3 c3 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, window timing only
Np14 win win_n vreg vreg pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, drives one gate
Nn14 win win_n vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, drives one gate

* pass gate
Nn15 out win tap vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ two fins, edge rate on the shared node at 0.40 v
Np15 out win_n tap vreg pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ three fins, matches the rising edge to the nmos falling edge

* wire loads
Cw1 o1 vss {0.15f*wire_scale*cap_scale}
Cw2 o2 vss {0.15f*wire_scale*cap_scale}
Cw3 o3 vss {0.15f*wire_scale*cap_scale}
Cw4 o4 vss {0.15f*wire_scale*cap_scale}
Cw5 o5 vss {0.15f*wire_scale*cap_scale}
Cw6 o6 vss {0.15f*wire_scale*cap_scale}
Cw7 c1 vss {0.15f*wire_scale*cap_scale}
Cw8 c2 vss {0.15f*wire_scale*cap_scale}
Cw9 c3 vss {0.15f*wire_scale*cap_scale}
Cw10 x1 vss {0.15f*wire_scale*cap_scale}
Cw11 x2 vss {0.15f*wire_scale*cap_scale}
Cw12 x3 vss {0.15f*wire_scale*cap_scale}
Cw13 win_n vss {0.15f*wire_scale*cap_scale}
Cw14 win vss {0.15f*wire_scale*cap_scale}

.ends twpc_slice
