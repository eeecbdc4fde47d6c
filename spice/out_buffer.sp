.subckt out_buffer in out vdd vss

Np1 mid in vdd vdd pmos_slvt l=20n nfin=14 $ fanout of about three into the last stage
Nn1 mid in vss vss nmos_slvt l=20n nfin=12 $ fanout of about three into the last stage
Np2 out mid vdd vdd pmos_slvt l=20n nfin=48 $ 17 ps edges into 20 ff at ss 125 c
Nn2 out mid vss vss nmos_slvt l=20n nfin=40 $ 17 ps edges into 20 ff at ss 125 c

Cw1 mid vss {0.15f*wire_scale*cap_scale}

.ends out_buffer
