ring oscillator bands over the regulated supply

.include spice/ring35.sp

.param code_on=0 b0_on=0 b1_on=0

* supplies
vdd vdd 0 {vdd}

* supply chain
xbias vhi vlo ibias vdd 0 bias
xdac c0 c1 c2 c3 c4 c5 c6 vhi vlo vctl vdd 0 dac_ladder
xreg vctl ibias vreg vreg vready vdd 0 regulator
cw_vhi vhi 0 {0.15f*wire_scale*cap_scale}
cw_vlo vlo 0 {0.15f*wire_scale*cap_scale}
cw_ibias ibias 0 {0.15f*wire_scale*cap_scale}
cw_vctl vctl 0 {0.15f*wire_scale*cap_scale}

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

* one edge, held at n0 for the operating point
* the other stages then sit at the levels of a running ring, so vreg starts near its final value
.ic v(xring.n0)=0

.options method=trap

.control
save v(xring.n0) v(xring.n34) v(vreg)
set drift_worst = 0
set excess_worst = 0
set excess_missing = 0

* band, code and largest step of each point
* A point runs until its fourth fall of n0 is in. The top code takes 2 ps steps, since with 5 ps the
* bias stopped on a timestep too small at ff, -40 C. At the bottom code 5 ps reads 0.06 to 0.14 % low
* against 2 ps (ff, -40 C), and trap with 10 ps read 1 % low in band 00 on a fixed 0.59 V (ss, 125 C).
let band0_list = vector(8)
let band1_list = vector(8)
let code_list = vector(8)
let step_list = vector(8)
let first_list = vector(8)
compose band0_list values 0 0 1 1 0 0 1 1
compose band1_list values 0 0 0 0 1 1 1 1
compose code_list values 0 1 0 1 0 1 0 1
compose step_list values 5p 2p 5p 2p 5p 2p 5p 2p
* about three and a half periods at the fastest pair, ff at -40 C
compose first_list values 6.4n 2.8n 7.5n 3.2n 8.7n 3.6n 9.9n 4.1n
let longest = 40n
let point = 0
while point < 8
  let band0_on = band0_list[point]
  let band1_on = band1_list[point]
  let code_high = code_list[point]
  let step = step_list[point]
  let until = first_list[point]
  alterparam b0_on = $&band0_on
  alterparam b1_on = $&band1_on
  alterparam code_on = $&code_high
  reset
  delete all
  stop when time > $&until
  tran 10p $&longest 0 $&step
  let threshold = v(vreg)[0]/2

  * falls of n0 so far, and more time from the period they show until the fourth is in
  let found = 0
  while found < 4
    let wave = v(xring.n0)
    let high = wave gt threshold
    let last = length(high) - 1
    let fell = high[0,last - 1]*(1 - high[1,last])
    let found = floor(length(fell)*mean(fell) + 0.5)
    if found ge 4
      break
    end
    let now = time[last]
    if found ge 2
      meas tran fall_first when v(xring.n0)=$&threshold fall=1
      meas tran fall_last when v(xring.n0)=$&threshold fall=$&found
      let period = (fall_last - fall_first)/(found - 1)
      let until = fall_last + (4.25 - found)*period
    else
      let period = now/2
      let until = now + period
    end
    if until lt now + 0.25*period
      let until = now + 0.25*period
    end
    if until gt longest
      break
    end
    delete all
    stop when time > $&until
    resume
  end

  * the first period carries the release of the held edge, so two periods after it are read
  meas tran fall2 when v(xring.n0)=$&threshold fall=2
  meas tran fall3 when v(xring.n0)=$&threshold fall=3
  meas tran fall4 when v(xring.n0)=$&threshold fall=4
  meas tran vreg_first avg v(vreg) from=$&fall2 to=$&fall3
  meas tran vreg_second avg v(vreg) from=$&fall3 to=$&fall4
  let frequency = 2e-6/(fall4 - fall2)

  * stage 34 against the rest
  * Every stage's rise plus fall delay sums to one period, so the mean of the other 34 stages is the
  * period less stage 34, over 34. Each edge of n0 is paired with the first n34 edge of the other sense
  * in the quarter period before it.
  let period = (fall4 - fall2)/2
  let middle = (vreg_first + vreg_second)/4
  let stage34 = 0
  let missed = 0
  let cycle = 0
  while cycle < 2
    let start = fall2 + cycle*period - period/4
    * a failed meas keeps its old value, so each delay starts from a mark that no edge can give
    let delay_rise = -1
    let delay_fall = -1
    meas tran delay_rise trig v(xring.n34) val=$&middle td=$&start rise=1 targ v(xring.n0) val=$&middle td=$&start fall=1
    let start = start + period/2
    meas tran delay_fall trig v(xring.n34) val=$&middle td=$&start fall=1 targ v(xring.n0) val=$&middle td=$&start rise=1
    if delay_rise le 0 or delay_fall le 0
      let missed = 1
    end
    let stage34 = stage34 + (delay_rise + delay_fall)/2
    let cycle = cycle + 1
  end
  let excess = 1e12*(stage34 - (period - stage34)/34)
  let drift = 1e3*abs(vreg_second - vreg_first)
  set high_bit = "$&band1_on"
  set low_bit = "$&band0_on"
  if code_high
    set name = band{$high_bit}{$low_bit}_high
  else
    set name = band{$high_bit}{$low_bit}_low
  end
  echo "{$name}_mhz = $&frequency"
  echo "{$name}_vreg_v = $&vreg_second"
  echo "{$name}_vreg_drift_mv = $&drift"
  if missed
    set excess_missing = 1
  else
    echo "{$name}_stage34_excess_ps = $&excess"
    if abs(excess) gt abs($excess_worst)
      set excess_worst = "$&excess"
    end
  end
  set $name = "$&frequency"
  if drift gt $drift_worst
    set drift_worst = "$&drift"
  end
  let point = point + 1
end

* figures
* overlap of adjacent bands is (top of the slower band - bottom of the faster band) / bottom of the faster band
* band 00 is the fastest and band 11 the slowest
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
if $excess_missing
  echo "stage 34 delay not measured: n34 or n0 missed an edge"
else
  echo "stage34_excess_ps = $excess_worst"
end
rusage totalcputime accept rejected traniter
.endc

.end
