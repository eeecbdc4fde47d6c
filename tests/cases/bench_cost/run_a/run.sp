* known count: two chains of 5 and one load, 11
.include ../cells.sp
vsupply vdd 0 0.7
xfirst in out vdd 0 chain
xsecond out back vdd 0 chain
Nload back 0 0 0 nmos_rvt l=20n nfin=1
cload back 0 1f
.control
* an instance name inside a control block is not a device
let nfin = 3
run
.endc
.end
