.subckt ring_stage in out b0 b1 hold up_n dn1 dn2 dn3 vreg vss

* inverter
Ngate supply hold vreg vreg pmos_slvt l=20n nfin=48 $ twice the pull-up fins at minimum length, so the series drop stays small
Np out in supply vreg pmos_slvt l=40n nfin=24 $ long channel against flicker, fins against the period-spread budget
Nn out in vss vss nmos_slvt l=40n nfin=16 $ balances the pmos, sets 25.5 ps near 0.5 V
Nhold out hold vss vss nmos_slvt l=20n nfin=36 $ three times the stage pull-down current at minimum length

* injection
Nup out up_n vreg vreg pmos_slvt l=20n nfin=8 $ early-edge hold strength
Ndn1 out dn1 vss vss nmos_slvt l=20n nfin=4 $ one pull-down unit
Ndn2 out dn2 vss vss nmos_slvt l=20n nfin=4 $ one pull-down unit
Ndn3 out dn3 vss vss nmos_slvt l=20n nfin=8 $ two pull-down units

* band capacitors
Cnode out vss {9f*cap_scale}
Cband0 out plate0 {3f*cap_scale}
Nband0 plate0 b0 vss vss nmos_lvt l=20n nfin=4 $ on resistance near 1 kohm, well under the stage time constant
Cband1 out plate1 {6f*cap_scale}
Nband1 plate1 b1 vss vss nmos_lvt l=20n nfin=8 $ twice band0 for twice the capacitor

* wire loads
Cwire1 supply vss {0.15f*wire_scale*cap_scale}
Cwire2 plate0 vss {0.15f*wire_scale*cap_scale}
Cwire3 plate1 vss {0.15f*wire_scale*cap_scale}
.ends
