.subckt tap_buffer in a b vreg vss

* set a
Na1p mid_a in vreg vreg pmos_slvt l=20n nfin=3 $ small input load on the ring node
Na1n mid_a in vss vss nmos_slvt l=20n nfin=2 $ small input load on the ring node
Na2p a mid_a vreg vreg pmos_slvt l=20n nfin=6 $ drives one slice and 0.5 fF of wire
Na2n a mid_a vss vss nmos_slvt l=20n nfin=4 $ drives one slice and 0.5 fF of wire

* set b
Nb1p mid_b in vreg vreg pmos_slvt l=20n nfin=3 $ same as set a
Nb1n mid_b in vss vss nmos_slvt l=20n nfin=2 $ same as set a
Nb2p b mid_b vreg vreg pmos_slvt l=20n nfin=6 $ same as set a
Nb2n b mid_b vss vss nmos_slvt l=20n nfin=4 $ same as set a

* wire loads
Cwire1 mid_a vss {0.15f*wire_scale*cap_scale}
Cwire2 mid_b vss {0.15f*wire_scale*cap_scale}
.ends
