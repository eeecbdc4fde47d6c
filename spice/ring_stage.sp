.subckt ring_stage in inj0 inj1 inj2 out b0 b1 hold vreg vss

* junctions from the layout rules: nfin fin pitches of 27 nm by the 34 nm gate spacing, perimeter less the gate edge

* gating
Ngate supply hold vreg vreg pmos_slvt l=20n nfin=48 asej=4.41e-14 adej=4.41e-14 psej=1.36e-06 pdej=1.36e-06 $ twice the pull-up fins at minimum length, so the series drop stays small
Nhold out hold vss vss nmos_slvt l=20n nfin=36 asej=3.3e-14 adej=3.3e-14 psej=1.04e-06 pdej=1.04e-06 $ three times the stage pull-down current at minimum length

* ring branch
Np out in supply vreg pmos_slvt l=40n nfin=14 asej=1.29e-14 adej=1.29e-14 psej=4.46e-07 pdej=4.46e-07 $ 14 of the 24 pull-up fins
Nn out in vss vss nmos_slvt l=40n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07 $ 10 of the 16 pull-down fins

* injection branch, same devices and header as the ring branch
* beta follows these shares, so each unit keeps the ring branch's flavour and length
Np0 out inj0 supply vreg pmos_slvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ fixed unit, a third of the pull-up
Nn0 out inj0 vss vss nmos_slvt l=40n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07 $ fixed unit, 5 of 16, beta near 0.31 with the pull-up share
Np1 out inj1 supply vreg pmos_slvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ first trim unit, pull-up only for a half step in beta
Np2 out inj2 supply vreg pmos_slvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ second trim unit
Nn2 out inj2 vss vss nmos_slvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ second trim unit

* band capacitors
Cnode out vss {7.6f*cap_scale} $ 9 fF less the 1.4 fF of junctions on out and the plates
Cband0 out plate0 {3f*cap_scale}
Nband0 plate0 b0 vss vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ on resistance near 1 kohm, well under the stage time constant
Cband1 out plate1 {6f*cap_scale}
Nband1 plate1 b1 vss vss nmos_lvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ twice band0 for twice the capacitor

* wire loads
Cwire1 supply vss {0.15f*wire_scale*cap_scale}
Cwire2 plate0 vss {0.15f*wire_scale*cap_scale}
Cwire3 plate1 vss {0.15f*wire_scale*cap_scale}
.ends
