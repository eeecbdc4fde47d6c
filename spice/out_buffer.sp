.subckt out_buffer in out vdd vss

* junctions from the layout rules: nfin fin pitches of 27 nm by the 34 nm gate spacing, perimeter less the gate edge

Np1 mid in vdd vdd pmos_slvt l=20n nfin=14 asej=1.29e-14 adej=1.29e-14 psej=4.46e-07 pdej=4.46e-07 $ fanout of about three into the last stage
Nn1 mid in vss vss nmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=3.92e-07 pdej=3.92e-07 $ fanout of about three into the last stage
Np2 out mid vdd vdd pmos_slvt l=20n nfin=48 asej=4.41e-14 adej=4.41e-14 psej=1.36e-06 pdej=1.36e-06 $ 17 ps edges into 20 ff at ss 125 c
Nn2 out mid vss vss nmos_slvt l=20n nfin=40 asej=3.67e-14 adej=3.67e-14 psej=1.15e-06 pdej=1.15e-06 $ 17 ps edges into 20 ff at ss 125 c

Cw1 mid vss {0.15f*wire_scale*cap_scale}

.ends out_buffer
