bang-bang detector strobe trim and sign

.param code=65 band0_on=1 band1_on=0 ring_period=1.7857n
.param sweep=1 trim_start=5n trim_step=1.8n

* supplies
vsupply vdd 0 {vdd}

* supply chain, code and band from logic outputs
xbias vhi vlo ibias vdd 0 bias
xladder c0 c1 c2 c3 c4 c5 c6 vhi vlo vctl vdd 0 dac_ladder
xregulator vctl ibias vreg vreg vready vdd 0 regulator
vcode0 code0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode4 code4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcode5 code5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vcode6 code6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
rcode0 code0 c0 2k
rcode1 code1 c1 2k
rcode2 code2 c2 2k
rcode3 code3 c3 2k
rcode4 code4 c4 2k
rcode5 code5 c5 2k
rcode6 code6 c6 2k
vband0 band0_drive 0 {band0_on*vdd}
vband1 band1_drive 0 {band1_on*vdd}
rband0 band0_drive band0 1k
rband1 band1_drive band1 1k
cw_vhi vhi 0 {0.15f*wire_scale*cap_scale}
cw_vlo vlo 0 {0.15f*wire_scale*cap_scale}
cw_ibias ibias 0 {0.15f*wire_scale*cap_scale}
cw_vctl vctl 0 {0.15f*wire_scale*cap_scale}

* the ring stages left out of this deck draw their 0.24 mA from vreg through this resistor, which
* keeps the regulator at its operating load while only the stages around n0 switch
rring vreg 0 2.2k

* trim from the logic, codes 0 to 7 in turn, one strobe each, or code 4 throughout
vtrim0 trim0_drive 0 pwl(0 0 {trim_start+1*trim_step-0.45n} 0 {trim_start+1*trim_step-0.43n} {sweep*vdd} {trim_start+2*trim_step-0.45n} {sweep*vdd} {trim_start+2*trim_step-0.43n} 0 {trim_start+3*trim_step-0.45n} 0 {trim_start+3*trim_step-0.43n} {sweep*vdd} {trim_start+4*trim_step-0.45n} {sweep*vdd} {trim_start+4*trim_step-0.43n} 0 {trim_start+5*trim_step-0.45n} 0 {trim_start+5*trim_step-0.43n} {sweep*vdd} {trim_start+6*trim_step-0.45n} {sweep*vdd} {trim_start+6*trim_step-0.43n} 0 {trim_start+7*trim_step-0.45n} 0 {trim_start+7*trim_step-0.43n} {sweep*vdd})
vtrim1 trim1_drive 0 pwl(0 0 {trim_start+2*trim_step-0.45n} 0 {trim_start+2*trim_step-0.43n} {sweep*vdd} {trim_start+4*trim_step-0.45n} {sweep*vdd} {trim_start+4*trim_step-0.43n} 0 {trim_start+6*trim_step-0.45n} 0 {trim_start+6*trim_step-0.43n} {sweep*vdd})
vtrim2 trim2_drive trim2_hold pwl(0 0 {trim_start+4*trim_step-0.45n} 0 {trim_start+4*trim_step-0.43n} {sweep*vdd})
vhold2 trim2_hold 0 {(1-sweep)*vdd}
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k

* reference through 100 ohm, an edge pair for each trim code, or idle until the control section places its edges
vreference reference_drive 0 pulse(0 {vdd} {trim_start+(1-sweep)*1} 20p 20p 0.25n {trim_step/2})
rreference reference_drive ref_in 100
xreceiver ref_in ref_inj ref_clk vdd 0 ref_receiver
cref_clk ref_clk 0 {1f*cap_scale}
cw_ref_inj ref_inj 0 {0.15f*wire_scale*cap_scale}

* injector at strength 0, as the logic sets it for a 280 MHz reference
vinject inject_drive 0 {vdd}
rinject inject_drive inj_en 1k
rstrength0 0 s0 1k
rstrength1 0 s1 1k
xinjector ref_inj inj_en s0 s1 band0 band1 edge marker branch0 branch1 branch2 vreg vdd 0 injector
cw_edge edge 0 {0.15f*wire_scale*cap_scale}
cw_branch0 branch0 0 {0.15f*wire_scale*cap_scale}
cw_branch1 branch1 0 {0.15f*wire_scale*cap_scale}
cw_branch2 branch2 0 {0.15f*wire_scale*cap_scale}

* the ring around n0
* five ring stages with their tap buffers lead to n0 from a source at the ring's period, and the
* stages after n0 load it as in the ring
vring ring_drive 0 pulse(0 {vdd} 0.2n 20p 20p {ring_period/2-20p} {ring_period})
rring_drive ring_drive ring_in 100
* junctions from the layout rules: nfin fin pitches of 27 nm by the 34 nm gate spacing, perimeter less the gate edge

Ndrivep n30 ring_in vreg vreg pmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=3.92e-07 pdej=3.92e-07
Ndriven n30 ring_in 0 0 nmos_slvt l=20n nfin=8 asej=7.34e-15 adej=7.34e-15 psej=2.84e-07 pdej=2.84e-07
xstage30 n30 n30 n30 n30 n31 band0 band1 0 vreg 0 ring_stage
xstage31 n31 n31 n31 n31 n32 band0 band1 0 vreg 0 ring_stage
xstage32 n32 n32 n32 n32 n33 band0 band1 0 vreg 0 ring_stage
xstage33 n33 n33 n33 n33 n34 band0 band1 0 vreg 0 ring_stage
xsplit n33 n34 n0 edge branch0 branch1 branch2 band0 band1 vreg 0 split_stage
xstage0 n0 n0 n0 n0 n1 band0 band1 0 vreg 0 ring_stage
xstage1 n1 n1 n1 n1 n2 band0 band1 0 vreg 0 ring_stage
xtap31 n31 a31 b31 vreg 0 tap_buffer
xtap32 n32 a32 b32 vreg 0 tap_buffer
xtap33 n33 a33 b33 vreg 0 tap_buffer
xtap34 n34 a34 b34 vreg 0 tap_buffer
xtap0 n0 a0 b0 vreg 0 tap_buffer
xtap1 n1 a1 b1 vreg 0 tap_buffer
cw_n30 n30 0 {0.15f*wire_scale*cap_scale}
cw_n31 n31 0 {0.15f*wire_scale*cap_scale}
cw_n32 n32 0 {0.15f*wire_scale*cap_scale}
cw_n33 n33 0 {0.15f*wire_scale*cap_scale}
cw_n34 n34 0 {0.15f*wire_scale*cap_scale}
cw_n0 n0 0 {0.15f*wire_scale*cap_scale}
cw_n1 n1 0 {0.15f*wire_scale*cap_scale}
cw_a31 a31 0 {0.15f*wire_scale*cap_scale}
cw_b31 b31 0 {0.15f*wire_scale*cap_scale}
cw_a32 a32 0 {0.15f*wire_scale*cap_scale}
cw_b32 b32 0 {0.15f*wire_scale*cap_scale}
cw_a33 a33 0 {0.15f*wire_scale*cap_scale}
cw_b33 b33 0 {0.15f*wire_scale*cap_scale}
cw_a34 a34 0 {0.15f*wire_scale*cap_scale}
cw_b34 b34 0 {0.15f*wire_scale*cap_scale}
cw_a1 a1 0 {0.15f*wire_scale*cap_scale}
cw_b1 b1 0 {0.15f*wire_scale*cap_scale}
cw_n2 n2 0 {0.15f*wire_scale*cap_scale}

* n0's taps
* a0 drives two slices of the x5 combiner besides the detector, and 0.6 fF in their place gives the
* same 15.6 ps from n0 to a0 as the whole combiner at tt, as in the detector's own copy
cw_a0 a0 0 {0.5f*wire_scale*cap_scale}
cslices a0 0 {0.6f*cap_scale}
cw_b0 b0 0 {0.5f*wire_scale*cap_scale}
ctap_b0 b0 0 {1f*cap_scale}

* detector path and the logic inputs it drives
xshift a0 detector_tap vreg vdd 0 level_shift
xdiv divider_clock ring_clk ring_clk_n vdd 0 tspc_div2
xbbpd detector_tap divider_clock ring_clk ring_clk_n marker ref_clk trim0 trim1 trim2 early vreg vdd 0 bbpd
xlogic early ref_clk early_sampled vdd 0 sample_flop
cw_detector_tap detector_tap 0 {0.15f*wire_scale*cap_scale}
cw_ring_clk_n ring_clk_n 0 {0.15f*wire_scale*cap_scale}
cring_clk ring_clk 0 {1f*cap_scale}

* both dividers preset low, since with a strobe high the operating point fails
.ic v(xdiv.d)={vdd} v(xbbpd.xcopy_divider.d)={vdd} v(ring_clk)=0 v(xbbpd.copy_q)=0
* replica chain at rest for a low reference, as the op otherwise failed in band 00 when cold
.ic v(xinjector.q1)=0.4 v(xinjector.q2)=0 v(xinjector.q3)=0.4 v(xinjector.q4)=0 v(xinjector.q5)=0.4 v(edge)=0

.subckt split_stage n33 n34 n0 edge sel0 sel1 sel2 band0 band1 vreg vss
* the stage that drives n0 with its replica and branch selects, as the ring has them
Xstage34 n34 gate0 gate1 gate2 n0 band0 band1 vss vreg vss ring_stage
Nrep_gate rep_supply vss vreg vreg pmos_slvt l=20n nfin=12 asej=1.1e-14 adej=1.1e-14 psej=3.92e-07 pdej=3.92e-07
Nrep_hold r34 vss vss vss nmos_slvt l=20n nfin=9 asej=8.26e-15 adej=8.26e-15 psej=3.11e-07 pdej=3.11e-07
Nrep_p r34 n33 rep_supply vreg pmos_slvt l=40n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07
Nrep_n r34 n33 vss vss nmos_slvt l=40n nfin=4 asej=3.67e-15 adej=3.67e-15 psej=1.76e-07 pdej=1.76e-07
Crep_node r34 vss {0.6f*cap_scale} $ 2.25 fF less the junctions on r34, and 0.9 fF for those that slow gate0
Crep_band0 r34 rep_plate0 {0.75f*cap_scale}
Nrep_band0 rep_plate0 band0 vss vss nmos_lvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Crep_band1 r34 rep_plate1 {1.5f*cap_scale}
Nrep_band1 rep_plate1 band1 vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Ndummy_p dummy n34 vreg vreg pmos_slvt l=40n nfin=10 asej=9.18e-15 adej=9.18e-15 psej=3.38e-07 pdej=3.38e-07
Ndummy_n dummy n34 vss vss nmos_slvt l=40n nfin=6 asej=5.51e-15 adej=5.51e-15 psej=2.3e-07 pdej=2.3e-07
Nsel0_p sel0_n sel0 vreg vreg pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nsel0_n sel0_n sel0 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsel1_p sel1_n sel1 vreg vreg pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nsel1_n sel1_n sel1 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nsel2_p sel2_n sel2 vreg vreg pmos_slvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nsel2_n sel2_n sel2 vss vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nring0_n r34 sel0_n gate0 vss nmos_slvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07
Nring0_p r34 sel0 gate0 vreg pmos_slvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07
Nedge0_n edge sel0 gate0 vss nmos_slvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07
Nedge0_p edge sel0_n gate0 vreg pmos_slvt l=20n nfin=5 asej=4.59e-15 adej=4.59e-15 psej=2.03e-07 pdej=2.03e-07
Nring1_n r34 sel1_n gate1 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nring1_p r34 sel1 gate1 vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nedge1_n edge sel1 gate1 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nedge1_p edge sel1_n gate1 vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nring2_n r34 sel2_n gate2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nring2_p r34 sel2 gate2 vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nedge2_n edge sel2 gate2 vss nmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Nedge2_p edge sel2_n gate2 vreg pmos_slvt l=20n nfin=1 asej=9.18e-16 adej=9.18e-16 psej=9.5e-08 pdej=9.5e-08
Cw1 r34 vss {0.15f*wire_scale*cap_scale}
Cw2 rep_supply vss {0.15f*wire_scale*cap_scale}
Cw3 rep_plate0 vss {0.15f*wire_scale*cap_scale}
Cw4 rep_plate1 vss {0.15f*wire_scale*cap_scale}
Cw5 dummy vss {0.15f*wire_scale*cap_scale}
Cw6 sel0_n vss {0.15f*wire_scale*cap_scale}
Cw7 sel1_n vss {0.15f*wire_scale*cap_scale}
Cw8 sel2_n vss {0.15f*wire_scale*cap_scale}
Cw9 gate0 vss {0.15f*wire_scale*cap_scale}
Cw10 gate1 vss {0.15f*wire_scale*cap_scale}
Cw11 gate2 vss {0.15f*wire_scale*cap_scale}
.ends split_stage

* the bias cell starts from its running levels, because at ff, -40 C the operating point of band 11
* at code 0 failed every stepping method with the compensated regulator
.nodeset v(ibias)=0.33 v(xbias.pgate)={vdd-0.37}
.options method=trap chgtol=1e-17 rshunt=1e9 itl1=500
.control

* settings
* vectors made before the first run sit in the constants plot, so they carry over to later runs
let high_time = 0.25e-9
let check = 20e-12
let resolution = 1.5e-12
let most_probes = 2
let settle = 1.6e-9
let trim_start = 5e-9
let trim_step = 1.8e-9
let ring_period = 1.7857e-9
let vsup = 0
let half = 0
let half_reg = 0
let period = 0
let first_rise = 0
let correction = 0
let edge_delay = 0
let strobe_delay = 0
let delays = vector(8)
let second_ps = 0
let sign_errors = 0
let failures = 0
let low = vector(2)
let high = vector(2)
let count = vector(2)
let done = vector(2)
let last_edge = 0
let strobed = 0
let reference = 0
let state = 0
let target = 0
let pending = 0
let pending_edge = 0
let pending_offset = 0
let pending_state = 0
let searching = 0
let until = 0
let setting = 0

* strobe delay from the injected edge at each trim code
save v(vdd) v(vreg) v(ref_clk) v(edge) v(xbbpd.strobe) v(xbbpd.strobe2)
let until = trim_start + 8*trim_step
stop when time > $&until
tran 1p 40n 0 2p
let vsup = v(vdd)[0]
let half = vsup/2
let vreg_now = v(vreg)
let half_reg = vreg_now[length(vreg_now) - 1]/2
let code = 0
while code lt 8
  let from = trim_start + code*trim_step - 0.1e-9
  meas tran edge_at when v(edge)=$&half_reg rise=1 td=$&from
  meas tran strobe_at when v(xbbpd.strobe)=$&half rise=1 td=$&from
  let delays[code] = strobe_at - edge_at
  let delay_ps = 1e12*delays[code]
  echo "strobe_delay_ps_trim$&code = $&delay_ps"
  if code eq 0
    meas tran strobe2_at when v(xbbpd.strobe2)=$&half rise=1 td=$&strobe_at
    let second_ps = 1e12*(strobe2_at - strobe_at)
  end
  let code = code + 1
end
let trim_low_ps = 1e12*(delays[0] - delays[4])
let trim_high_ps = 1e12*(delays[7] - delays[4])
let trim_step_ps = 1e12*(delays[7] - delays[0])/7
let worst_step = 0
let code = 1
while code lt 8
  let this_step = 1e12*(delays[code] - delays[code - 1])
  if abs(this_step - trim_step_ps) gt abs(worst_step)
    let worst_step = this_step - trim_step_ps
  end
  let code = code + 1
end
let lo = 0.2*vsup
let hi = 0.8*vsup
meas tran ref_clk_rise trig v(ref_clk) val=$&lo rise=2 targ v(ref_clk) val=$&hi rise=2
meas tran ref_clk_fall trig v(ref_clk) val=$&hi fall=2 targ v(ref_clk) val=$&lo fall=2
let ref_clk_rise_ps = 1e12*ref_clk_rise
let ref_clk_fall_ps = 1e12*ref_clk_fall
echo "trim_low_ps = $&trim_low_ps"
echo "trim_high_ps = $&trim_high_ps"
echo "trim_step_ps = $&trim_step_ps"
echo "trim_step_error_ps = $&worst_step"
echo "second_sample_ps = $&second_ps"
echo "ref_clk_rise_ps = $&ref_clk_rise_ps"
echo "ref_clk_fall_ps = $&ref_clk_fall_ps"

* sign with n34 20 ps either side of the injected edge, in both divider states, at code 4
alterparam sweep=0
reset
delete all
save v(vdd) v(vreg) v(ref_in) v(edge) v(n34) v(xbbpd.strobe) v(xbbpd.decision)
let until = 0.3e-9 + 2.2*ring_period
stop when time > $&until
tran 1p 200n 0 2p
meas tran rise_a when v(n34)=$&half_reg rise=1 td=0.3n
meas tran rise_b when v(n34)=$&half_reg rise=2 td=0.3n
let period = rise_b - rise_a
let first_rise = rise_a
let reference = first_rise + 2*period - 150e-12
alter @vreference[pulse] = [ 0 $&vsup $&reference 20e-12 20e-12 $&high_time 1 ]
let last_edge = reference
let until = reference + 1.2e-9
delete all
stop when time > $&until
resume
meas tran edge_at when v(edge)=$&half_reg rise=1 td=$&reference
let edge_delay = edge_at - reference
let check_at = reference + 1.1e-9
meas tran strobe_level find v(xbbpd.strobe) at=$&check_at
let strobed = strobe_level gt half
meas tran strobe_at when v(xbbpd.strobe)=$&half rise=1 td=$&reference
let strobe_delay = strobe_at - edge_at
let correction = 0

  let low[0] = -1
  let low[1] = -1
  let high[0] = 1
  let high[1] = 1
  let count[0] = 0
  let count[1] = 0
  let done[0] = 0
  let done[1] = 0
  let state = 0
  let pending = 0
  let searching = 1
  while searching

    * the copy divider rises on every other edge, so a spare edge goes in after each strobe
    if strobed
      let reference = last_edge + 0.45e-9
      let now = time[length(time) - 1]
      if reference lt now + 0.05e-9
        let reference = now + 0.05e-9
      end
      let spacing = reference - last_edge
      alter @vreference[pulse] = [ 0 $&vsup $&last_edge 20e-12 20e-12 $&high_time $&spacing ]
      let until = reference + 0.3e-9
      delete all
      stop when time > $&until
      resume
      alter @vreference[pulse] = [ 0 $&vsup $&reference 20e-12 20e-12 $&high_time 1 ]
      let last_edge = reference
      let strobed = 0
    end

    * the state that the probe meets, by the parity of the n34 rise it is placed on
    if done[state]
      let state = 1 - state
    end

    * a decision is read once its second sample is in and before the next strobe
    let read_now = 0
    if pending
      if pending_state eq state
        let read_now = 1
      end
      if done[state]
        let read_now = 1
      end
    end
    if read_now
      let until = pending_edge + edge_delay + settle
      delete all
      stop when time > $&until
      resume
      meas tran latched find v(xbbpd.decision) at=$&until
      let early = latched gt half
      let offset_ps = pending_offset*1e12
      echo "setting $&setting state $&pending_state: n34 $&offset_ps ps after the injected edge, early $&early"
      let seen = count[pending_state]
      if seen eq 0
        let sign_errors = sign_errors + (early eq 0)
      end
      if seen eq 1
        let sign_errors = sign_errors + early
      end
      if early
        if pending_offset gt low[pending_state]
          let low[pending_state] = pending_offset
        end
      else
        if pending_offset lt high[pending_state]
          let high[pending_state] = pending_offset
        end
      end
      let count[pending_state] = seen + 1
      let width = high[pending_state] - low[pending_state]
      if seen gt 0
        if width le resolution
          let done[pending_state] = 1
        end
      end
      if seen + 1 ge most_probes
        let done[pending_state] = 1
      end
      let pending = 0
      if done[state]
        let state = 1 - state
      end
    end
    if done[0] + done[1] eq 2
      let searching = 0
      break
    end

    let seen = count[state]
    let below = low[state]
    let above = high[state]
    if seen eq 0
      let target = -check
    end
    if seen eq 1
      let target = check
    end
    if seen gt 1
      let target = (below + above)/2
      if below lt -0.5
        let target = above - check
      end
      if above gt 0.5
        let target = below + check
      end
    end

    * next n34 rise of that parity that leaves room after the last edge
    let now = time[length(time) - 1]
    let earliest = now + 0.15e-9
    let index = ceil((earliest + target + edge_delay - first_rise)/period)
    if index - 2*floor(index/2) ne state
      let index = index + 1
    end
    let reference = first_rise + index*period - target - edge_delay - correction
    let spacing = reference - last_edge
    alter @vreference[pulse] = [ 0 $&vsup $&last_edge 20e-12 20e-12 $&high_time $&spacing ]

    * the pending decision of the other state, just before this probe's strobe
    if pending
      let until = reference - 0.01e-9
      delete all
      stop when time > $&until
      resume
      meas tran latched find v(xbbpd.decision) at=$&until
      let early = latched gt half
      let offset_ps = pending_offset*1e12
      echo "setting $&setting state $&pending_state: n34 $&offset_ps ps after the injected edge, early $&early"
      let seen = count[pending_state]
      if seen eq 0
        let sign_errors = sign_errors + (early eq 0)
      end
      if seen eq 1
        let sign_errors = sign_errors + early
      end
      if early
        if pending_offset gt low[pending_state]
          let low[pending_state] = pending_offset
        end
      else
        if pending_offset lt high[pending_state]
          let high[pending_state] = pending_offset
        end
      end
      let count[pending_state] = seen + 1
      let width = high[pending_state] - low[pending_state]
      if seen gt 0
        if width le resolution
          let done[pending_state] = 1
        end
      end
      if seen + 1 ge most_probes
        let done[pending_state] = 1
      end
      let pending = 0
    end

    * probe edge, then the spare edge that takes the copy divider back
    let until = reference + edge_delay + strobe_delay + 0.1e-9
    delete all
    stop when time > $&until
    resume
    alter @vreference[pulse] = [ 0 $&vsup $&reference 20e-12 20e-12 $&high_time 1 ]
    let last_edge = reference
    let pending_edge = reference
    let check_at = reference + edge_delay + strobe_delay + 0.05e-9
    meas tran strobe_level find v(xbbpd.strobe) at=$&check_at
    let strobed = strobe_level gt half
    if strobed eq 0
      let failures = failures + 1
      let searching = 0
      break
    end
    meas tran edge_at when v(edge)=$&half_reg rise=1 td=$&reference
    let from = edge_at - 0.4*period
    meas tran n34_at when v(n34)=$&half_reg rise=1 td=$&from
    let pending_offset = n34_at - edge_at
    let correction = correction + target - pending_offset
    let pending_state = state
    let pending = 1
    let state = 1 - state
  end

echo "sign_errors = $&sign_errors"
echo "missed_strobes = $&failures"
rusage totalcputime accept rejected traniter
.endc

.end
