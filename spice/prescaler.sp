.subckt prescaler clk out vdd vss

Xdiv1 clk q1 qb1 vdd vss tspc_div2
Xdiv2 q1 q2 qb2 vdd vss tspc_div2
Xdiv3 q2 out qb3 vdd vss tspc_div2

* wire loads
Cw1 q1 vss {0.15f*wire_scale*cap_scale}
Cw2 q2 vss {0.15f*wire_scale*cap_scale}
Cw3 qb1 vss {0.15f*wire_scale*cap_scale}
Cw4 qb2 vss {0.15f*wire_scale*cap_scale}
Cw5 qb3 vss {0.15f*wire_scale*cap_scale}
.ends prescaler
