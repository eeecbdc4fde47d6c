supply chain testbench: bias, ladder and regulator with a ring stand-in load

.param ramp=200n dither_on=1.2u code_step=1.8u load_on=3.2u

* supply and per-block current sense
vsupply vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vsense_bias vdd vdd_bias 0
vsense_ladder vdd vdd_ladder 0
vsense_regulator vdd vdd_regulator 0
vsense_dropout vdd vdd_dropout 0

* code inputs: c0 toggles at 560 MHz from 1.2 to 1.6 us as the sigma-delta would,
* then every bit rises at the code step
vcode0 c0_step 0 dc 0 pwl(0 0 {code_step} 0 {code_step+20p} {vdd})
vdither c0_source c0_step pulse(0 {vdd} {dither_on} 20p 20p 1.766n 3.571n 112)
vcode1 c1_source 0 dc 0 pwl(0 0 {code_step} 0 {code_step+20p} {vdd})
vcode2 c2_source 0 dc 0 pwl(0 0 {code_step} 0 {code_step+20p} {vdd})
vcode3 c3_source 0 dc 0 pwl(0 0 {code_step} 0 {code_step+20p} {vdd})
vcode4 c4_source 0 dc 0 pwl(0 0 {code_step} 0 {code_step+20p} {vdd})
vcode5 c5_source 0 dc 0 pwl(0 0 {code_step} 0 {code_step+20p} {vdd})
vcode6 c6_source 0 dc 0 pwl(0 0 {code_step} 0 {code_step+20p} {vdd})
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
xregulator vctl ibias vreg vready vdd_regulator 0 regulator
cw_vhi vhi 0 {0.15f*wire_scale*cap_scale}
cw_vlo vlo 0 {0.15f*wire_scale*cap_scale}
cw_ibias ibias 0 {0.15f*wire_scale*cap_scale}
cw_vctl vctl 0 {0.15f*wire_scale*cap_scale}

* ring stand-in: steady part and 3.92 GHz pulses through a real switch
vsense_load vreg vreg_load 0
rring vreg_load 0 400
rpulse vreg_load pulse_top 50
Nclock pulse_top clock 0 0 nmos_slvt l=20n nfin=100
vclock clock_source 0 pulse(0 {vdd} {load_on} 10p 10p 40p 255.1p 1176)
rclock clock_source clock 100

* dropout: amplifier driven to its limit, 3 mA at the window top
rdropout_control vdd dropout_control 10k
xdropout dropout_control ibias dropout_vreg dropout_ready vdd_dropout 0 regulator
rdropout_load dropout_vreg 0 207

* a 1 Tohm shunt on every node lets the operating point converge at every code
.options method=trap rshunt=1e12

.control
set wr_singlescale

* static transfer over every code
let supply = @vsupply[dc]
let k = 0
let levels = vector(128)
let currents = vector(5)
let extremes = vector(2)
let extremes[1] = 1
while k < 128
  let bit = 0
  while bit < 7
    let level = supply*(floor(k/2^bit) - 2*floor(k/2^(bit+1)))
    alter vcode$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let levels[k] = v(vreg)
  if k gt 0
    let step = levels[k] - levels[k-1]
    if step gt extremes[0]
      let extremes[0] = step
    end
    if step lt extremes[1]
      let extremes[1] = step
    end
  end
  if k eq 64
    let currents[0] = 1e6*i(vsense_bias)
    let currents[1] = 1e6*i(vsense_ladder)
    let currents[2] = 1e6*(i(vsense_regulator) - i(vsense_load))
    let currents[3] = 1e3*i(vsense_load)
    let currents[4] = 1e3*(v(vdd) - v(dropout_vreg))
  end
  let k = k + 1
end
let step_max_mv = 1e3*extremes[0]
let step_min_mv = 1e3*extremes[1]
let bias_ua = currents[0]
let ladder_ua = currents[1]
let regulator_ua = currents[2]
let load_ma = currents[3]
let dropout_mv = currents[4]
let vreg_code0 = levels[0]
let vreg_code32 = levels[32]
let vreg_code64 = levels[64]
let vreg_code96 = levels[96]
let vreg_code127 = levels[127]
echo "vreg_code0 = $&vreg_code0"
echo "vreg_code32 = $&vreg_code32"
echo "vreg_code64 = $&vreg_code64"
echo "vreg_code96 = $&vreg_code96"
echo "vreg_code127 = $&vreg_code127"
echo "step_max_mv = $&step_max_mv"
echo "step_min_mv = $&step_min_mv"
echo "dropout_mv = $&dropout_mv"
echo "bias_ua = $&bias_ua"
echo "ladder_ua = $&ladder_ua"
echo "regulator_ua = $&regulator_ua"
echo "load_ma = $&load_ma"

* power-up at code 0, dither on c0, code step to 127 at 1.8 us, pulsed load from 3.2 us
* keep the step at 0.1 ns or less, because longer steps abort on c0 once it toggles
save vreg vctl vready vsense_load#branch
tran 1n 3.5u 0 0.1n uic
meas tran vreg_before_step find v(vreg) at=1.79u
meas tran vctl_before_step find v(vctl) at=1.79u
meas tran vreg_after_step find v(vreg) at=3.19u
meas tran vctl_after_step find v(vctl) at=3.19u
meas tran ready_s when v(vready)=0.35 rise=1
meas tran dither_v pp v(vctl) from=1.4u to=1.6u
meas tran dither_vreg_v pp v(vreg) from=1.4u to=1.6u
meas tran ripple_v pp v(vreg) from=3.3u to=3.5u
meas tran load_avg_a avg i(vsense_load) from=3.3u to=3.5u

let band = 2m
let power_window = time lt 1.2u
let power_outside = abs(v(vreg) - vreg_before_step) gt band
let settle_powerup_us = 1e6*vecmax(time*power_window*power_outside)
let code_window = (time gt 1.8u)*(time lt 3.2u)
let code_outside = abs(v(vreg) - vreg_after_step) gt band
let settle_code_us = 1e6*(vecmax(time*code_window*code_outside) - 1.8u)
let settle_us = settle_code_us
if settle_powerup_us > settle_us
  let settle_us = settle_powerup_us
end
let crossing = code_window*((v(vctl) - vctl_before_step) gt 0.632*(vctl_after_step - vctl_before_step))
let tau = vecmin(time*crossing + 1 - crossing) - 1.8u
let filter_pole_mhz = 1e-6/(2*pi*tau)
let ready_us = 1e6*ready_s
let after_ready = time gt ready_s
let ready_low = v(vready) lt 0.35
let ready_drops = vecmax(after_ready*ready_low)
let ripple_mv = 1e3*ripple_v
let dither_ripple_mv = 1e3*dither_v
let dither_vreg_mv = 1e3*dither_vreg_v
let pulsed_load_ma = 1e3*load_avg_a
echo "settle_powerup_us = $&settle_powerup_us"
echo "settle_code_us = $&settle_code_us"
echo "settle_us = $&settle_us"
echo "ready_us = $&ready_us"
echo "ready_drops = $&ready_drops"
echo "filter_pole_mhz = $&filter_pole_mhz"
echo "ripple_mv = $&ripple_mv"
echo "pulsed_load_ma = $&pulsed_load_ma"
echo "dither_ripple_mv = $&dither_ripple_mv"
echo "dither_vreg_mv = $&dither_vreg_mv"
.endc

.end
