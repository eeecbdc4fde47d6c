.subckt tap_buffer in a b vreg vss

* junctions from the layout rules: nfin fin pitches of 27 nm by the 34 nm gate spacing, perimeter less the gate edge

* set a
Na1p mid_a in vreg vreg pmos_slvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ small input load on the ring node
Na1n mid_a in vss vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ small input load on the ring node
Na2p a mid_a vreg vreg pmos_slvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07 $ drives one slice and 0.5 fF of wire
Na2n a mid_a vss vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ drives one slice and 0.5 fF of wire

* set b
Nb1p mid_b in vreg vreg pmos_slvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07 $ same as set a
Nb1n mid_b in vss vss nmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ same as set a
Nb2p b mid_b vreg vreg pmos_slvt l=20n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07 $ same as set a
Nb2n b mid_b vss vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ same as set a

* wire loads
Cwire1 mid_a vss {0.15f*wire_scale*cap_scale}
Cwire2 mid_b vss {0.15f*wire_scale*cap_scale}
.ends
