.subckt combiner_x7 b0 b5 b10 b15 b20 b25 b30 out vreg vss

* slices, each opened by the tap five stages earlier
xs0 b30 b0 sum vreg vss twpc_slice
xs1 b0 b5 sum vreg vss twpc_slice
xs2 b5 b10 sum vreg vss twpc_slice
xs3 b10 b15 sum vreg vss twpc_slice
xs4 b15 b20 sum vreg vss twpc_slice
xs5 b20 b25 sum vreg vss twpc_slice
xs6 b25 b30 sum vreg vss twpc_slice

* keeper and output buffer
* the shared node floats between windows, so a weak long-channel feedback inverter holds it
Np1 sum_n sum vreg vreg pmos_lvt l=20n nfin=3 $ first buffer stage, light load on the shared node
Nn1 sum_n sum vss vss nmos_lvt l=20n nfin=2 $ first buffer stage, light load on the shared node
Np2 sum sum_n vreg vreg pmos_rvt l=40n nfin=1 $ weak keeper, loses to one pass gate
Nn2 sum sum_n vss vss nmos_rvt l=40n nfin=1 $ weak keeper, loses to one pass gate
Np3 out sum_n vreg vreg pmos_lvt l=20n nfin=4 $ drives the level shifter input
Nn3 out sum_n vss vss nmos_lvt l=20n nfin=3 $ drives the level shifter input

* wire loads
Cw1 sum vss {0.15f*wire_scale*cap_scale}
Cw2 sum_n vss {0.15f*wire_scale*cap_scale}

.ends combiner_x7
