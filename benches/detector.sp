bang-bang detector sign and strobe trim

.param vreg_level=0.5
.param tcyc=3.5714n
.param t0=0.5n
.param tmark=150p
.param tedge=20p
.param trim_on=1

* strobe time and driver delay, both from the ref_in source edge at 50 %, set by the first run
* the replica divider toggles on every mark, so odd and even cycles have their own strobe time
.param strobe_odd=300p
.param strobe_even=300p
.param driver_delay=20p

* div edge offsets from the strobe, one a cycle
.param off1=-20p off2=0 off3=3p off4=6p off5=9p off6=20p
.param e0={t0 + 0*tcyc + strobe_even - driver_delay - tedge/2 + 20p}
.param e1={t0 + 1*tcyc + strobe_odd - driver_delay - tedge/2 + off1}
.param e2={t0 + 2*tcyc + strobe_even - driver_delay - tedge/2 + off2}
.param e3={t0 + 3*tcyc + strobe_odd - driver_delay - tedge/2 + off3}
.param e4={t0 + 4*tcyc + strobe_even - driver_delay - tedge/2 + off4}
.param e5={t0 + 5*tcyc + strobe_odd - driver_delay - tedge/2 + off5}
.param e6={t0 + 6*tcyc + strobe_even - driver_delay - tedge/2 + off6}
.param half={tcyc/2}

* supplies
Vdd vdd 0 {vdd}
Vreg vreg 0 {vreg_level}
Vrx vdd_rx 0 {vdd}
Vpd0 vdd_pd0 0 {vdd}

* reference through its receiver
Vref ref_src 0 pulse(0 {vdd} {t0-tedge/2} {tedge} {tedge} {tcyc/2-tedge} {tcyc})
Rref ref_src ref_in 100
Xrx ref_in ref_inj ref_clk vdd_rx 0 ref_receiver
Cinj ref_inj 0 {3f*cap_scale}
Cclk ref_clk 0 {3f*cap_scale}

* mark from a vreg driver, as the injector gives it
Vmark mark_src 0 pulse(0 {vreg_level} {t0+tmark-tedge/2} {tedge} {tedge} 80p {tcyc})
Rmark mark_src mark_in 500
Vregm vreg_mark 0 {vreg_level}
Xmark1 mark_in mark_b vreg_mark 0 driver
Xmark2 mark_b mark vreg_mark 0 driver
Cmark mark 0 {0.15f*wire_scale*cap_scale}

* trim codes 0 to 7, each held for two cycles so both replica divider states are seen
Vt0 trim0_src 0 pwl(0 0 {t0+2.5*tcyc} 0 {t0+2.5*tcyc+tedge} {trim_on*vdd} {t0+4.5*tcyc} {trim_on*vdd}
+ {t0+4.5*tcyc+tedge} 0 {t0+6.5*tcyc} 0 {t0+6.5*tcyc+tedge} {trim_on*vdd} {t0+8.5*tcyc} {trim_on*vdd}
+ {t0+8.5*tcyc+tedge} 0 {t0+10.5*tcyc} 0 {t0+10.5*tcyc+tedge} {trim_on*vdd} {t0+12.5*tcyc} {trim_on*vdd}
+ {t0+12.5*tcyc+tedge} 0 {t0+14.5*tcyc} 0 {t0+14.5*tcyc+tedge} {trim_on*vdd})
Vt1 trim1_src 0 pwl(0 0 {t0+4.5*tcyc} 0 {t0+4.5*tcyc+tedge} {trim_on*vdd} {t0+8.5*tcyc} {trim_on*vdd}
+ {t0+8.5*tcyc+tedge} 0 {t0+12.5*tcyc} 0 {t0+12.5*tcyc+tedge} {trim_on*vdd})
Vt2 trim2_src 0 pwl(0 0 {t0+8.5*tcyc} 0 {t0+8.5*tcyc+tedge} {trim_on*vdd})
Rt0 trim0_src trim0 1k
Rt1 trim1_src trim1 1k
Rt2 trim2_src trim2 1k

* div in both divider states
Vdiv0 div0_src 0 pwl(0 0 {e0} 0 {e0+tedge} {vdd} {e0+half} {vdd} {e0+half+tedge} 0
+ {e1} 0 {e1+tedge} {vdd} {e1+half} {vdd} {e1+half+tedge} 0
+ {e2} 0 {e2+tedge} {vdd} {e2+half} {vdd} {e2+half+tedge} 0
+ {e3} 0 {e3+tedge} {vdd} {e3+half} {vdd} {e3+half+tedge} 0
+ {e4} 0 {e4+tedge} {vdd} {e4+half} {vdd} {e4+half+tedge} 0
+ {e5} 0 {e5+tedge} {vdd} {e5+half} {vdd} {e5+half+tedge} 0
+ {e6} 0 {e6+tedge} {vdd} {e6+half} {vdd} {e6+half+tedge} 0)
Vdiv1 div1_src 0 pwl(0 {vdd} {e0} {vdd} {e0+tedge} 0 {e0+half} 0 {e0+half+tedge} {vdd}
+ {e1} {vdd} {e1+tedge} 0 {e1+half} 0 {e1+half+tedge} {vdd}
+ {e2} {vdd} {e2+tedge} 0 {e2+half} 0 {e2+half+tedge} {vdd}
+ {e3} {vdd} {e3+tedge} 0 {e3+half} 0 {e3+half+tedge} {vdd}
+ {e4} {vdd} {e4+tedge} 0 {e4+half} 0 {e4+half+tedge} {vdd}
+ {e5} {vdd} {e5+tedge} 0 {e5+half} 0 {e5+half+tedge} {vdd}
+ {e6} {vdd} {e6+tedge} 0 {e6+half} 0 {e6+half+tedge} {vdd})
Rdiv0 div0_src div0_in 200
Rdiv1 div1_src div1_in 200
Xdrv0a div0_in div0_b vdd 0 driver
Xdrv0b div0_b div0 vdd 0 driver
Xdrv1a div1_in div1_b vdd 0 driver
Xdrv1b div1_b div1 vdd 0 driver
Cdiv0 div0 0 {1f*cap_scale}
Cdiv1 div1 0 {1f*cap_scale}

* detectors
Vband0 band0 0 {vdd}
Vband1 band1 0 0
Xpd0 idle0 clock0 div0 mark ref_clk trim0 trim1 trim2 band0 band1 early0 vreg vdd_pd0 0 bbpd
Xpd1 idle1 clock1 div1 mark ref_clk trim0 trim1 trim2 band0 band1 early1 vreg vdd 0 bbpd
Vidle0 idle0 0 0
Vidle1 idle1 0 0
Cclock0 clock0 0 {1f*cap_scale}
Cclock1 clock1 0 {1f*cap_scale}
Xload0 early0 ref_clk early0_q vdd 0 sample_flop
Xload1 early1 ref_clk early1_q vdd 0 sample_flop

.subckt driver a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2
Nn y a vss vss nmos_lvt l=20n nfin=2
.ends driver

.options method=trap itl1=500
.tran 1p 40n

.control

* strobe delay at each trim code, short cycles
* both runs start from uic because the ff operating point of this deck does not converge
alterparam tcyc=1.6n
alterparam trim_on=1
reset
tran 1p 28n uic
let vsup = v(vdd)
let hv = vsup[0]/2
let vr = v(vreg)
let hr = vr[0]/2
let cycle = 1.6e-9
let start = 0.5e-9
let worst_alternation = 0
let code = 0
while code lt 8
  let td_a = start + (2*code + 1)*cycle - 0.3*cycle
  let td_b = td_a + cycle
  meas tran tm_a when v(mark)=$&hr rise=1 td=$&td_a
  meas tran ts_a when v(xpd0.strobe)=$&hv rise=1 td=$&td_a
  meas tran tm_b when v(mark)=$&hr rise=1 td=$&td_b
  meas tran ts_b when v(xpd0.strobe)=$&hv rise=1 td=$&td_b
  let delay_ps = (ts_a - tm_a + ts_b - tm_b)*0.5e12
  let alternation = abs(ts_a - tm_a - ts_b + tm_b)*1e12
  if alternation gt worst_alternation
    let worst_alternation = alternation
  end
  echo "strobe_delay_ps_trim$&code = $&delay_ps"
  if code eq 0
    let strobe_odd = ts_a - start - cycle
    let strobe_even = ts_b - start - 2*cycle
    meas tran ts2 when v(xpd0.strobe2)=$&hv rise=1 td=$&ts_a
    let second_ps = (ts2 - ts_a)*1e12
    echo "second_sample_ps = $&second_ps"
  end
  let code = code + 1
end
echo "strobe_alternation_ps = $&worst_alternation"
meas tran tdr when v(div0)=$&hv rise=1 td=0.3n
meas tran tsr when v(div0_src)=$&hv rise=1 td=0.3n
let drv = tdr - tsr
let lo = vsup[0]*0.2
let hi = vsup[0]*0.8
meas tran ref_clk_rise trig v(ref_clk) val=$&lo rise=2 targ v(ref_clk) val=$&hi rise=2
meas tran ref_clk_fall trig v(ref_clk) val=$&hi fall=2 targ v(ref_clk) val=$&lo fall=2
meas tran ref_inj_rise trig v(ref_inj) val=$&lo rise=2 targ v(ref_inj) val=$&hi rise=2
meas tran ref_inj_fall trig v(ref_inj) val=$&hi fall=2 targ v(ref_inj) val=$&lo fall=2
let ref_clk_rise_ps = ref_clk_rise*1e12
let ref_clk_fall_ps = ref_clk_fall*1e12
let ref_inj_rise_ps = ref_inj_rise*1e12
let ref_inj_fall_ps = ref_inj_fall*1e12
echo "ref_clk_rise_ps = $&ref_clk_rise_ps"
echo "ref_clk_fall_ps = $&ref_clk_fall_ps"
echo "ref_inj_rise_ps = $&ref_inj_rise_ps"
echo "ref_inj_fall_ps = $&ref_inj_fall_ps"
set odd_time = "$&strobe_odd"
set even_time = "$&strobe_even"
set driver_time = "$&drv"

* sign sweep at 280 MHz with code 0
alterparam tcyc=3.5714n
alterparam trim_on=0
alterparam strobe_odd=$odd_time
alterparam strobe_even=$even_time
alterparam driver_delay=$driver_time
reset
tran 1p 28n uic
let vsup = v(vdd)
let hv = vsup[0]/2
let start = 0.5e-9
let cycle = 3.5714e-9
let errors = 0
let offsets = vector(6)
let offsets[0] = -20
let offsets[1] = 0
let offsets[2] = 3
let offsets[3] = 6
let offsets[4] = 9
let offsets[5] = 20
let last_early0 = -100
let last_early1 = -100
let first_late0 = 100
let first_late1 = 100
let k = 1
foreach tag m20ps 0ps p3ps p6ps p9ps p20ps
  let offset = offsets[k - 1]
  let td_cyc = start + k*cycle - 0.3*cycle
  let t_read = start + (k + 1)*cycle + 0.5*cycle
  meas tran ts0 when v(xpd0.strobe)=$&hv rise=1 td=$&td_cyc
  meas tran ts1 when v(xpd1.strobe)=$&hv rise=1 td=$&td_cyc
  meas tran td0 when v(div0)=$&hv rise=1 td=$&td_cyc
  meas tran td1 when v(div1)=$&hv fall=1 td=$&td_cyc
  meas tran e0 find v(early0) at=$&t_read
  meas tran e1 find v(early1) at=$&t_read
  let d0 = e0 gt hv
  let d1 = e1 gt hv
  let o0 = (td0 - ts0)*1e12
  let o1 = (td1 - ts1)*1e12
  echo "early_at_$tag{}_state0 = $&d0"
  echo "early_at_$tag{}_state1 = $&d1"
  echo "offset_ps_at_$tag{}_state0 = $&o0"
  echo "offset_ps_at_$tag{}_state1 = $&o1"
  if abs(offset) ge 20
    let want = offset lt 0
    let errors = errors + (d0 ne want) + (d1 ne want)
  end
  if d0 and (o0 gt last_early0)
    let last_early0 = o0
  end
  if (d0 eq 0) and (o0 lt first_late0)
    let first_late0 = o0
  end
  if d1 and (o1 gt last_early1)
    let last_early1 = o1
  end
  if (d1 eq 0) and (o1 lt first_late1)
    let first_late1 = o1
  end
  let k = k + 1
end
echo "sign_errors = $&errors"

* zero as the midpoint of its bracket, a negative bracket means the decisions were not monotonic
let zero0 = (last_early0 + first_late0)/2
let zero1 = (last_early1 + first_late1)/2
let bracket0 = first_late0 - last_early0
let bracket1 = first_late1 - last_early1
let zero_shift = zero1 - zero0
echo "zero_ps_state0 = $&zero0"
echo "zero_ps_state1 = $&zero1"
echo "zero_bracket_ps_state0 = $&bracket0"
echo "zero_bracket_ps_state1 = $&bracket1"
echo "zero_state_shift_ps = $&zero_shift"

* supply currents over the sweep
let tfrom = start + cycle
let tto = start + 7*cycle
meas tran ipd avg i(vpd0) from=$&tfrom to=$&tto
meas tran ivreg avg i(vreg) from=$&tfrom to=$&tto
meas tran irx avg i(vrx) from=$&tfrom to=$&tto
let bbpd_current_ua = -ipd*1e6
let bbpd_vreg_current_ua = -ivreg*1e6/2
let ref_receiver_current_ua = -irx*1e6
echo "bbpd_current_ua = $&bbpd_current_ua"
echo "bbpd_vreg_current_ua = $&bbpd_vreg_current_ua"
echo "ref_receiver_current_ua = $&ref_receiver_current_ua"
.endc

.end
