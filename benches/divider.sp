divider and prescaler at 4.5 GHz

.include spice/prescaler.sp

.param fclk=4.5g
.param tedge=15p

* supplies
Vdd vdd 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vpre vdd_pre 0 {vdd}

* clock source and driver
Vsrc src 0 pulse(0 {vdd} 100p {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
Rsrc src src_r 200
Xdrv1 src_r clk_b vdd 0 driver
Xdrv2 clk_b clk vdd 0 driver
Cclk clk 0 {0.3f*wire_scale*cap_scale}

* devices under test
Xdiv clk q qb vdd_div 0 tspc_div2
Xpre clk out vdd_pre 0 prescaler

* loads
Xload_div q q_next qb_next vdd 0 tspc_div2
Xload_pre out out_b vdd 0 driver
Cq q 0 {0.15f*wire_scale*cap_scale}
Cout out 0 {0.15f*wire_scale*cap_scale}

.subckt driver a y vdd vss
* junctions from the layout rules: nfin fin pitches of 27 nm by the 34 nm gate spacing, perimeter less the gate edge

Np y a vdd vdd pmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Nn y a vss vss nmos_lvt l=20n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
.ends driver

.options method=trap itl1=500
.tran 1p 16n

.control
run

* count rising edges after 2 ns
linearize v(vdd) v(clk) v(q) v(out) i(vdiv) i(vpre)
let supply = v(vdd)
let half = supply[0]/2
let n = length(time)
let clk_hi = v(clk) gt half
let q_hi = v(q) gt half
let out_hi = v(out) gt half
let late = time gt 2n
let clk_up = (clk_hi[1,n-1] - clk_hi[0,n-2]) gt 0.5
let q_up = (q_hi[1,n-1] - q_hi[0,n-2]) gt 0.5
let out_up = (out_hi[1,n-1] - out_hi[0,n-2]) gt 0.5
let window = late[1,n-1]
let clk_edges = mean(clk_up*window)*(n-1)
let q_edges = mean(q_up*window)*(n-1)
let out_edges = mean(out_up*window)*(n-1)
let div2_ok = (abs(clk_edges - 2*q_edges) le 1) and (q_edges ge 5)
let prescaler_ok = (abs(clk_edges - 8*out_edges) le 4) and (out_edges ge 5)

* supply current
let div2_current_ua = -mean(i(vdiv)*window)*(n-1)/(mean(window)*(n-1))*1e6
let prescaler_current_ua = -mean(i(vpre)*window)*(n-1)/(mean(window)*(n-1))*1e6

echo "div2_ok = $&div2_ok"
echo "prescaler_ok = $&prescaler_ok"
echo "clk_edges = $&clk_edges"
echo "div2_edges = $&q_edges"
echo "prescaler_edges = $&out_edges"
echo "div2_current_ua = $&div2_current_ua"
echo "prescaler_current_ua = $&prescaler_current_ua"
.endc

.end
