mode multiplexer across a x5 to x7 switch and back, on the ring and its supply chain

.include spice/combiner_x7.sp
.include spice/combiner_x5.sp
.include spice/ring35.sp

.param tstart=50p
.param t_x5=0.3n
.param t_x7=2.5n
.param t_back=5n
.param code=64

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vmux vdd_mux 0 {vdd}
Vout vdd_out 0 {vdd}

* supply chain
xbias vhi vlo ibias vdd vss bias
xladder c0 c1 c2 c3 c4 c5 c6 vhi vlo vctl vdd vss dac_ladder
xregulator vctl ibias vreg vready vdd vss regulator
cw_vhi vhi vss {0.15f*wire_scale*cap_scale}
cw_vlo vlo vss {0.15f*wire_scale*cap_scale}
cw_ibias ibias vss {0.15f*wire_scale*cap_scale}
cw_vctl vctl vss {0.15f*wire_scale*cap_scale}

* ladder code from the logic
bcode0 c0_level vss v = vdd*(floor(code/1) - 2*floor(code/2))
rcode0 c0_level c0 2k
bcode1 c1_level vss v = vdd*(floor(code/2) - 2*floor(code/4))
rcode1 c1_level c1 2k
bcode2 c2_level vss v = vdd*(floor(code/4) - 2*floor(code/8))
rcode2 c2_level c2 2k
bcode3 c3_level vss v = vdd*(floor(code/8) - 2*floor(code/16))
rcode3 c3_level c3 2k
bcode4 c4_level vss v = vdd*(floor(code/16) - 2*floor(code/32))
rcode4 c4_level c4 2k
bcode5 c5_level vss v = vdd*(floor(code/32) - 2*floor(code/64))
rcode5 c5_level c5 2k
bcode6 c6_level vss v = vdd*(floor(code/64) - 2*floor(code/128))
rcode6 c6_level c6 2k

* ring in band 00, hold and injection idle
Xring vss vss vss vreg vss vss vss
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 a33 a34
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34
+ vreg vss ring35

* combined taps carry their wire, the rest a slice-sized load
cwb0 b0 vss {0.5f*wire_scale*cap_scale}
cwb5 b5 vss {0.5f*wire_scale*cap_scale}
cwb10 b10 vss {0.5f*wire_scale*cap_scale}
cwb15 b15 vss {0.5f*wire_scale*cap_scale}
cwb20 b20 vss {0.5f*wire_scale*cap_scale}
cwb25 b25 vss {0.5f*wire_scale*cap_scale}
cwb30 b30 vss {0.5f*wire_scale*cap_scale}
cwa0 a0 vss {0.5f*wire_scale*cap_scale}
cwa7 a7 vss {0.5f*wire_scale*cap_scale}
cwa14 a14 vss {0.5f*wire_scale*cap_scale}
cwa21 a21 vss {0.5f*wire_scale*cap_scale}
cwa28 a28 vss {0.5f*wire_scale*cap_scale}
ctap_a1 a1 vss {1.5f*cap_scale}
ctap_a2 a2 vss {1.5f*cap_scale}
ctap_a3 a3 vss {1.5f*cap_scale}
ctap_a4 a4 vss {1.5f*cap_scale}
ctap_a5 a5 vss {1.5f*cap_scale}
ctap_a6 a6 vss {1.5f*cap_scale}
ctap_a8 a8 vss {1.5f*cap_scale}
ctap_a9 a9 vss {1.5f*cap_scale}
ctap_a10 a10 vss {1.5f*cap_scale}
ctap_a11 a11 vss {1.5f*cap_scale}
ctap_a12 a12 vss {1.5f*cap_scale}
ctap_a13 a13 vss {1.5f*cap_scale}
ctap_a15 a15 vss {1.5f*cap_scale}
ctap_a16 a16 vss {1.5f*cap_scale}
ctap_a17 a17 vss {1.5f*cap_scale}
ctap_a18 a18 vss {1.5f*cap_scale}
ctap_a19 a19 vss {1.5f*cap_scale}
ctap_a20 a20 vss {1.5f*cap_scale}
ctap_a22 a22 vss {1.5f*cap_scale}
ctap_a23 a23 vss {1.5f*cap_scale}
ctap_a24 a24 vss {1.5f*cap_scale}
ctap_a25 a25 vss {1.5f*cap_scale}
ctap_a26 a26 vss {1.5f*cap_scale}
ctap_a27 a27 vss {1.5f*cap_scale}
ctap_a29 a29 vss {1.5f*cap_scale}
ctap_a30 a30 vss {1.5f*cap_scale}
ctap_a31 a31 vss {1.5f*cap_scale}
ctap_a32 a32 vss {1.5f*cap_scale}
ctap_a33 a33 vss {1.5f*cap_scale}
ctap_a34 a34 vss {1.5f*cap_scale}
ctap_b1 b1 vss {1.5f*cap_scale}
ctap_b2 b2 vss {1.5f*cap_scale}
ctap_b3 b3 vss {1.5f*cap_scale}
ctap_b4 b4 vss {1.5f*cap_scale}
ctap_b6 b6 vss {1.5f*cap_scale}
ctap_b7 b7 vss {1.5f*cap_scale}
ctap_b8 b8 vss {1.5f*cap_scale}
ctap_b9 b9 vss {1.5f*cap_scale}
ctap_b11 b11 vss {1.5f*cap_scale}
ctap_b12 b12 vss {1.5f*cap_scale}
ctap_b13 b13 vss {1.5f*cap_scale}
ctap_b14 b14 vss {1.5f*cap_scale}
ctap_b16 b16 vss {1.5f*cap_scale}
ctap_b17 b17 vss {1.5f*cap_scale}
ctap_b18 b18 vss {1.5f*cap_scale}
ctap_b19 b19 vss {1.5f*cap_scale}
ctap_b21 b21 vss {1.5f*cap_scale}
ctap_b22 b22 vss {1.5f*cap_scale}
ctap_b23 b23 vss {1.5f*cap_scale}
ctap_b24 b24 vss {1.5f*cap_scale}
ctap_b26 b26 vss {1.5f*cap_scale}
ctap_b27 b27 vss {1.5f*cap_scale}
ctap_b28 b28 vss {1.5f*cap_scale}
ctap_b29 b29 vss {1.5f*cap_scale}
ctap_b31 b31 vss {1.5f*cap_scale}
ctap_b32 b32 vss {1.5f*cap_scale}
ctap_b33 b33 vss {1.5f*cap_scale}
ctap_b34 b34 vss {1.5f*cap_scale}

* one edge, held at n0 for the operating point
.ic v(xring.n0)=0

* select drivers, sel1 sel0 go 00, 01, 10, 01
Vsel0 sel0_src vss pwl(0 {vdd} {t_x5} {vdd} {t_x5+20p} 0 {t_x7} 0 {t_x7+20p} {vdd} {t_back} {vdd} {t_back+20p} 0)
Vsel1 sel1_src vss pwl(0 {vdd} {t_x7} {vdd} {t_x7+20p} 0 {t_back} 0 {t_back+20p} {vdd})
Npsel0 sel0 sel0_src vdd vdd pmos_lvt l=20n nfin=2
Nnsel0 sel0 sel0_src vss vss nmos_lvt l=20n nfin=2
Npsel1 sel1 sel1_src vdd vdd pmos_lvt l=20n nfin=2
Nnsel1 sel1 sel1_src vss vss nmos_lvt l=20n nfin=2
Cwsel0 sel0 vss {0.15f*wire_scale*cap_scale}
Cwsel1 sel1 vss {0.15f*wire_scale*cap_scale}

* combiners and shifters
Xc7 b0 b5 b10 b15 b20 b25 b30 x7 vreg vss combiner_x7
Xc5 a0 a7 a14 a21 a28 x5 vreg vss combiner_x5
Xls7 x7 x7_shifted vreg vdd vss level_shift
Xls5 x5 x5_shifted vreg vdd vss level_shift
Cwx7 x7 vss {0.15f*wire_scale*cap_scale}
Cwx5 x5 vss {0.15f*wire_scale*cap_scale}
Cwx7s x7_shifted vss {0.15f*wire_scale*cap_scale}
Cwx5s x5_shifted vss {0.15f*wire_scale*cap_scale}

* multiplexer, output buffer and clock-tree load
Xmux x5_shifted x7_shifted sel0 sel1 mux_out vdd_mux vss mode_mux
Xout mux_out clk_out vdd_out vss out_buffer
Cwmux mux_out vss {0.15f*wire_scale*cap_scale}
Ctree clk_out vss {20f*cap_scale}

.options method=trap

.control

* code for 560 MHz: ring runs at two codes, then one at the interpolated code
save v(xring.n0) v(vreg)
let codes = vector(3)
let frequencies = vector(3)
compose codes values 64 127 0
let run = 0
while run < 3
  if run eq 2
    let slope = (frequencies[1] - frequencies[0])/(codes[1] - codes[0])
    let codes[2] = floor(codes[1] + (560 - frequencies[1])/slope + 0.5)
    if codes[2] gt 127
      let codes[2] = 127
    end
    if codes[2] lt 0
      let codes[2] = 0
    end
  end
  let this_code = codes[run]
  alterparam code = $&this_code
  reset
  tran 10p 9n 0 5p
  let threshold = v(vreg)[0]/2
  meas tran fall2 when v(xring.n0)=$&threshold fall=2
  meas tran fall4 when v(xring.n0)=$&threshold fall=4
  let frequencies[run] = 2e-6/(fall4 - fall2)
  let this_frequency = frequencies[run]
  echo "search_code$&run = $&this_code"
  echo "search_mhz$&run = $&this_frequency"
  let run = run + 1
end

* final code between the two runs nearest 560 MHz
let near_a = 2
let near_b = 1
if abs(frequencies[0] - 560) lt abs(frequencies[1] - 560)
  let near_b = 0
end
let slope = (frequencies[near_a] - frequencies[near_b])/(codes[near_a] - codes[near_b] + 1e-9)
let ring_code = codes[2]
if abs(codes[near_a] - codes[near_b]) gt 0.5
  let ring_code = floor(codes[near_a] + (560 - frequencies[near_a])/slope + 0.5)
end
if ring_code gt 127
  let ring_code = 127
end
if ring_code lt 0
  let ring_code = 0
end
echo "ring_code = $&ring_code"
alterparam code = $&ring_code
reset
save v(clk_out) v(vdd) v(vreg) v(xring.n0) vmux#branch vout#branch
tran 1p 7.5n
let threshold = v(vreg)[0]/2
meas tran ring_fall2 when v(xring.n0)=$&threshold fall=2
meas tran ring_fall3 when v(xring.n0)=$&threshold fall=3
let ring_mhz = 1e-6/(ring_fall3 - ring_fall2)
meas tran vreg_v avg v(vreg) from=3.8n to=4.82n
echo "ring_mhz = $&ring_mhz"
echo "vreg_v = $&vreg_v"

* supply currents in the x7 interval
meas tran imux avg i(vmux) from=3.8n to=4.82n
meas tran iout avg i(vout) from=3.8n to=4.82n
let mux_vdd_ua = -1e6*imux
let out_vdd_ua = -1e6*iout
echo "mux_vdd_ua = $&mux_vdd_ua"
echo "out_vdd_ua = $&out_vdd_ua"

* crossings of the buffered output
linearize v(clk_out) v(vdd)
let half = v(vdd)[0]/2
let n = length(time)

* output edges, 10 to 90 %
let low_level = v(vdd)[0]*0.1
let high_level = v(vdd)[0]*0.9
meas tran rise_time trig v(clk_out) val=$&low_level rise=1 td=3.9n targ v(clk_out) val=$&high_level rise=1 td=3.9n
meas tran fall_time trig v(clk_out) val=$&high_level fall=1 td=3.9n targ v(clk_out) val=$&low_level fall=1 td=3.9n
let out_rise_ps = rise_time*1e12
let out_fall_ps = fall_time*1e12
echo "out_rise_ps = $&out_rise_ps"
echo "out_fall_ps = $&out_fall_ps"

let high = v(clk_out) gt half
let flips = abs(high[1,n-1] - high[0,n-2])
let count = mean(flips)*length(flips)
echo "crossings = $&count"

* crossing times
let times = vector(count)
let k = 1
while k le count
  meas tran tcross when v(clk_out)=$&half cross=$&k
  let times[k-1] = tcross
  let k = k + 1
end

* phases from 1.8 ns on, against the x7 period in the middle of the x7 interval
let phases = times[1,count-1] - times[0,count-2]
let starts = times[0,count-2]
let late = starts gt 1.8n
let inside7 = (starts gt 3.8n) and (starts lt 4.8n)
let period7 = 2*mean(phases*inside7)/mean(inside7)
let inside5 = (starts gt 6.2n) and (starts lt 7.3n)
let period5 = 2*mean(phases*inside5)/mean(inside5)
let shortest = 1
let j = 0
while j lt count-1
  if late[j] and (phases[j] lt shortest)
    let shortest = phases[j]
  end
  let j = j + 1
end
let min_phase_pct = 100*shortest/period7
let x7_period_ps = period7*1e12
let x5_period_ps = period5*1e12
echo "x7_period_ps = $&x7_period_ps"
echo "x5_period_ps = $&x5_period_ps"
echo "min_phase_pct = $&min_phase_pct"

rusage totalcputime
.endc

.end
