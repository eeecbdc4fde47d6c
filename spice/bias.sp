.subckt bias vhi vlo ibias vdd vss

* ladder reference divider
rtop vdd vhi {570*res_scale}
rbottom vlo vss {2880*res_scale}

* beta multiplier
Nmirror ibias pgate vdd vdd pmos_lvt l=40n nfin=2 $ long for matching, about 6 uA a branch
Npdiode pgate pgate vdd vdd pmos_lvt l=40n nfin=2 $ matches the mirror
Nndiode ibias ibias vss vss nmos_lvt l=40n nfin=2 $ reference for the regulator tails, same length
Nwide pgate ibias source vss nmos_lvt l=40n nfin=8 $ 4:1 against the diode, sets the current with rsource
rsource source vss {11k*res_scale}

* start-up
rkick vdd kick {1Meg*res_scale}
Nkickoff kick ibias vss vss nmos_lvt l=40n nfin=1 $ only has to beat rkick
Nkick pgate kick ibias vss nmos_lvt l=20n nfin=1 $ minimum, a small start-up current is enough

* bias line decoupling
cibias ibias vss {100f*cap_scale}
cpgate vdd pgate {100f*cap_scale}

cw_pgate pgate vss {0.15f*wire_scale*cap_scale}
cw_source source vss {0.15f*wire_scale*cap_scale}
cw_kick kick vss {0.15f*wire_scale*cap_scale}
.ends
