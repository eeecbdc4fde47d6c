.subckt tap_sampler t0 t1 t2 t3 t4 t5 t6 strobe q0 q1 q2 q3 q4 q5 q6 vdd vss

* first rank
Xfirst0 t0 strobe r0 vdd vss sample_flop
Xfirst1 t1 strobe r1 vdd vss sample_flop
Xfirst2 t2 strobe r2 vdd vss sample_flop
Xfirst3 t3 strobe r3 vdd vss sample_flop
Xfirst4 t4 strobe r4 vdd vss sample_flop
Xfirst5 t5 strobe r5 vdd vss sample_flop
Xfirst6 t6 strobe r6 vdd vss sample_flop

* second rank
Xsecond0 r0 strobe q0 vdd vss sample_flop
Xsecond1 r1 strobe q1 vdd vss sample_flop
Xsecond2 r2 strobe q2 vdd vss sample_flop
Xsecond3 r3 strobe q3 vdd vss sample_flop
Xsecond4 r4 strobe q4 vdd vss sample_flop
Xsecond5 r5 strobe q5 vdd vss sample_flop
Xsecond6 r6 strobe q6 vdd vss sample_flop

* wire loads
Cw0 r0 vss {0.15f*wire_scale*cap_scale}
Cw1 r1 vss {0.15f*wire_scale*cap_scale}
Cw2 r2 vss {0.15f*wire_scale*cap_scale}
Cw3 r3 vss {0.15f*wire_scale*cap_scale}
Cw4 r4 vss {0.15f*wire_scale*cap_scale}
Cw5 r5 vss {0.15f*wire_scale*cap_scale}
Cw6 r6 vss {0.15f*wire_scale*cap_scale}
.ends tap_sampler
