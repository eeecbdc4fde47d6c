detector zero against the injector null on the real path

.include "spice/ring35.sp"

.param state=0 vstart=0.5214 vcontrol=0.5127

* supplies
vsupply vdd 0 {vdd}

* supply chain, code 65 from logic outputs
xbias vhi vlo ibias vdd 0 bias
xladder c0 c1 c2 c3 c4 c5 c6 vhi vlo vctl vdd 0 dac_ladder
xregulator vctl ibias vreg vready vdd 0 regulator
vone logic_one 0 {vdd}
vzero logic_zero 0 0
rcode0 logic_one c0 2k
rcode1 logic_zero c1 2k
rcode2 logic_zero c2 2k
rcode3 logic_zero c3 2k
rcode4 logic_zero c4 2k
rcode5 logic_zero c5 2k
rcode6 logic_one c6 2k
cw_vhi vhi 0 {0.15f*wire_scale*cap_scale}
cw_vlo vlo 0 {0.15f*wire_scale*cap_scale}
cw_ibias ibias 0 {0.15f*wire_scale*cap_scale}
cw_vctl vctl 0 {0.15f*wire_scale*cap_scale}

* band 01, strength 00, strobe trim 4 and the injection enable, from logic outputs
rband0 logic_one band0 1k
rband1 logic_zero band1 1k
rs0 logic_zero s0 1k
rs1 logic_zero s1 1k
rtrim0 logic_zero trim0 1k
rtrim1 logic_zero trim1 1k
rtrim2 logic_one trim2 1k
venable enable_drive 0 0
renable enable_drive inj_en 1k

* reference through 100 ohm, idle until the control section places its edges
vreference reference_drive 0 pulse(0 {vdd} 1 20p 20p 1.765n 1)
rreference reference_drive ref_in 100
xreceiver ref_in ref_inj ref_clk vdd 0 ref_receiver
xinjector ref_inj inj_en s0 s1 band0 band1 up_n dn1 dn2 dn3 mark vreg vdd 0 injector
cw_ref_inj ref_inj 0 {0.15f*wire_scale*cap_scale}
cw_up_n up_n 0 {0.15f*wire_scale*cap_scale}
cw_dn1 dn1 0 {0.15f*wire_scale*cap_scale}
cw_dn2 dn2 0 {0.15f*wire_scale*cap_scale}
cw_dn3 dn3 0 {0.15f*wire_scale*cap_scale}
cw_mark mark 0 {0.15f*wire_scale*cap_scale}

* ring in band 01
xring band0 band1 0 up_n dn1 dn2 dn3
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 a33 a34
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34
+ vreg 0 ring35

* tap loads
* a0 drives two slices of the x5 combiner besides the detector; 0.6 fF in their place gives the same
* 15.6 ps from n0 to a0 as the whole combiner at tt and saves a third of the run time
cw_a0 a0 0 {0.5f*wire_scale*cap_scale}
cslices a0 0 {0.6f*cap_scale}
cw_a1 a1 0 {0.15f*wire_scale*cap_scale}
cw_a2 a2 0 {0.15f*wire_scale*cap_scale}
cw_a3 a3 0 {0.15f*wire_scale*cap_scale}
cw_a4 a4 0 {0.15f*wire_scale*cap_scale}
cw_a5 a5 0 {0.15f*wire_scale*cap_scale}
cw_a6 a6 0 {0.15f*wire_scale*cap_scale}
ctap_a7 a7 0 {1.5f*cap_scale}
cw_a8 a8 0 {0.15f*wire_scale*cap_scale}
cw_a9 a9 0 {0.15f*wire_scale*cap_scale}
cw_a10 a10 0 {0.15f*wire_scale*cap_scale}
cw_a11 a11 0 {0.15f*wire_scale*cap_scale}
cw_a12 a12 0 {0.15f*wire_scale*cap_scale}
cw_a13 a13 0 {0.15f*wire_scale*cap_scale}
ctap_a14 a14 0 {1.5f*cap_scale}
cw_a15 a15 0 {0.15f*wire_scale*cap_scale}
cw_a16 a16 0 {0.15f*wire_scale*cap_scale}
cw_a17 a17 0 {0.15f*wire_scale*cap_scale}
cw_a18 a18 0 {0.15f*wire_scale*cap_scale}
cw_a19 a19 0 {0.15f*wire_scale*cap_scale}
cw_a20 a20 0 {0.15f*wire_scale*cap_scale}
ctap_a21 a21 0 {1.5f*cap_scale}
cw_a22 a22 0 {0.15f*wire_scale*cap_scale}
cw_a23 a23 0 {0.15f*wire_scale*cap_scale}
cw_a24 a24 0 {0.15f*wire_scale*cap_scale}
cw_a25 a25 0 {0.15f*wire_scale*cap_scale}
cw_a26 a26 0 {0.15f*wire_scale*cap_scale}
cw_a27 a27 0 {0.15f*wire_scale*cap_scale}
ctap_a28 a28 0 {1.5f*cap_scale}
cw_a29 a29 0 {0.15f*wire_scale*cap_scale}
cw_a30 a30 0 {0.15f*wire_scale*cap_scale}
cw_a31 a31 0 {0.15f*wire_scale*cap_scale}
cw_a32 a32 0 {0.15f*wire_scale*cap_scale}
cw_a33 a33 0 {0.15f*wire_scale*cap_scale}
cw_a34 a34 0 {0.15f*wire_scale*cap_scale}
ctap_b0 b0 0 {1.5f*cap_scale}
cw_b1 b1 0 {0.15f*wire_scale*cap_scale}
cw_b2 b2 0 {0.15f*wire_scale*cap_scale}
cw_b3 b3 0 {0.15f*wire_scale*cap_scale}
cw_b4 b4 0 {0.15f*wire_scale*cap_scale}
ctap_b5 b5 0 {1.5f*cap_scale}
cw_b6 b6 0 {0.15f*wire_scale*cap_scale}
cw_b7 b7 0 {0.15f*wire_scale*cap_scale}
cw_b8 b8 0 {0.15f*wire_scale*cap_scale}
cw_b9 b9 0 {0.15f*wire_scale*cap_scale}
ctap_b10 b10 0 {1.5f*cap_scale}
cw_b11 b11 0 {0.15f*wire_scale*cap_scale}
cw_b12 b12 0 {0.15f*wire_scale*cap_scale}
cw_b13 b13 0 {0.15f*wire_scale*cap_scale}
cw_b14 b14 0 {0.15f*wire_scale*cap_scale}
ctap_b15 b15 0 {1.5f*cap_scale}
cw_b16 b16 0 {0.15f*wire_scale*cap_scale}
cw_b17 b17 0 {0.15f*wire_scale*cap_scale}
cw_b18 b18 0 {0.15f*wire_scale*cap_scale}
cw_b19 b19 0 {0.15f*wire_scale*cap_scale}
ctap_b20 b20 0 {1.5f*cap_scale}
cw_b21 b21 0 {0.15f*wire_scale*cap_scale}
cw_b22 b22 0 {0.15f*wire_scale*cap_scale}
cw_b23 b23 0 {0.15f*wire_scale*cap_scale}
cw_b24 b24 0 {0.15f*wire_scale*cap_scale}
ctap_b25 b25 0 {1.5f*cap_scale}
cw_b26 b26 0 {0.15f*wire_scale*cap_scale}
cw_b27 b27 0 {0.15f*wire_scale*cap_scale}
cw_b28 b28 0 {0.15f*wire_scale*cap_scale}
cw_b29 b29 0 {0.15f*wire_scale*cap_scale}
ctap_b30 b30 0 {1.5f*cap_scale}
cw_b31 b31 0 {0.15f*wire_scale*cap_scale}
cw_b32 b32 0 {0.15f*wire_scale*cap_scale}
cw_b33 b33 0 {0.15f*wire_scale*cap_scale}
cw_b34 b34 0 {0.15f*wire_scale*cap_scale}

* detector path and the logic inputs it drives
xshift a0 detector_tap vreg vdd 0 level_shift
xdiv divider_clock ring_clk ring_clk_n vdd 0 tspc_div2
xbbpd detector_tap divider_clock ring_clk mark ref_clk trim0 trim1 trim2 band0 band1 early vreg vdd 0 bbpd
xlogic early ref_clk early_sampled vdd 0 sample_flop
cw_detector_tap detector_tap 0 {0.15f*wire_scale*cap_scale}
cw_ring_clk_n ring_clk_n 0 {0.15f*wire_scale*cap_scale}
cring_clk ring_clk 0 {1f*cap_scale}
cref_clk ref_clk 0 {1f*cap_scale}

* one travelling edge entering n0, vreg and vctl at their settled levels
.ic v(xring.n0)={vstart} v(xring.n1)=0 v(xring.n2)={vstart} v(xring.n3)=0 v(xring.n4)={vstart}
+ v(xring.n5)=0 v(xring.n6)={vstart} v(xring.n7)=0 v(xring.n8)={vstart} v(xring.n9)=0
+ v(xring.n10)={vstart} v(xring.n11)=0 v(xring.n12)={vstart} v(xring.n13)=0 v(xring.n14)={vstart}
+ v(xring.n15)=0 v(xring.n16)={vstart} v(xring.n17)=0 v(xring.n18)={vstart} v(xring.n19)=0
+ v(xring.n20)={vstart} v(xring.n21)=0 v(xring.n22)={vstart} v(xring.n23)=0 v(xring.n24)={vstart}
+ v(xring.n25)=0 v(xring.n26)={vstart} v(xring.n27)=0 v(xring.n28)={vstart} v(xring.n29)=0
+ v(xring.n30)={vstart} v(xring.n31)=0 v(xring.n32)={vstart} v(xring.n33)=0 v(xring.n34)={vstart}
+ v(vreg)={vstart} v(xregulator.decouple)={vstart} v(vctl)={vcontrol}
* divider start state, with q left to follow d at the operating point
.ic v(xdiv.d)={state*vdd}

.options method=trap chgtol=1e-17
.control

* settings
* vectors made before the first run sit in the constants plot, so they carry over to the second run
let ref_period = 1/280e6
let high_time = 1.765e-9
let settle = 1.4e-9
let null_guess = 130e-12
let late_start = 30e-12
let check = 20e-12
let first_step = 1e-12
let resolution = 1.25e-12
let most_probes = 10
let null_edges = 4
let vsup = 0
let half = 0
let period = 0
let start_first = 0
let start_second = 0
let start_period = 0
let beta = 0
let fixed_point = 0
let centre = 0
let free_from = 0
let free_period = 0
let last_fall = 0
let last_injected = 0
let fall_count = 0
let parity = 0
let current = 0
let state = 0
let zero_state0 = 0
let zero_state1 = 0
let bracket_state0 = 0
let bracket_state1 = 0
let sign_errors = 0
let mismatches = 0

* free start
* each later reference edge is placed on a chosen n0 fall, predicted from the free ring; the run stops
* 1.4 ns after each edge, while the reference is still bracket_high, so moving the next edge makes no step
save v(vdd) v(vreg) v(ref_in) v(xring.n0) v(xbbpd.decision) v(early)
stop when time > 4.2n
tran 5p 60n 0 5p
let vsup = v(vdd)[0]
let half = vsup/2
meas tran fall1 when v(xring.n0)=v(vreg)*0.5 fall=1
meas tran fall2 when v(xring.n0)=v(vreg)*0.5 fall=2
meas tran fall3 when v(xring.n0)=v(vreg)*0.5 fall=3
let period = fall3 - fall2
let start_first = fall1
let start_second = fall2
let start_period = period

* null
* injection on and four edges at the reference period, the first about 30 ps late of the guess
alter venable = $&vsup
let edge = fall3 + period - null_guess - late_start - 10e-12
alter @vreference[pulse] = [ 0 $&vsup $&edge 20e-12 20e-12 $&high_time $&ref_period ]
let current = edge + (null_edges - 1)*ref_period
let until = current + settle
delete all
stop when time > $&until
resume
let injected = vector(null_edges)
let index = 0
while index lt null_edges
  let from = edge + index*ref_period - 50e-12
  meas tran reference when v(ref_in)=$&half rise=1 td=$&from
  meas tran ring when v(xring.n0)=v(vreg)*0.5 fall=1 td=$&reference
  let injected[index] = ring - reference
  let index = index + 1
end
alter venable = 0
meas tran last_fall when v(xring.n0)=v(vreg)*0.5 fall=LAST
let fall_count = 1 + floor((last_fall - fall1)/period + 0.5)
let parity = fall_count - 2*floor(fall_count/2)
let free_from = last_fall + 0.5*period
let last_injected = last_fall

* line through the pairs of successive injected edges, e[k+1] = (1 - beta) e[k] + c
let sum_before = 0
let sum_after = 0
let index = 0
while index lt null_edges - 1
  let sum_before = sum_before + injected[index]
  let sum_after = sum_after + injected[index + 1]
  let index = index + 1
end
let mean_before = sum_before/(null_edges - 1)
let mean_after = sum_after/(null_edges - 1)
let covariance = 0
let variance = 0
let index = 0
while index lt null_edges - 1
  let covariance = covariance + (injected[index] - mean_before)*(injected[index + 1] - mean_after)
  let variance = variance + (injected[index] - mean_before)^2
  let index = index + 1
end
let slope = covariance/variance
let beta = 1 - slope
let fixed_point = (mean_after - slope*mean_before)/beta
let centre = fixed_point - (2*period - ref_period)/beta
if beta le 0.02
  let centre = null_guess
end
if beta ge 1
  let centre = null_guess
end

while state lt 2
  if state eq 1
    * divider preset the other way, ring timing known from the first run
    alterparam state=1
    reset
    save v(vdd) v(vreg) v(ref_in) v(xring.n0) v(xbbpd.decision) v(early)
    stop when time > 0.5n
    tran 5p 60n 0 5p
    let last_fall = start_second
    let fall_count = 2
    let parity = 0
    let current = -1
    let period = start_period
    let free_from = start_second - 0.5*period
  end

  * zero search
  * the sign checks 20 ps either side of the null, then steps out from the centre that double until
  * the decision changes, then halving of the bracket down to 1.25 ps
  let offsets = vector(most_probes)
  let decided = vector(most_probes)
  let retimed = vector(most_probes)
  let bracket_low = -1
  let bracket_high = 1
  let step = first_step
  let probe = 0
  let searching = 1
  while searching
    if probe eq 0
      let target = centre - check
    end
    if probe eq 1
      let target = centre + check
    end
    if probe eq 2
      let target = centre
      if state eq 1
        let target = zero_state0
      end
    end
    if probe gt 2
      let last_offset = offsets[probe - 1]
      let last_decided = decided[probe - 1]
      let before_decided = decided[probe - 2]
      if probe gt 3
        if last_decided ne before_decided
          let step = 0
        end
        let step = 2*step
      end
      if last_decided gt 0.5
        let target = last_offset + step
      else
        let target = last_offset - step
      end
      if step eq 0
        let target = (bracket_low + bracket_high)/2
      end
    end
    if probe gt 1
      if target le bracket_low
        let target = (bracket_low + bracket_high)/2
      end
      if target ge bracket_high
        let target = (bracket_low + bracket_high)/2
      end
    end

    * next n0 fall of the probe parity that leaves room for its reference edge; the parity keeps
    * the divider state that the strobe meets
    let now = time[length(time) - 1]
    let next_count = fall_count
    let edge = -1
    while edge lt 0
      if next_count gt fall_count + 9
        let edge = now + 1e-9
      end
      let next_parity = next_count - 2*floor(next_count/2)
      let candidate = last_fall + (next_count - fall_count)*period - target - 10e-12
      if next_parity eq parity
        if candidate gt now + 0.05e-9
          let edge = candidate
        end
      end
      let next_count = next_count + 1
    end
    if current lt 0
      alter @vreference[pulse] = [ 0 $&vsup $&edge 20e-12 20e-12 $&high_time 1 ]
    else
      let spacing = edge - current
      alter @vreference[pulse] = [ 0 $&vsup $&current 20e-12 20e-12 $&high_time $&spacing ]
    end
    let current = edge
    let until = edge + settle
    delete all
    stop when time > $&until
    resume

    * the latched decision steers the search, the retimed one, read after the next edge, is recorded
    let from = edge - 50e-12
    meas tran reference when v(ref_in)=$&half rise=1 td=$&from
    meas tran ring when v(xring.n0)=v(vreg)*0.5 fall=1 td=$&reference
    meas tran latched find v(xbbpd.decision) at=$&until
    let offsets[probe] = ring - reference
    let decided[probe] = latched gt half
    if probe gt 0
      let sampled_at = reference + 0.3e-9
      meas tran sampled find v(early) at=$&sampled_at
      let retimed[probe - 1] = sampled gt half
    end
    let old_fall = last_fall
    meas tran last_fall when v(xring.n0)=v(vreg)*0.5 fall=LAST
    let back = last_fall - 1.5*period
    meas tran previous_fall when v(xring.n0)=v(vreg)*0.5 fall=1 td=$&back
    if previous_fall gt free_from
      let period = last_fall - previous_fall
    end
    let fall_count = fall_count + floor((last_fall - old_fall)/period + 0.5)

    let this_offset = offsets[probe]
    if latched gt half
      if this_offset gt bracket_low
        let bracket_low = this_offset
      end
    else
      if this_offset lt bracket_high
        let bracket_high = this_offset
      end
    end
    let probe = probe + 1
    if probe gt 2
      if bracket_high - bracket_low le resolution
        let searching = 0
      end
    end
    if probe ge most_probes
      let searching = 0
    end
  end

  * one more reference edge clocks the last decision into the retiming flop
  let closing = current + 1.8e-9
  let spacing = closing - current
  alter @vreference[pulse] = [ 0 $&vsup $&current 20e-12 20e-12 $&high_time $&spacing ]
  let until = closing + 0.25e-9
  delete all
  stop when time > $&until
  resume
  let sampled_at = closing + 0.2e-9
  meas tran sampled find v(early) at=$&sampled_at
  let retimed[probe - 1] = sampled gt half

  * zero between the latest early and the earliest late retimed decision
  let bracket_low = -1
  let bracket_high = 1
  let index = 0
  while index lt probe
    let this_offset = offsets[index]
    let this_retimed = retimed[index]
    let this_decided = decided[index]
    if this_retimed ne this_decided
      let mismatches = mismatches + 1
    end
    if this_retimed gt 0.5
      if this_offset gt bracket_low
        let bracket_low = this_offset
      end
    else
      if this_offset lt bracket_high
        let bracket_high = this_offset
      end
    end
    let offset_ps = 1e12*this_offset
    echo "state $&state probe $&index: n0 $&offset_ps ps after the reference, early $&this_retimed"
    let index = index + 1
  end
  let first_check = retimed[0]
  let second_check = retimed[1]
  let sign_errors = sign_errors + (first_check lt 0.5) + (second_check gt 0.5)
  if state eq 0
    let zero_state0 = (bracket_low + bracket_high)/2
    let bracket_state0 = bracket_high - bracket_low
    meas tran last_fall when v(xring.n0)=v(vreg)*0.5 fall=LAST
    let free_period = (last_fall - last_injected)/floor((last_fall - last_injected)/period + 0.5)
  else
    let zero_state1 = (bracket_low + bracket_high)/2
    let bracket_state1 = bracket_high - bracket_low
  end
  let state = state + 1
end

* figures
* the null takes out the drift of the free ring over one reference period, measured after injection
let null = fixed_point - (2*free_period - ref_period)/beta
let error0 = zero_state0 - null
let error1 = zero_state1 - null
let worse = error0
if abs(error1) gt abs(error0)
  let worse = error1
end
let bracket = bracket_state0
if bracket_state1 gt bracket
  let bracket = bracket_state1
end
let zero_minus_null_ps = 1e12*worse
let zero_state_shift_ps = 1e12*(zero_state1 - zero_state0)
let null_ps = 1e12*null
let zero_bracket_ps = 1e12*bracket
let ring_mhz = 1e-6/free_period
echo "null_ps = $&null_ps"
echo "beta = $&beta"
echo "zero_minus_null_ps = $&zero_minus_null_ps"
echo "zero_state_shift_ps = $&zero_state_shift_ps"
echo "zero_bracket_ps = $&zero_bracket_ps"
echo "sign_errors = $&sign_errors"
echo "early_mismatches = $&mismatches"
echo "ring_mhz = $&ring_mhz"
rusage totalcputime
.endc

.end
