.subckt pair a b vdd vss
Np b a vdd vdd pmos_rvt l=20n nfin=2
Nn b a vss vss nmos_rvt
+ l=20n nfin=1
.ends pair

.subckt chain a b vdd vss
x1 a mid vdd vss pair
x2 mid b vdd vss pair width=2
Nkeep b vss vss vss nmos_rvt l=20n nfin=1 $ keeper
.ends chain
