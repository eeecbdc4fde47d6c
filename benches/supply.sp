supply chain testbench: bias, ladder and regulator with a ring stand-in load

.param ramp=200n

* supply and per-block current sense
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vsense_bias vdd vdd_bias 0
vsense_ladder vdd vdd_ladder 0
vsense_regulator vdd vdd_regulator 0
vsense_dropout vdd vdd_dropout 0

* code inputs
* vcode sets the code of the load sweeps and stays at 0 in the transient. Each bit is a ramp
* over the half code above its integer code, which keeps an integer code clear of the floor
* steps, which made the load sweep at code 127 fail (ff, 125 C)
vcode code 0 dc 0
bcode0 c0_bit 0 v = vdd*((floor((v(code) + 0.5)/1) + max(0, ((v(code) + 0.5)/1 - floor((v(code) + 0.5)/1) - 0.5)/0.5)) - 2*(floor((v(code) + 0.5)/2) + max(0, ((v(code) + 0.5)/2 - floor((v(code) + 0.5)/2) - 0.75)/0.25)))
bcode1 c1_bit 0 v = vdd*((floor((v(code) + 0.5)/2) + max(0, ((v(code) + 0.5)/2 - floor((v(code) + 0.5)/2) - 0.75)/0.25)) - 2*(floor((v(code) + 0.5)/4) + max(0, ((v(code) + 0.5)/4 - floor((v(code) + 0.5)/4) - 0.875)/0.125)))
bcode2 c2_bit 0 v = vdd*((floor((v(code) + 0.5)/4) + max(0, ((v(code) + 0.5)/4 - floor((v(code) + 0.5)/4) - 0.875)/0.125)) - 2*(floor((v(code) + 0.5)/8) + max(0, ((v(code) + 0.5)/8 - floor((v(code) + 0.5)/8) - 0.9375)/0.0625)))
bcode3 c3_bit 0 v = vdd*((floor((v(code) + 0.5)/8) + max(0, ((v(code) + 0.5)/8 - floor((v(code) + 0.5)/8) - 0.9375)/0.0625)) - 2*(floor((v(code) + 0.5)/16) + max(0, ((v(code) + 0.5)/16 - floor((v(code) + 0.5)/16) - 0.96875)/0.03125)))
bcode4 c4_bit 0 v = vdd*((floor((v(code) + 0.5)/16) + max(0, ((v(code) + 0.5)/16 - floor((v(code) + 0.5)/16) - 0.96875)/0.03125)) - 2*(floor((v(code) + 0.5)/32) + max(0, ((v(code) + 0.5)/32 - floor((v(code) + 0.5)/32) - 0.984375)/0.015625)))
bcode5 c5_bit 0 v = vdd*((floor((v(code) + 0.5)/32) + max(0, ((v(code) + 0.5)/32 - floor((v(code) + 0.5)/32) - 0.984375)/0.015625)) - 2*(floor((v(code) + 0.5)/64) + max(0, ((v(code) + 0.5)/64 - floor((v(code) + 0.5)/64) - 0.9921875)/0.0078125)))
bcode6 c6_bit 0 v = vdd*((floor((v(code) + 0.5)/64) + max(0, ((v(code) + 0.5)/64 - floor((v(code) + 0.5)/64) - 0.9921875)/0.0078125)) - 2*(floor((v(code) + 0.5)/128) + max(0, ((v(code) + 0.5)/128 - floor((v(code) + 0.5)/128) - 0.99609375)/0.00390625)))
vcode0 c0_source c0_bit dc 0
vcode1 c1_source c1_bit dc 0
vcode2 c2_source c2_bit dc 0
vcode3 c3_source c3_bit dc 0
vcode4 c4_source c4_bit dc 0
vcode5 c5_source c5_bit dc 0
vcode6 c6_source c6_bit dc 0
rcode0 c0_source c0 1k
rcode1 c1_source c1 1k
rcode2 c2_source c2 1k
rcode3 c3_source c3 1k
rcode4 c4_source c4 1k
rcode5 c5_source c5 1k
rcode6 c6_source c6 1k
cw_c0 c0 0 {0.15f*wire_scale*cap_scale}
cw_c1 c1 0 {0.15f*wire_scale*cap_scale}
cw_c2 c2 0 {0.15f*wire_scale*cap_scale}
cw_c3 c3 0 {0.15f*wire_scale*cap_scale}
cw_c4 c4 0 {0.15f*wire_scale*cap_scale}
cw_c5 c5 0 {0.15f*wire_scale*cap_scale}
cw_c6 c6 0 {0.15f*wire_scale*cap_scale}

* supply chain
xbias vhi vlo ibias vdd_bias 0 bias
xladder c0 c1 c2 c3 c4 c5 c6 vhi vlo vctl vdd_ladder 0 dac_ladder
xregulator vctl ibias vreg vreg_sense vready vdd_regulator 0 regulator
* loop break at the feedback input, open in the ac runs alone
vbreak vreg_sense vreg dc 0 ac 0
cw_vhi vhi 0 {0.15f*wire_scale*cap_scale}
cw_vlo vlo 0 {0.15f*wire_scale*cap_scale}
cw_ibias ibias 0 {0.15f*wire_scale*cap_scale}
cw_vctl vctl 0 {0.15f*wire_scale*cap_scale}

* ladder copy for the code table
* The code table is solved on a second bias and ladder, one operating point a code, with the rest
* of the bench unpowered. A dc sweep through ramped bits stopped at ss, -40 C wherever a bit
* crossed its buffer threshold, with or without the regulators in the matrix.
vsweep_supply vdd_sweep 0 {vdd}
vsweep_bit0 c0_sweep_bit 0 dc 0
vsweep_bit1 c1_sweep_bit 0 dc 0
vsweep_bit2 c2_sweep_bit 0 dc 0
vsweep_bit3 c3_sweep_bit 0 dc 0
vsweep_bit4 c4_sweep_bit 0 dc 0
vsweep_bit5 c5_sweep_bit 0 dc 0
vsweep_bit6 c6_sweep_bit 0 dc 0
rsweep0 c0_sweep_bit c0_sweep 1k
rsweep1 c1_sweep_bit c1_sweep 1k
rsweep2 c2_sweep_bit c2_sweep 1k
rsweep3 c3_sweep_bit c3_sweep 1k
rsweep4 c4_sweep_bit c4_sweep 1k
rsweep5 c5_sweep_bit c5_sweep 1k
rsweep6 c6_sweep_bit c6_sweep 1k
cw_c0_sweep c0_sweep 0 {0.15f*wire_scale*cap_scale}
cw_c1_sweep c1_sweep 0 {0.15f*wire_scale*cap_scale}
cw_c2_sweep c2_sweep 0 {0.15f*wire_scale*cap_scale}
cw_c3_sweep c3_sweep 0 {0.15f*wire_scale*cap_scale}
cw_c4_sweep c4_sweep 0 {0.15f*wire_scale*cap_scale}
cw_c5_sweep c5_sweep 0 {0.15f*wire_scale*cap_scale}
cw_c6_sweep c6_sweep 0 {0.15f*wire_scale*cap_scale}
xbias_sweep vhi_sweep vlo_sweep ibias_sweep vdd_sweep 0 bias
xladder_sweep c0_sweep c1_sweep c2_sweep c3_sweep c4_sweep c5_sweep c6_sweep vhi_sweep vlo_sweep vctl_sweep vdd_sweep 0 dac_ladder
cw_vhi_sweep vhi_sweep 0 {0.15f*wire_scale*cap_scale}
cw_vlo_sweep vlo_sweep 0 {0.15f*wire_scale*cap_scale}
cw_ibias_sweep ibias_sweep 0 {0.15f*wire_scale*cap_scale}
cw_vctl_sweep vctl_sweep 0 {0.15f*wire_scale*cap_scale}

* ring stand-in
* a current for the operating points, sweeps and transient, and a resistor for the loop gain
vsense_load vreg vreg_load 0
iring vreg_load 0 dc 0.25m
rring vreg 0 1e12

* dropout: amplifier driven to its limit, 3 mA at the window top
rdropout_control vdd dropout_control 10k
xdropout dropout_control ibias dropout_vreg dropout_vreg dropout_ready vdd_dropout 0 regulator
rdropout_load dropout_vreg 0 207

* both bias cells start from their running levels, because from a zero start at ss, -40 C
* gmin and source stepping failed and two codes settled with vreg at -0.28 V
.nodeset v(ibias)=0.33 v(xbias.pgate)={vdd-0.37} v(ibias_sweep)=0.33 v(xbias_sweep.pgate)={vdd-0.37}

* a 1 Tohm shunt on every node and a 0.1 nA current tolerance help the ladder switches converge when cold
.csparam vdd_level={vdd}
.options method=trap rshunt=1e12 abstol=1e-10

.control
set wr_singlescale

* static transfer over every code
alter vsupply dc = 0
alter iring dc = 0
setplot new
set table = $curplot
let levels = vector(128)
let previous = 0
let k = 0
while k < 128
  let bit = 0
  while bit < 7
    let now = floor(k/2^bit) - 2*floor(k/2^(bit + 1))
    let before = floor(previous/2^bit) - 2*floor(previous/2^(bit + 1))
    if now ne before
      let level = now*vdd_level
      alter vsweep_bit$&bit dc = $&level
    end
    let bit = bit + 1
  end
  op
  set point = $curplot
  setplot $table
  let levels[k] = {$point}.v(vctl_sweep)
  if k eq 0
    let vlo_v = {$point}.v(vlo_sweep)
    let vhi_v = {$point}.v(vhi_sweep)
  end
  destroy $point
  let previous = k
  let k = k + 1
end
let steps = levels[1,127] - levels[0,126]
let step_max_mv = 1e3*vecmax(steps)
let step_min_mv = 1e3*vecmin(steps)
let vctl_code0 = levels[0]
let vctl_code64 = levels[64]
let vctl_code127 = levels[127]
let inside = (levels gt (vlo_v - 5m))*(levels lt (vhi_v + 5m))
let codes_solved = 128*mean(inside)
echo "vlo_v = $&vlo_v"
echo "vhi_v = $&vhi_v"
echo "vctl_code0 = $&vctl_code0"
echo "vctl_code64 = $&vctl_code64"
echo "vctl_code127 = $&vctl_code127"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "codes_solved = $&codes_solved"
alter vsupply dc = $&vdd_level
alter iring dc = 0.25m
alter vsweep_supply dc = 0
let bit = 0
while bit < 7
  alter vsweep_bit$&bit dc = 0
  let bit = bit + 1
end

* load regulation at both ends of the window, as sweeps of the load from a solved point
set error_worst = 0
foreach code 0 127
  alter vcode dc = $code
  dc iring 0.1m 0.4m 0.05m
  let error = 1e3*abs(v(vreg) - v(vctl))
  let light = error[0]
  let heavy = error[6]
  let worst = vecmax(error)
  let regulated = v(vreg)[3]
  echo "vreg_code$code = $&regulated"
  echo "vreg_error_light_code$code = $&light"
  echo "vreg_error_heavy_code$code = $&heavy"
  if worst gt $error_worst
    set error_worst = "$&worst"
  end
end
echo "vreg_error_mv = $error_worst"

* loop gain at three codes and both ends of the load range
* The return ratio is -v(vreg)/v(vreg_sense) with the break source at 1 V in series with the
* feedback input, whose gate draws no current, and the load is a resistor sized at vctl, since
* with no load the pass device's leakage lifts vreg when hot.
alter iring dc = 0
alter vbreak ac = 1
unset wr_singlescale
foreach code 0 64 127
  alter vcode dc = $code
  op
  let level = v(vctl)
  set level = "$&level"
  foreach load 100 400
    let ohms = $level/($load*1e-6)
    alter rring = $&ohms
    ac dec 40 1k 10g
    let loop_gain = -v(vreg)/v(vreg_sense)
    wrdata loop_gain_code{$code}_{$load}ua.txt real(loop_gain) imag(loop_gain)
  end
end
set wr_singlescale
alter vbreak ac = 0
alter rring = 1e12
alter vcode dc = 0

* currents and dropout at the middle code
alter vcode dc = 64
alter iring dc = 0.25m
op
let bias_ua = 1e6*i(vsense_bias)
let ladder_ua = 1e6*i(vsense_ladder)
let regulator_ua = 1e6*(i(vsense_regulator) - i(vsense_load))
let dropout_mv = 1e3*(v(vdd) - v(dropout_vreg))
let vreg_code64 = v(vreg)
echo "vreg_code64 = $&vreg_code64"
echo "bias_ua = $&bias_ua"
echo "ladder_ua = $&ladder_ua"
echo "regulator_ua = $&regulator_ua"
echo "dropout_mv = $&dropout_mv"
alter vcode dc = 0

* power-up at code 0, read up to the end of the bias window
* keep the step at 0.1 ns or less, because longer steps abort on the ladder's bits
save vreg vctl vready ibias
tran 1n 1.2u 0 0.1n uic
meas tran ibias_final find v(ibias) at=1.19u
meas tran vreg_final find v(vreg) at=1.19u
meas tran ready_s when v(vready)=0.35 rise=1

let band = 2m
let bias_outside = abs(v(ibias) - ibias_final) gt 0.01*ibias_final
let bias_settle_us = 1e6*vecmax(time*bias_outside)
let power_outside = abs(v(vreg) - vreg_final) gt band
let settle_powerup_us = 1e6*vecmax(time*power_outside)
let ready_us = 1e6*ready_s
let after_ready = time gt ready_s
let ready_low = v(vready) lt 0.35
let ready_drops = vecmax(after_ready*ready_low)
echo "bias_settle_us = $&bias_settle_us"
echo "settle_powerup_us = $&settle_powerup_us"
echo "ready_us = $&ready_us"
echo "ready_drops = $&ready_drops"
rusage totalcputime accept rejected traniter
.endc

.end
