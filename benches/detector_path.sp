detector zero against the injected edge on n0's real path

.param code=127 band0_on=0 band1_on=0 ring_period=1.7857n strength0_on=0 inject_on=0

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

* trim code 4 from the logic
vlogic_one logic_one 0 {vdd}
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 logic_one trim2 1k

* reference through 100 ohm, idle until the control section places its edges
vreference reference_drive 0 pulse(0 {vdd} 1 20p 20p 0.25n 1)
rreference reference_drive ref_in 100
xreceiver ref_in ref_inj ref_clk vdd 0 ref_receiver
cref_clk ref_clk 0 {1f*cap_scale}
cw_ref_inj ref_inj 0 {0.15f*wire_scale*cap_scale}

* injector, strength from the logic as at each reference end, enable switched by the control section
vinject inject_drive 0 {inject_on*vdd}
vstrength0 strength0_drive 0 {strength0_on*vdd}
rinject inject_drive inj_en 1k
rstrength0 strength0_drive s0 1k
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
let resolution = 0.75e-12
let most_probes = 9
let settle = 1.6e-9
let null_span = 25e-12
let vsup = 0
let half = 0
let half_reg = 0
let period = 0
let first_rise = 0
let correction = 0
let first_strobe = 0
let ring_period = 0
let until = 0
let edge_delay = 0
let strobe_delay = 0
let zeros = vector(4)
let brackets = vector(4)
let nulls = vector(2)
let betas = vector(2)
let ring_mhz = vector(2)
let vreg_level = vector(2)
let stage_ps = vector(2)
let copy_stage_ps = vector(2)
let n0_fall_ps = vector(2)
let copy_fall_ps = vector(2)
let stage_drift_ps = vector(2)
let strobe_ps = vector(2)
let second_ps = vector(2)
let probe_offset = vector(40)
let probe_stage = vector(40)
let probe_time = vector(40)
let probes = 0
let stage_start = 0
let stage_end = 0
let time_start = 0
let time_end = 0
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
let setting = 0
let band_now = 0
let code_now = 0
let mhz_now = 0
let mhz_last = 0
let code_last = 0
let band_last = 0
let choosing = 0
let stepping = 0
let tries = 0
let gain = 0
let code_next = 0
let bit0 = 0
let bit1 = 0
let slow_band = 0
let slow_code = 0

* two settings, band 00 at the top code with 280 MHz edges, and the band and code that put the ring
* near 400 MHz for 200 MHz edges, each at the injection strength that the logic sets there
* The bottom code of band 11 ran the ring below 170 MHz at ss, where the injector has no null.
while setting lt 2
  if setting eq 0
    alterparam code=127
    alterparam band0_on=0
    alterparam band1_on=0
    alterparam ring_period=1.7857n
    alterparam strength0_on=0
    let ring_period = 1.7857e-9
  else
    alterparam ring_period=2.5n
    alterparam strength0_on=1
    let ring_period = 2.5e-9
  end
  alterparam inject_on=0

  * band nearest 400 MHz at mid-ladder, slowest band first, then the code by secant in ln f
  if setting eq 1
    let band_now = 3
    let code_now = 64
    let mhz_last = 0
    let code_last = -1
    let band_last = -1
    let choosing = 1
    let tries = 0
    while tries lt 9
      let bit0 = band_now - 2*floor(band_now/2)
      let bit1 = floor(band_now/2)
      alterparam code = $&code_now
      alterparam band0_on = $&bit0
      alterparam band1_on = $&bit1
      reset
      delete all
      save v(vreg) v(n33) v(n34) v(n0)
      let until = 0.3e-9 + 2.2*ring_period
      tran 1p $&until 0 2p
      let vreg_now = v(vreg)
      let half_reg = vreg_now[length(vreg_now) - 1]/2
      let stage_rise = -1
      let stage_fall = -1
      meas tran stage_rise trig v(n33) val=$&half_reg fall=1 td=0.3n targ v(n34) val=$&half_reg rise=1 td=0.3n
      meas tran stage_fall trig v(n34) val=$&half_reg rise=1 td=0.3n targ v(n0) val=$&half_reg fall=1 td=0.3n
      let mhz_now = 1e-6/(35*(stage_rise + stage_fall))
      echo "search: band $&band_now code $&code_now, ring $&mhz_now MHz"
      let tries = tries + 1
      let stepping = 1
      if choosing
        if mhz_now ge 400 or band_now eq 0
          let choosing = 0
          if band_last ge 0
            if abs(ln(mhz_last/400)) lt abs(ln(mhz_now/400))
              let band_now = band_last
              let mhz_now = mhz_last
            end
          end
        else
          let band_last = band_now
          let mhz_last = mhz_now
          let band_now = band_now - 1
          let stepping = 0
        end
      end
      if stepping
        if abs(ln(mhz_now/400)) lt 0.01
          break
        end
        * ln f rises about 6e-3 a code in every band at tt
        let gain = 6e-3
        if code_last ge 0
          if code_now ne code_last
            let gain = ln(mhz_now/mhz_last)/(code_now - code_last)
          end
        end
        if gain le 0
          let gain = 6e-3
        end
        let code_next = floor(code_now + ln(400/mhz_now)/gain + 0.5)
        if code_next gt 127
          let code_next = 127
        end
        if code_next lt 0
          let code_next = 0
        end
        if code_next eq code_now
          break
        end
        let code_last = code_now
        let mhz_last = mhz_now
        let code_now = code_next
      end
    end
    let bit0 = band_now - 2*floor(band_now/2)
    let bit1 = floor(band_now/2)
    alterparam code = $&code_now
    alterparam band0_on = $&bit0
    alterparam band1_on = $&bit1
    let slow_band = band_now
    let slow_code = code_now
  end
  reset
  delete all
  save v(vdd) v(vreg) v(ref_in) v(edge) v(n33) v(n34) v(n0) v(marker) v(xbbpd.strobe) v(xbbpd.strobe2) v(xbbpd.decision)
  let until = 0.3e-9 + 2.2*ring_period
  stop when time > $&until
  tran 1p 200n 0 2p
  let vsup = v(vdd)[0]
  let half = vsup/2
  let vreg_now = v(vreg)
  let half_reg = vreg_now[length(vreg_now) - 1]/2
  let vreg_level[setting] = 2*half_reg
  meas tran rise_a when v(n34)=$&half_reg rise=1 td=0.3n
  meas tran rise_b when v(n34)=$&half_reg rise=2 td=0.3n
  let period = rise_b - rise_a
  let first_rise = rise_a

  * ring frequency that this stage delay gives, from n33 to n0 over one rise and one fall
  meas tran stage_rise trig v(n33) val=$&half_reg fall=1 td=0.3n targ v(n34) val=$&half_reg rise=1 td=0.3n
  meas tran stage_fall trig v(n34) val=$&half_reg rise=1 td=0.3n targ v(n0) val=$&half_reg fall=1 td=0.3n
  let ring_mhz[setting] = 1e-6/(35*(stage_rise + stage_fall))
  let stage_ps[setting] = 1e12*stage_fall

  * first reference edge with injection off, which sets the copy divider's phase and gives the
  * stage's own delay from n34 to n0 under a running replica chain
  let reference = first_rise + 2*period - 150e-12
  alter @vreference[pulse] = [ 0 $&vsup $&reference 20e-12 20e-12 $&high_time 1 ]
  let last_edge = reference
  let until = reference + 1.2e-9
  delete all
  stop when time > $&until
  resume
  meas tran edge_at when v(edge)=$&half_reg rise=1 td=$&reference
  let edge_delay = edge_at - reference
  let from = edge_at - 0.4*period
  meas tran n34_at when v(n34)=$&half_reg rise=1 td=$&from
  meas tran n0_at when v(n0)=$&half_reg fall=1 td=$&n34_at
  let stage_start = n0_at - n34_at
  let time_start = n0_at
  meas tran copy_at when v(marker)=$&half_reg fall=1 td=$&edge_at
  let copy_stage_ps[setting] = 1e12*(copy_at - edge_at)
  let lo20 = 0.4*half_reg
  let hi80 = 1.6*half_reg
  meas tran copy_slope trig v(marker) val=$&hi80 fall=1 td=$&edge_at targ v(marker) val=$&lo20 fall=1 td=$&edge_at
  meas tran n0_slope trig v(n0) val=$&hi80 fall=1 td=$&n34_at targ v(n0) val=$&lo20 fall=1 td=$&n34_at
  let copy_fall_ps[setting] = copy_slope*1e12
  let n0_fall_ps[setting] = n0_slope*1e12
  let check_at = reference + 1.1e-9
  meas tran strobe_level find v(xbbpd.strobe) at=$&check_at
  let strobed = strobe_level gt half
  meas tran strobe_at when v(xbbpd.strobe)=$&half rise=1 td=$&reference
  let strobe_delay = strobe_at - edge_at
  let strobe_ps[setting] = 1e12*strobe_delay
  let first_strobe = strobe_at
  let correction = 0
  alter @vinject[dc] = $&vsup
  let probes = 0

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
    * its window falls while n0 is low, where the branch only lifts n0 a little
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

    * the ring's phase at the branch gate, and n0's edge after the injection
    meas tran edge_at when v(edge)=$&half_reg rise=1 td=$&reference
    let from = edge_at - 0.4*period
    meas tran n34_at when v(n34)=$&half_reg rise=1 td=$&from
    meas tran n0_at when v(n0)=$&half_reg fall=1 td=$&n34_at
    let pending_offset = n34_at - edge_at
    let probe_offset[probes] = pending_offset
    let probe_stage[probes] = n0_at - n34_at
    let probe_time[probes] = n0_at
    let probes = probes + 1
    let correction = correction + target - pending_offset
    let pending_state = state
    let pending = 1
    let state = 1 - state
  end

  * stage delay again with injection off, at the zero, so that drift over the run is taken out
  alter @vinject[dc] = 0
  let target = (low[0] + high[0] + low[1] + high[1])/4
  let now = time[length(time) - 1]
  let earliest = now + 0.3e-9
  let index = ceil((earliest + target + edge_delay - first_rise)/period)
  let reference = first_rise + index*period - target - edge_delay - correction
  let spacing = reference - last_edge
  alter @vreference[pulse] = [ 0 $&vsup $&last_edge 20e-12 20e-12 $&high_time $&spacing ]
  let until = reference + edge_delay + 0.4*period
  delete all
  stop when time > $&until
  resume
  meas tran edge_at when v(edge)=$&half_reg rise=1 td=$&reference
  let from = edge_at - 0.4*period
  meas tran n34_at when v(n34)=$&half_reg rise=1 td=$&from
  meas tran n0_at when v(n0)=$&half_reg fall=1 td=$&n34_at
  let stage_end = n0_at - n34_at
  let time_end = n0_at
  let stage_drift_ps[setting] = 1e12*(stage_end - stage_start)

  * null of the injector from the probes near the zero
  * the correction is n0's delay from n34 less the stage's own, interpolated in time between the two
  * runs with injection off, and a straight line through it gives its zero
  let middle = (low[0] + high[0] + low[1] + high[1])/4
  let sum_n = 0
  let sum_x = 0
  let sum_y = 0
  let sum_xx = 0
  let sum_xy = 0
  let index = 0
  while index lt probes
    let x = probe_offset[index] - middle
    let own = stage_start + (stage_end - stage_start)*(probe_time[index] - time_start)/(time_end - time_start)
    let y = probe_stage[index] - own
    let x_ps = 1e12*probe_offset[index]
    let y_ps = 1e12*y
    echo "setting $&setting probe: n34 $&x_ps ps after the injected edge, correction $&y_ps ps"
    if abs(x) le null_span
      let sum_n = sum_n + 1
      let sum_x = sum_x + x
      let sum_y = sum_y + y
      let sum_xx = sum_xx + x*x
      let sum_xy = sum_xy + x*y
    end
    let index = index + 1
  end
  let slope = (sum_n*sum_xy - sum_x*sum_y)/(sum_n*sum_xx - sum_x*sum_x)
  let intercept = (sum_y - slope*sum_x)/sum_n
  let nulls[setting] = middle - intercept/slope
  let betas[setting] = -slope

  meas tran strobe2_at when v(xbbpd.strobe2)=$&half rise=1 td=$&first_strobe
  let second_ps[setting] = (strobe2_at - first_strobe)*1e12
  let zeros[2*setting] = (low[0] + high[0])/2 - nulls[setting]
  let zeros[2*setting + 1] = (low[1] + high[1])/2 - nulls[setting]
  let brackets[2*setting] = high[0] - low[0]
  let brackets[2*setting + 1] = high[1] - low[1]
  let setting = setting + 1
end

* figures
let worst = 0
let widest = 0
let index = 0
while index lt 4
  let this_zero = zeros[index]
  let this_bracket = brackets[index]
  if abs(this_zero) gt abs(worst)
    let worst = this_zero
  end
  if this_bracket gt widest
    let widest = this_bracket
  end
  let index = index + 1
end
let zero_fast_state0_ps = 1e12*zeros[0]
let zero_fast_state1_ps = 1e12*zeros[1]
let zero_slow_state0_ps = 1e12*zeros[2]
let zero_slow_state1_ps = 1e12*zeros[3]
let zero_minus_null_ps = 1e12*worst
let zero_bracket_ps = 1e12*widest
let null_fast_ps = 1e12*nulls[0]
let null_slow_ps = 1e12*nulls[1]
let beta_fast = betas[0]
let beta_slow = betas[1]
let ring_fast_mhz = ring_mhz[0]
let ring_slow_mhz = ring_mhz[1]
let vreg_fast = vreg_level[0]
let vreg_slow = vreg_level[1]
let stage_fast_ps = stage_ps[0]
let stage_slow_ps = stage_ps[1]
let copy_stage_fast_ps = copy_stage_ps[0]
let copy_stage_slow_ps = copy_stage_ps[1]
let n0_fall_fast_ps = n0_fall_ps[0]
let n0_fall_slow_ps = n0_fall_ps[1]
let copy_fall_fast_ps = copy_fall_ps[0]
let copy_fall_slow_ps = copy_fall_ps[1]
let stage_drift_fast_ps = stage_drift_ps[0]
let stage_drift_slow_ps = stage_drift_ps[1]
let strobe_fast_ps = strobe_ps[0]
let strobe_slow_ps = strobe_ps[1]
let second_fast_ps = second_ps[0]
let second_slow_ps = second_ps[1]
echo "zero_fast_state0_ps = $&zero_fast_state0_ps"
echo "zero_fast_state1_ps = $&zero_fast_state1_ps"
echo "zero_slow_state0_ps = $&zero_slow_state0_ps"
echo "zero_slow_state1_ps = $&zero_slow_state1_ps"
echo "zero_minus_null_ps = $&zero_minus_null_ps"
echo "zero_bracket_ps = $&zero_bracket_ps"
echo "null_fast_ps = $&null_fast_ps"
echo "null_slow_ps = $&null_slow_ps"
echo "beta_fast = $&beta_fast"
echo "beta_slow = $&beta_slow"
echo "sign_errors = $&sign_errors"
echo "missed_strobes = $&failures"
echo "ring_fast_mhz = $&ring_fast_mhz"
echo "ring_slow_mhz = $&ring_slow_mhz"
echo "slow_band = $&slow_band"
echo "slow_code = $&slow_code"
echo "vreg_fast = $&vreg_fast"
echo "vreg_slow = $&vreg_slow"
echo "stage_fast_ps = $&stage_fast_ps"
echo "copy_stage_fast_ps = $&copy_stage_fast_ps"
echo "stage_slow_ps = $&stage_slow_ps"
echo "copy_stage_slow_ps = $&copy_stage_slow_ps"
echo "n0_fall_fast_ps = $&n0_fall_fast_ps"
echo "copy_fall_fast_ps = $&copy_fall_fast_ps"
echo "n0_fall_slow_ps = $&n0_fall_slow_ps"
echo "copy_fall_slow_ps = $&copy_fall_slow_ps"
echo "stage_drift_fast_ps = $&stage_drift_fast_ps"
echo "stage_drift_slow_ps = $&stage_drift_slow_ps"
echo "strobe_after_edge_fast_ps = $&strobe_fast_ps"
echo "strobe_after_edge_slow_ps = $&strobe_slow_ps"
echo "second_sample_fast_ps = $&second_fast_ps"
echo "second_sample_slow_ps = $&second_slow_ps"
rusage totalcputime accept rejected traniter
.endc

.end
