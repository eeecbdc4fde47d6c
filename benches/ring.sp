ring oscillator bands on the supply chain, with the combiners' and shifters' inputs on the taps

.include spice/ring35.sp

.param code_on=0 b0_on=0 b1_on=0

* slice inputs on a combined tap: its own closing inverter, the next slice's opening inverter and the
* pass-gate diffusion, with the inverters' outputs left on their wire loads
.subckt slice_inputs tap vreg vss
Nclose_n close tap vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nclose_p close tap vreg vreg pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nopen_n open tap vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nopen_p open tap vreg vreg pmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Npass_n tap vss vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Npass_p tap vreg vreg vreg pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07
Cwire tap vss {0.5f*wire_scale*cap_scale}
Cclose close vss {0.15f*wire_scale*cap_scale}
Copen open vss {0.15f*wire_scale*cap_scale}
.ends

* a level shifter's input inverter
.subckt shifter_input in vreg vss
Nin_n in_n in vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nin_p in_n in vreg vreg pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Cin_n in_n vss {0.15f*wire_scale*cap_scale}
.ends

vdd vdd 0 {vdd}

* supply chain
xbias vhi vlo ibias vdd 0 bias
xdac c0 c1 c2 c3 c4 c5 c6 vhi vlo vctl vdd 0 dac_ladder
xreg vctl ibias vreg vready vdd 0 regulator
cw_vhi vhi 0 {0.15f*wire_scale*cap_scale}
cw_vlo vlo 0 {0.15f*wire_scale*cap_scale}
cw_ibias ibias 0 {0.15f*wire_scale*cap_scale}
cw_vctl vctl 0 {0.15f*wire_scale*cap_scale}

* dac code from the logic, all bits together for codes 0 and 127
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
xring band0 band1 0 vreg 0 0 0
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 a33 a34
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34
+ vreg 0 ring35

* tap loads as in the core
xslice_a0 a0 vreg 0 slice_inputs
xslice_a7 a7 vreg 0 slice_inputs
xslice_a14 a14 vreg 0 slice_inputs
xslice_a21 a21 vreg 0 slice_inputs
xslice_a28 a28 vreg 0 slice_inputs
xslice_b0 b0 vreg 0 slice_inputs
xslice_b5 b5 vreg 0 slice_inputs
xslice_b10 b10 vreg 0 slice_inputs
xslice_b15 b15 vreg 0 slice_inputs
xslice_b20 b20 vreg 0 slice_inputs
xslice_b25 b25 vreg 0 slice_inputs
xslice_b30 b30 vreg 0 slice_inputs
xshift_a0 a0 vreg 0 shifter_input
xshift_a17 a17 vreg 0 shifter_input
xshift_b0 b0 vreg 0 shifter_input
xshift_b5 b5 vreg 0 shifter_input
xshift_b10 b10 vreg 0 shifter_input
xshift_b15 b15 vreg 0 shifter_input
xshift_b20 b20 vreg 0 shifter_input
xshift_b25 b25 vreg 0 shifter_input
xshift_b30 b30 vreg 0 shifter_input
cw_a1 a1 0 {0.15f*wire_scale*cap_scale}
cw_a2 a2 0 {0.15f*wire_scale*cap_scale}
cw_a3 a3 0 {0.15f*wire_scale*cap_scale}
cw_a4 a4 0 {0.15f*wire_scale*cap_scale}
cw_a5 a5 0 {0.15f*wire_scale*cap_scale}
cw_a6 a6 0 {0.15f*wire_scale*cap_scale}
cw_a8 a8 0 {0.15f*wire_scale*cap_scale}
cw_a9 a9 0 {0.15f*wire_scale*cap_scale}
cw_a10 a10 0 {0.15f*wire_scale*cap_scale}
cw_a11 a11 0 {0.15f*wire_scale*cap_scale}
cw_a12 a12 0 {0.15f*wire_scale*cap_scale}
cw_a13 a13 0 {0.15f*wire_scale*cap_scale}
cw_a15 a15 0 {0.15f*wire_scale*cap_scale}
cw_a16 a16 0 {0.15f*wire_scale*cap_scale}
cw_a17 a17 0 {0.15f*wire_scale*cap_scale}
cw_a18 a18 0 {0.15f*wire_scale*cap_scale}
cw_a19 a19 0 {0.15f*wire_scale*cap_scale}
cw_a20 a20 0 {0.15f*wire_scale*cap_scale}
cw_a22 a22 0 {0.15f*wire_scale*cap_scale}
cw_a23 a23 0 {0.15f*wire_scale*cap_scale}
cw_a24 a24 0 {0.15f*wire_scale*cap_scale}
cw_a25 a25 0 {0.15f*wire_scale*cap_scale}
cw_a26 a26 0 {0.15f*wire_scale*cap_scale}
cw_a27 a27 0 {0.15f*wire_scale*cap_scale}
cw_a29 a29 0 {0.15f*wire_scale*cap_scale}
cw_a30 a30 0 {0.15f*wire_scale*cap_scale}
cw_a31 a31 0 {0.15f*wire_scale*cap_scale}
cw_a32 a32 0 {0.15f*wire_scale*cap_scale}
cw_a33 a33 0 {0.15f*wire_scale*cap_scale}
cw_a34 a34 0 {0.15f*wire_scale*cap_scale}
cw_b1 b1 0 {0.15f*wire_scale*cap_scale}
cw_b2 b2 0 {0.15f*wire_scale*cap_scale}
cw_b3 b3 0 {0.15f*wire_scale*cap_scale}
cw_b4 b4 0 {0.15f*wire_scale*cap_scale}
cw_b6 b6 0 {0.15f*wire_scale*cap_scale}
cw_b7 b7 0 {0.15f*wire_scale*cap_scale}
cw_b8 b8 0 {0.15f*wire_scale*cap_scale}
cw_b9 b9 0 {0.15f*wire_scale*cap_scale}
cw_b11 b11 0 {0.15f*wire_scale*cap_scale}
cw_b12 b12 0 {0.15f*wire_scale*cap_scale}
cw_b13 b13 0 {0.15f*wire_scale*cap_scale}
cw_b14 b14 0 {0.15f*wire_scale*cap_scale}
cw_b16 b16 0 {0.15f*wire_scale*cap_scale}
cw_b17 b17 0 {0.15f*wire_scale*cap_scale}
cw_b18 b18 0 {0.15f*wire_scale*cap_scale}
cw_b19 b19 0 {0.15f*wire_scale*cap_scale}
cw_b21 b21 0 {0.15f*wire_scale*cap_scale}
cw_b22 b22 0 {0.15f*wire_scale*cap_scale}
cw_b23 b23 0 {0.15f*wire_scale*cap_scale}
cw_b24 b24 0 {0.15f*wire_scale*cap_scale}
cw_b26 b26 0 {0.15f*wire_scale*cap_scale}
cw_b27 b27 0 {0.15f*wire_scale*cap_scale}
cw_b28 b28 0 {0.15f*wire_scale*cap_scale}
cw_b29 b29 0 {0.15f*wire_scale*cap_scale}
cw_b31 b31 0 {0.15f*wire_scale*cap_scale}
cw_b32 b32 0 {0.15f*wire_scale*cap_scale}
cw_b33 b33 0 {0.15f*wire_scale*cap_scale}
cw_b34 b34 0 {0.15f*wire_scale*cap_scale}

* one edge, started by holding n0 low for the operating point
* the rest of the ring then solves to the levels of a running ring, so vreg starts near its final value
.ic v(xring.n0)=0

.options method=trap xmu=0.45 rshunt=1e9

.control

* each point starts from the operating point of the supply chain with the ring held at one edge,
* runs 3 ns for the edge to form, and reads two periods of n0 at half of vreg from there
* the step is 10 ps at code 0 and 5 ps at code 127, because longer steps stop with a timestep too small
* when cold at the top code, where the unloaded tap buffer outputs switch in about 10 ps
* xmu below 0.5 adds a little damping to the trapezoidal rule, and every node carries a 1 Gohm shunt
* as a solver aid (0.5 nA at 0.5 V)
set drift_worst = 0

* band 00, code 0
alterparam b0_on=0
alterparam b1_on=0
alterparam code_on=0
reset
tran 10p 15n 0 10p
meas tran vreg_edge avg v(vreg) from=2n to=3n
let threshold = vreg_edge/2
meas tran edge1 when v(xring.n0)=$&threshold fall=1 td=3n
meas tran edge2 when v(xring.n0)=$&threshold fall=2 td=3n
meas tran edge3 when v(xring.n0)=$&threshold fall=3 td=3n
meas tran vreg_first avg v(vreg) from=$&edge1 to=$&edge2
meas tran vreg_second avg v(vreg) from=$&edge2 to=$&edge3
let frequency = 2e-6/(edge3 - edge1)
let drift = 1e3*abs(vreg_second - vreg_first)
echo "band00_low_mhz = $&frequency"
echo "band00_low_vreg = $&vreg_first"
set band00_low = "$&frequency"
if drift gt $drift_worst
  set drift_worst = "$&drift"
end

* band 00, code 127
alterparam b0_on=0
alterparam b1_on=0
alterparam code_on=1
reset
tran 5p 14n 0 5p
meas tran vreg_edge avg v(vreg) from=2n to=3n
let threshold = vreg_edge/2
meas tran edge1 when v(xring.n0)=$&threshold fall=1 td=3n
meas tran edge2 when v(xring.n0)=$&threshold fall=2 td=3n
meas tran edge3 when v(xring.n0)=$&threshold fall=3 td=3n
meas tran vreg_first avg v(vreg) from=$&edge1 to=$&edge2
meas tran vreg_second avg v(vreg) from=$&edge2 to=$&edge3
let frequency = 2e-6/(edge3 - edge1)
let drift = 1e3*abs(vreg_second - vreg_first)
echo "band00_high_mhz = $&frequency"
echo "band00_high_vreg = $&vreg_first"
set band00_high = "$&frequency"
if drift gt $drift_worst
  set drift_worst = "$&drift"
end

* band 01, code 0
alterparam b0_on=1
alterparam b1_on=0
alterparam code_on=0
reset
tran 10p 15n 0 10p
meas tran vreg_edge avg v(vreg) from=2n to=3n
let threshold = vreg_edge/2
meas tran edge1 when v(xring.n0)=$&threshold fall=1 td=3n
meas tran edge2 when v(xring.n0)=$&threshold fall=2 td=3n
meas tran edge3 when v(xring.n0)=$&threshold fall=3 td=3n
meas tran vreg_first avg v(vreg) from=$&edge1 to=$&edge2
meas tran vreg_second avg v(vreg) from=$&edge2 to=$&edge3
let frequency = 2e-6/(edge3 - edge1)
let drift = 1e3*abs(vreg_second - vreg_first)
echo "band01_low_mhz = $&frequency"
echo "band01_low_vreg = $&vreg_first"
set band01_low = "$&frequency"
if drift gt $drift_worst
  set drift_worst = "$&drift"
end

* band 01, code 127
alterparam b0_on=1
alterparam b1_on=0
alterparam code_on=1
reset
tran 5p 14n 0 5p
meas tran vreg_edge avg v(vreg) from=2n to=3n
let threshold = vreg_edge/2
meas tran edge1 when v(xring.n0)=$&threshold fall=1 td=3n
meas tran edge2 when v(xring.n0)=$&threshold fall=2 td=3n
meas tran edge3 when v(xring.n0)=$&threshold fall=3 td=3n
meas tran vreg_first avg v(vreg) from=$&edge1 to=$&edge2
meas tran vreg_second avg v(vreg) from=$&edge2 to=$&edge3
let frequency = 2e-6/(edge3 - edge1)
let drift = 1e3*abs(vreg_second - vreg_first)
echo "band01_high_mhz = $&frequency"
echo "band01_high_vreg = $&vreg_first"
set band01_high = "$&frequency"
if drift gt $drift_worst
  set drift_worst = "$&drift"
end

* band 10, code 0
alterparam b0_on=0
alterparam b1_on=1
alterparam code_on=0
reset
tran 10p 19n 0 10p
meas tran vreg_edge avg v(vreg) from=2n to=3n
let threshold = vreg_edge/2
meas tran edge1 when v(xring.n0)=$&threshold fall=1 td=3n
meas tran edge2 when v(xring.n0)=$&threshold fall=2 td=3n
meas tran edge3 when v(xring.n0)=$&threshold fall=3 td=3n
meas tran vreg_first avg v(vreg) from=$&edge1 to=$&edge2
meas tran vreg_second avg v(vreg) from=$&edge2 to=$&edge3
let frequency = 2e-6/(edge3 - edge1)
let drift = 1e3*abs(vreg_second - vreg_first)
echo "band10_low_mhz = $&frequency"
echo "band10_low_vreg = $&vreg_first"
set band10_low = "$&frequency"
if drift gt $drift_worst
  set drift_worst = "$&drift"
end

* band 10, code 127
alterparam b0_on=0
alterparam b1_on=1
alterparam code_on=1
reset
tran 5p 14n 0 5p
meas tran vreg_edge avg v(vreg) from=2n to=3n
let threshold = vreg_edge/2
meas tran edge1 when v(xring.n0)=$&threshold fall=1 td=3n
meas tran edge2 when v(xring.n0)=$&threshold fall=2 td=3n
meas tran edge3 when v(xring.n0)=$&threshold fall=3 td=3n
meas tran vreg_first avg v(vreg) from=$&edge1 to=$&edge2
meas tran vreg_second avg v(vreg) from=$&edge2 to=$&edge3
let frequency = 2e-6/(edge3 - edge1)
let drift = 1e3*abs(vreg_second - vreg_first)
echo "band10_high_mhz = $&frequency"
echo "band10_high_vreg = $&vreg_first"
set band10_high = "$&frequency"
if drift gt $drift_worst
  set drift_worst = "$&drift"
end

* band 11, code 0
alterparam b0_on=1
alterparam b1_on=1
alterparam code_on=0
reset
tran 10p 19n 0 10p
meas tran vreg_edge avg v(vreg) from=2n to=3n
let threshold = vreg_edge/2
meas tran edge1 when v(xring.n0)=$&threshold fall=1 td=3n
meas tran edge2 when v(xring.n0)=$&threshold fall=2 td=3n
meas tran edge3 when v(xring.n0)=$&threshold fall=3 td=3n
meas tran vreg_first avg v(vreg) from=$&edge1 to=$&edge2
meas tran vreg_second avg v(vreg) from=$&edge2 to=$&edge3
let frequency = 2e-6/(edge3 - edge1)
let drift = 1e3*abs(vreg_second - vreg_first)
echo "band11_low_mhz = $&frequency"
echo "band11_low_vreg = $&vreg_first"
set band11_low = "$&frequency"
if drift gt $drift_worst
  set drift_worst = "$&drift"
end

* band 11, code 127
alterparam b0_on=1
alterparam b1_on=1
alterparam code_on=1
reset
tran 5p 14n 0 5p
meas tran vreg_edge avg v(vreg) from=2n to=3n
let threshold = vreg_edge/2
meas tran edge1 when v(xring.n0)=$&threshold fall=1 td=3n
meas tran edge2 when v(xring.n0)=$&threshold fall=2 td=3n
meas tran edge3 when v(xring.n0)=$&threshold fall=3 td=3n
meas tran vreg_first avg v(vreg) from=$&edge1 to=$&edge2
meas tran vreg_second avg v(vreg) from=$&edge2 to=$&edge3
let frequency = 2e-6/(edge3 - edge1)
let drift = 1e3*abs(vreg_second - vreg_first)
echo "band11_high_mhz = $&frequency"
echo "band11_high_vreg = $&vreg_first"
set band11_high = "$&frequency"
if drift gt $drift_worst
  set drift_worst = "$&drift"
end

* figures
* each tran opens a new plot, so results are carried in variables
* overlap of adjacent bands is (top of the slower band - bottom of the faster band) / bottom of the faster band,
* and band 00 is the fastest
let overlap_a = ($band01_high - $band00_low) / $band00_low
let overlap_b = ($band10_high - $band01_low) / $band01_low
let overlap_c = ($band11_high - $band10_low) / $band10_low
let overlap = overlap_a
if overlap_b < overlap
  let overlap = overlap_b
end
if overlap_c < overlap
  let overlap = overlap_c
end
let overlap_pct = 100 * overlap
echo "fmin_mhz = $band11_low"
echo "fmax_mhz = $band00_high"
echo "band_overlap_pct = $&overlap_pct"
echo "vreg_drift_mv = $drift_worst"
.endc

.end
