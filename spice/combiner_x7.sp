.subckt combiner_x7 b0 b5 b10 b15 b20 b25 b30 out vreg vss

* slices, each opened by the tap five stages earlier
xs0 b30 b0 sum vreg vss twpc_slice
xs1 b0 b5 sum vreg vss twpc_slice
xs2 b5 b10 sum vreg vss twpc_slice
xs3 b10 b15 sum vreg vss twpc_slice
xs4 b15 b20 sum vreg vss twpc_slice
xs5 b20 b25 sum vreg vss twpc_slice
xs6 b25 b30 sum vreg vss twpc_slice

* junctions from the layout rules: nfin fin pitches of 27 nm by the 34 nm gate spacing, perimeter less the gate edge

* keeper and output buffer
* the shared node floats between windows, so a weak long-channel feedback inverter holds it
Np1 sum_n sum vreg vreg pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ first buffer stage, light load on the shared node
Nn1 sum_n sum vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ first buffer stage, light load on the shared node
Np2 sum sum_n vreg vreg pmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ weak keeper, loses to one pass gate
Nn2 sum sum_n vss vss nmos_rvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ weak keeper, loses to one pass gate
Np3 out sum_n vreg vreg pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ drives the level shifter input
Nn3 out sum_n vss vss nmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ drives the level shifter input

* wire loads
Cw1 sum vss {0.15f*wire_scale*cap_scale}
Cw2 sum_n vss {0.15f*wire_scale*cap_scale}

.ends combiner_x7
