* stand-in for the ring at the bench's probes: n0 and n34 as edges of known timing
* each point's rise and fall delays of stage 34 follow the bench's band and code parameters

.subckt stub_ring vreg
vn0 n0 0 pulse(0.6 0 {lead} 10p 10p {period/2 - 10p} {period})
vn34 n34 0 pulse(0 0.6 {lead - rise_delay} 10p 10p {period/2 - 10p + rise_delay - fall_delay} {period})
.ends
