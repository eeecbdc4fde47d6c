.subckt ring_stage in out b0 b1 hold up_n dn1 dn2 dn3 vreg vss

* inverter
Ngate supply hold vreg vreg pmos_slvt l=20n nfin=48 asej=4.41e-14 adej=4.41e-14 psej=1.36e-06 pdej=1.36e-06 $ twice the pull-up fins at minimum length, so the series drop stays small
Np out in supply vreg pmos_slvt l=40n nfin=24 asej=2.2e-14 adej=2.2e-14 psej=7.16e-07 pdej=7.16e-07 $ long channel against flicker, fins against the period-spread budget
Nn out in vss vss nmos_slvt l=40n nfin=16 asej=1.47e-14 adej=1.47e-14 psej=5e-07 pdej=5e-07 $ balances the pmos, sets 25.5 ps near 0.5 V
Nhold out hold vss vss nmos_slvt l=20n nfin=36 asej=3.3e-14 adej=3.3e-14 psej=1.04e-06 pdej=1.04e-06 $ three times the stage pull-down current at minimum length

* injection
Nup out up_n vreg vreg pmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ early-edge hold strength
Ndn1 out dn1 vss vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ one pull-down unit
Ndn2 out dn2 vss vss nmos_slvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07 $ one pull-down unit
Ndn3 out dn3 vss vss nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ two pull-down units

* band capacitors
Cnode out vss {4f*cap_scale} $ small, so band 00 reaches 560 MHz at ss and 125 C with vreg near 0.53 V
Cband0 out plate0 {4.2f*cap_scale}
Nband0 plate0 b0 vss vss nmos_lvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07 $ on resistance near 1 kohm, well under the stage time constant
Cband1 out plate1 {8.4f*cap_scale}
Nband1 plate1 b1 vss vss nmos_lvt l=20n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07 $ twice band0 for twice the capacitor

* wire loads
Cwire1 supply vss {0.15f*wire_scale*cap_scale}
Cwire2 plate0 vss {0.15f*wire_scale*cap_scale}
Cwire3 plate1 vss {0.15f*wire_scale*cap_scale}
.ends
