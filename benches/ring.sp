ring oscillator bands over the regulated supply

.include spice/ring35.sp

.param code_on=0 b0_on=0 b1_on=0

* supplies
vdd vdd 0 {vdd}

* supply chain
xbias vhi vlo ibias vdd 0 bias
xdac c0 c1 c2 c3 c4 c5 c6 vhi vlo vctl vdd 0 dac_ladder
xreg vctl ibias vreg vready vdd 0 regulator
cw_vhi vhi 0 {0.15f*wire_scale*cap_scale}
cw_vlo vlo 0 {0.15f*wire_scale*cap_scale}
cw_ibias ibias 0 {0.15f*wire_scale*cap_scale}
cw_vctl vctl 0 {0.15f*wire_scale*cap_scale}

* the preset ring draws only leakage, and the regulator cannot pull vreg down
* against the hot pass-device leakage, so this current stands in for the running
* ring at the operating point and is gone before the first edge
iring vreg 0 pwl(0 0.25m 0.2n 0)

* dac code from the logic, all bits switched together for codes 0 and 127
vcode code_drive 0 {code_on*vdd}
rcode0 code_drive c0 2k
rcode1 code_drive c1 2k
rcode2 code_drive c2 2k
rcode3 code_drive c3 2k
rcode4 code_drive c4 2k
rcode5 code_drive c5 2k
rcode6 code_drive c6 2k

* band select
vband0 band0_drive 0 {b0_on*vdd}
rband0 band0_drive band0 1k
vband1 band1_drive 0 {b1_on*vdd}
rband1 band1_drive band1 1k

* ring with hold and injection idle
Xring band0 band1 0 vreg 0 0 0
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 a33 a34
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34
+ vreg 0 ring35

* tap loads
* each tap carries 0.5 fF of wire and about 1 fF of slice input (pass-gate diffusion and two minimum gates)
Ctap_a0 a0 0 {1.5f*cap_scale}
Ctap_b0 b0 0 {1.5f*cap_scale}
Ctap_a1 a1 0 {1.5f*cap_scale}
Ctap_b1 b1 0 {1.5f*cap_scale}
Ctap_a2 a2 0 {1.5f*cap_scale}
Ctap_b2 b2 0 {1.5f*cap_scale}
Ctap_a3 a3 0 {1.5f*cap_scale}
Ctap_b3 b3 0 {1.5f*cap_scale}
Ctap_a4 a4 0 {1.5f*cap_scale}
Ctap_b4 b4 0 {1.5f*cap_scale}
Ctap_a5 a5 0 {1.5f*cap_scale}
Ctap_b5 b5 0 {1.5f*cap_scale}
Ctap_a6 a6 0 {1.5f*cap_scale}
Ctap_b6 b6 0 {1.5f*cap_scale}
Ctap_a7 a7 0 {1.5f*cap_scale}
Ctap_b7 b7 0 {1.5f*cap_scale}
Ctap_a8 a8 0 {1.5f*cap_scale}
Ctap_b8 b8 0 {1.5f*cap_scale}
Ctap_a9 a9 0 {1.5f*cap_scale}
Ctap_b9 b9 0 {1.5f*cap_scale}
Ctap_a10 a10 0 {1.5f*cap_scale}
Ctap_b10 b10 0 {1.5f*cap_scale}
Ctap_a11 a11 0 {1.5f*cap_scale}
Ctap_b11 b11 0 {1.5f*cap_scale}
Ctap_a12 a12 0 {1.5f*cap_scale}
Ctap_b12 b12 0 {1.5f*cap_scale}
Ctap_a13 a13 0 {1.5f*cap_scale}
Ctap_b13 b13 0 {1.5f*cap_scale}
Ctap_a14 a14 0 {1.5f*cap_scale}
Ctap_b14 b14 0 {1.5f*cap_scale}
Ctap_a15 a15 0 {1.5f*cap_scale}
Ctap_b15 b15 0 {1.5f*cap_scale}
Ctap_a16 a16 0 {1.5f*cap_scale}
Ctap_b16 b16 0 {1.5f*cap_scale}
Ctap_a17 a17 0 {1.5f*cap_scale}
Ctap_b17 b17 0 {1.5f*cap_scale}
Ctap_a18 a18 0 {1.5f*cap_scale}
Ctap_b18 b18 0 {1.5f*cap_scale}
Ctap_a19 a19 0 {1.5f*cap_scale}
Ctap_b19 b19 0 {1.5f*cap_scale}
Ctap_a20 a20 0 {1.5f*cap_scale}
Ctap_b20 b20 0 {1.5f*cap_scale}
Ctap_a21 a21 0 {1.5f*cap_scale}
Ctap_b21 b21 0 {1.5f*cap_scale}
Ctap_a22 a22 0 {1.5f*cap_scale}
Ctap_b22 b22 0 {1.5f*cap_scale}
Ctap_a23 a23 0 {1.5f*cap_scale}
Ctap_b23 b23 0 {1.5f*cap_scale}
Ctap_a24 a24 0 {1.5f*cap_scale}
Ctap_b24 b24 0 {1.5f*cap_scale}
Ctap_a25 a25 0 {1.5f*cap_scale}
Ctap_b25 b25 0 {1.5f*cap_scale}
Ctap_a26 a26 0 {1.5f*cap_scale}
Ctap_b26 b26 0 {1.5f*cap_scale}
Ctap_a27 a27 0 {1.5f*cap_scale}
Ctap_b27 b27 0 {1.5f*cap_scale}
Ctap_a28 a28 0 {1.5f*cap_scale}
Ctap_b28 b28 0 {1.5f*cap_scale}
Ctap_a29 a29 0 {1.5f*cap_scale}
Ctap_b29 b29 0 {1.5f*cap_scale}
Ctap_a30 a30 0 {1.5f*cap_scale}
Ctap_b30 b30 0 {1.5f*cap_scale}
Ctap_a31 a31 0 {1.5f*cap_scale}
Ctap_b31 b31 0 {1.5f*cap_scale}
Ctap_a32 a32 0 {1.5f*cap_scale}
Ctap_b32 b32 0 {1.5f*cap_scale}
Ctap_a33 a33 0 {1.5f*cap_scale}
Ctap_b33 b33 0 {1.5f*cap_scale}
Ctap_a34 a34 0 {1.5f*cap_scale}
Ctap_b34 b34 0 {1.5f*cap_scale}

* one travelling edge, between n34 and n0
.ic v(xring.n0)=0.4 v(xring.n1)=0 v(xring.n2)=0.4 v(xring.n3)=0 v(xring.n4)=0.4 v(xring.n5)=0
+ v(xring.n6)=0.4 v(xring.n7)=0 v(xring.n8)=0.4 v(xring.n9)=0 v(xring.n10)=0.4 v(xring.n11)=0
+ v(xring.n12)=0.4 v(xring.n13)=0 v(xring.n14)=0.4 v(xring.n15)=0 v(xring.n16)=0.4 v(xring.n17)=0
+ v(xring.n18)=0.4 v(xring.n19)=0 v(xring.n20)=0.4 v(xring.n21)=0 v(xring.n22)=0.4 v(xring.n23)=0
+ v(xring.n24)=0.4 v(xring.n25)=0 v(xring.n26)=0.4 v(xring.n27)=0 v(xring.n28)=0.4 v(xring.n29)=0
+ v(xring.n30)=0.4 v(xring.n31)=0 v(xring.n32)=0.4 v(xring.n33)=0 v(xring.n34)=0.4

.options method=trap

.control

* each point starts from the operating point of the supply chain with the ring preset
* fall 2 to fall 3 of n0 is one period, and band 11 at code 0 falls the third time near 11.7 ns at ss, -40 C
* the highest code runs with a 3 ps step because trap stops on vhi at ff, -40 C with 10 ps

* band 00
alterparam b0_on=0
alterparam b1_on=0
alterparam code_on=0
reset
tran 2p 8n 0 10p
meas tran first when v(xring.n0)=0.2 fall=2
meas tran second when v(xring.n0)=0.2 fall=3
let f00_low = 1e-6 / (second - first)
echo "band00_low_mhz = $&f00_low"
set f00_low = "$&f00_low"
alterparam b0_on=0
alterparam b1_on=0
alterparam code_on=1
reset
tran 2p 5n 0 3p
meas tran first when v(xring.n0)=0.31 fall=2
meas tran second when v(xring.n0)=0.31 fall=3
let f00_high = 1e-6 / (second - first)
echo "band00_high_mhz = $&f00_high"
set f00_high = "$&f00_high"

* band 01
alterparam b0_on=1
alterparam b1_on=0
alterparam code_on=0
reset
tran 2p 9.5n 0 10p
meas tran first when v(xring.n0)=0.2 fall=2
meas tran second when v(xring.n0)=0.2 fall=3
let f01_low = 1e-6 / (second - first)
echo "band01_low_mhz = $&f01_low"
set f01_low = "$&f01_low"
alterparam b0_on=1
alterparam b1_on=0
alterparam code_on=1
reset
tran 2p 5.5n 0 3p
meas tran first when v(xring.n0)=0.31 fall=2
meas tran second when v(xring.n0)=0.31 fall=3
let f01_high = 1e-6 / (second - first)
echo "band01_high_mhz = $&f01_high"
set f01_high = "$&f01_high"

* band 10
alterparam b0_on=0
alterparam b1_on=1
alterparam code_on=0
reset
tran 2p 11n 0 10p
meas tran first when v(xring.n0)=0.2 fall=2
meas tran second when v(xring.n0)=0.2 fall=3
let f10_low = 1e-6 / (second - first)
echo "band10_low_mhz = $&f10_low"
set f10_low = "$&f10_low"
alterparam b0_on=0
alterparam b1_on=1
alterparam code_on=1
reset
tran 2p 6n 0 3p
meas tran first when v(xring.n0)=0.31 fall=2
meas tran second when v(xring.n0)=0.31 fall=3
let f10_high = 1e-6 / (second - first)
echo "band10_high_mhz = $&f10_high"
set f10_high = "$&f10_high"

* band 11
alterparam b0_on=1
alterparam b1_on=1
alterparam code_on=0
reset
tran 2p 13n 0 10p
meas tran first when v(xring.n0)=0.2 fall=2
meas tran second when v(xring.n0)=0.2 fall=3
let f11_low = 1e-6 / (second - first)
echo "band11_low_mhz = $&f11_low"
set f11_low = "$&f11_low"
alterparam b0_on=1
alterparam b1_on=1
alterparam code_on=1
reset
tran 2p 7n 0 3p
meas tran first when v(xring.n0)=0.31 fall=2
meas tran second when v(xring.n0)=0.31 fall=3
let f11_high = 1e-6 / (second - first)
echo "band11_high_mhz = $&f11_high"
set f11_high = "$&f11_high"

* figures
* each tran opens a new plot, so results are carried in variables
* overlap of adjacent bands is (top of the slower band - bottom of the faster band) / bottom of the faster band
* band 00 is the fastest and band 11 the slowest
let overlap_a = ($f01_high - $f00_low) / $f00_low
let overlap_b = ($f10_high - $f01_low) / $f01_low
let overlap_c = ($f11_high - $f10_low) / $f10_low
let overlap = overlap_a
if overlap_b < overlap
  let overlap = overlap_b
end
if overlap_c < overlap
  let overlap = overlap_c
end
let overlap_pct = 100 * overlap
echo "fmin_mhz = $f11_low"
echo "fmax_mhz = $f00_high"
echo "band_overlap_pct = $&overlap_pct"
.endc

.end
