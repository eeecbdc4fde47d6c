.subckt bias vhi vlo ibias vdd vss

* junctions from the layout rules: nfin fin pitches of 27 nm by the 34 nm gate spacing, perimeter less the gate edge

* ladder ends
* the string carries a copy of the beta-multiplier current down to a diode floor, so vlo follows a
* threshold rather than vdd and falls a little when hot. At ss the top source runs out of headroom
* first, which caps vhi near 0.61 V there.
Nladder vhi pgate vdd vdd pmos_lvt l=40n nfin=100 asej=9.18e-14 adej=9.18e-14 psej=2.77e-06 pdej=2.77e-06 $ fifty bias branches, about 0.26 V across the 1.6 kohm string
rfloor vlo floor {600*res_scale}
Nfloor floor floor vss vss nmos_lvt l=20n nfin=80 asej=7.34e-14 adej=7.34e-14 psej=2.23e-06 pdej=2.23e-06 $ wide for a low current density, puts vlo near 0.40 V when cold

* beta multiplier
Nmirror ibias pgate vdd vdd pmos_lvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ long for matching, about 3 uA a branch
Npdiode pgate pgate vdd vdd pmos_lvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ matches the mirror
Nndiode ibias ibias vss vss nmos_lvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ reference for the regulator tails, same length
Nwide pgate ibias source vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ 4:1 against the diode, sets the current with rsource
rsource source vss {11k*res_scale}

* start-up
rkick vdd kick {1Meg*res_scale}
Nkickoff kick ibias vss vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ only has to beat rkick
Nkick pgate kick ibias vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, a small start-up current is enough

* decoupling
* the top end is fed by a current source, so it needs its own capacitor against trap stalls
cvhi vhi vss {1p*cap_scale}
cvlo vlo vss {1p*cap_scale}
cibias ibias vss {100f*cap_scale}
cpgate vdd pgate {100f*cap_scale}

cw_pgate pgate vss {0.15f*wire_scale*cap_scale}
cw_source source vss {0.15f*wire_scale*cap_scale}
cw_kick kick vss {0.15f*wire_scale*cap_scale}
cw_floor floor vss {0.15f*wire_scale*cap_scale}
.ends
