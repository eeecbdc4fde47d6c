.subckt bias vhi vlo ibias vdd vss

* ladder ends
* the ladder string carries a copy of the beta-multiplier current and sits on a threshold-referenced floor,
* so neither end follows vdd. The floor diode's fall with temperature cancels the rise across rfloor, and the
* span grows when hot, where the ring's gain per volt is lowest.
Nladder vhi pgate vdd vdd pmos_lvt l=40n nfin=30 asej=2.75e-14 adej=2.75e-14 psej=8.78e-07 pdej=8.78e-07 $ fifteen times the bias branch into the 1.6 kohm string
rfloor vlo floor {680*res_scale}
Nfloor floor floor vss vss nmos_rvt l=20n nfin=40 asej=3.67e-14 adej=3.67e-14 psej=1.15e-06 pdej=1.15e-06 $ low current density for a falling gate voltage, rvt to put vlo near 0.40 V

* beta multiplier
Nmirror ibias pgate vdd vdd pmos_lvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ long for matching, about 6 uA a branch
Npdiode pgate pgate vdd vdd pmos_lvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ matches the mirror
Nndiode ibias ibias vss vss nmos_lvt l=40n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07 $ reference for the regulator tails, same length
Nwide pgate ibias source vss nmos_lvt l=40n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07 $ 4:1 against the diode, sets the current with rsource
rsource source vss {11k*res_scale}

* start-up
rkick vdd kick {1Meg*res_scale}
Nkickoff kick ibias vss vss nmos_lvt l=40n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ only has to beat rkick
Nkick pgate kick ibias vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08 $ minimum, a small start-up current is enough

* bias line and ladder end decoupling
* the ladder top is fed by a current source, so without its own capacitor it is a high-impedance node
* that stops trap with a timestep too small once the ring edges set the step
cvhi vhi vss {1p*cap_scale}
cvlo vlo vss {1p*cap_scale}
cibias ibias vss {100f*cap_scale}
cpgate vdd pgate {100f*cap_scale}

cw_pgate pgate vss {0.15f*wire_scale*cap_scale}
cw_source source vss {0.15f*wire_scale*cap_scale}
cw_kick kick vss {0.15f*wire_scale*cap_scale}
cw_floor floor vss {0.15f*wire_scale*cap_scale}
.ends
