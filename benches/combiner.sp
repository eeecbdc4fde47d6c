combiner and level shifter outputs fed by the ring at 560 and 400 MHz

.include spice/ring35.sp
.include spice/combiner_x7.sp
.include spice/combiner_x5.sp

* band and vreg presets that put the ring near 560 and 400 MHz, chosen by the corner's vdd
.param tt_corner={abs(vdd-0.70) < 0.01}
.param ss_corner={abs(vdd-0.665) < 0.01}
.param vreg_fast={tt_corner ? 0.475 : (ss_corner ? 0.61 : 0.41)}
.param vreg_slow={tt_corner ? 0.42 : (ss_corner ? 0.465 : 0.40)}
.param band0_slow={tt_corner ? 1 : 0}
.param band1_slow={tt_corner ? 0 : (ss_corner ? 0 : 1)}
.param fast_point=1
.param vreg_level={fast_point ? vreg_fast : vreg_slow}
.param b0_on={fast_point ? 0 : band0_slow}
.param b1_on={fast_point ? 0 : band1_slow}

* supplies
Vdd vdd 0 {vdd}
Vring vreg 0 {vreg_level}
Vreg7 vreg7 0 {vreg_level}
Vreg5 vreg5 0 {vreg_level}
Vshift_reg vreg_shift 0 {vreg_level}
Vshift vdd_shift 0 {vdd}
Vss vss 0 0

* band select
Vband0 band0_drive 0 {b0_on*vdd}
Rband0 band0_drive band0 {1k*res_scale}
Vband1 band1_drive 0 {b1_on*vdd}
Rband1 band1_drive band1 {1k*res_scale}

* ring, hold and injection idle
Xring band0 band1 vss vreg vss vss vss
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 a33 a34
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34
+ vreg vss ring35

* tap wires to the combiners
Cwa0 a0 vss {0.5f*wire_scale*cap_scale}
Cwa7 a7 vss {0.5f*wire_scale*cap_scale}
Cwa14 a14 vss {0.5f*wire_scale*cap_scale}
Cwa21 a21 vss {0.5f*wire_scale*cap_scale}
Cwa28 a28 vss {0.5f*wire_scale*cap_scale}
Cwb0 b0 vss {0.5f*wire_scale*cap_scale}
Cwb5 b5 vss {0.5f*wire_scale*cap_scale}
Cwb10 b10 vss {0.5f*wire_scale*cap_scale}
Cwb15 b15 vss {0.5f*wire_scale*cap_scale}
Cwb20 b20 vss {0.5f*wire_scale*cap_scale}
Cwb25 b25 vss {0.5f*wire_scale*cap_scale}
Cwb30 b30 vss {0.5f*wire_scale*cap_scale}

* unused taps, loaded like a tap that feeds a slice
Cta1 a1 vss {1.5f*cap_scale}
Cta2 a2 vss {1.5f*cap_scale}
Cta3 a3 vss {1.5f*cap_scale}
Cta4 a4 vss {1.5f*cap_scale}
Cta5 a5 vss {1.5f*cap_scale}
Cta6 a6 vss {1.5f*cap_scale}
Cta8 a8 vss {1.5f*cap_scale}
Cta9 a9 vss {1.5f*cap_scale}
Cta10 a10 vss {1.5f*cap_scale}
Cta11 a11 vss {1.5f*cap_scale}
Cta12 a12 vss {1.5f*cap_scale}
Cta13 a13 vss {1.5f*cap_scale}
Cta15 a15 vss {1.5f*cap_scale}
Cta16 a16 vss {1.5f*cap_scale}
Cta17 a17 vss {1.5f*cap_scale}
Cta18 a18 vss {1.5f*cap_scale}
Cta19 a19 vss {1.5f*cap_scale}
Cta20 a20 vss {1.5f*cap_scale}
Cta22 a22 vss {1.5f*cap_scale}
Cta23 a23 vss {1.5f*cap_scale}
Cta24 a24 vss {1.5f*cap_scale}
Cta25 a25 vss {1.5f*cap_scale}
Cta26 a26 vss {1.5f*cap_scale}
Cta27 a27 vss {1.5f*cap_scale}
Cta29 a29 vss {1.5f*cap_scale}
Cta30 a30 vss {1.5f*cap_scale}
Cta31 a31 vss {1.5f*cap_scale}
Cta32 a32 vss {1.5f*cap_scale}
Cta33 a33 vss {1.5f*cap_scale}
Cta34 a34 vss {1.5f*cap_scale}
Ctb1 b1 vss {1.5f*cap_scale}
Ctb2 b2 vss {1.5f*cap_scale}
Ctb3 b3 vss {1.5f*cap_scale}
Ctb4 b4 vss {1.5f*cap_scale}
Ctb6 b6 vss {1.5f*cap_scale}
Ctb7 b7 vss {1.5f*cap_scale}
Ctb8 b8 vss {1.5f*cap_scale}
Ctb9 b9 vss {1.5f*cap_scale}
Ctb11 b11 vss {1.5f*cap_scale}
Ctb12 b12 vss {1.5f*cap_scale}
Ctb13 b13 vss {1.5f*cap_scale}
Ctb14 b14 vss {1.5f*cap_scale}
Ctb16 b16 vss {1.5f*cap_scale}
Ctb17 b17 vss {1.5f*cap_scale}
Ctb18 b18 vss {1.5f*cap_scale}
Ctb19 b19 vss {1.5f*cap_scale}
Ctb21 b21 vss {1.5f*cap_scale}
Ctb22 b22 vss {1.5f*cap_scale}
Ctb23 b23 vss {1.5f*cap_scale}
Ctb24 b24 vss {1.5f*cap_scale}
Ctb26 b26 vss {1.5f*cap_scale}
Ctb27 b27 vss {1.5f*cap_scale}
Ctb28 b28 vss {1.5f*cap_scale}
Ctb29 b29 vss {1.5f*cap_scale}
Ctb31 b31 vss {1.5f*cap_scale}
Ctb32 b32 vss {1.5f*cap_scale}
Ctb33 b33 vss {1.5f*cap_scale}
Ctb34 b34 vss {1.5f*cap_scale}

* one travelling edge between n34 and n0
.ic v(xring.n0)=0.4 v(xring.n1)=0 v(xring.n2)=0.4 v(xring.n3)=0 v(xring.n4)=0.4 v(xring.n5)=0 v(xring.n6)=0.4 v(xring.n7)=0 v(xring.n8)=0.4 v(xring.n9)=0 v(xring.n10)=0.4 v(xring.n11)=0 v(xring.n12)=0.4 v(xring.n13)=0 v(xring.n14)=0.4 v(xring.n15)=0 v(xring.n16)=0.4 v(xring.n17)=0 v(xring.n18)=0.4 v(xring.n19)=0 v(xring.n20)=0.4 v(xring.n21)=0 v(xring.n22)=0.4 v(xring.n23)=0 v(xring.n24)=0.4 v(xring.n25)=0 v(xring.n26)=0.4 v(xring.n27)=0 v(xring.n28)=0.4 v(xring.n29)=0 v(xring.n30)=0.4 v(xring.n31)=0 v(xring.n32)=0.4 v(xring.n33)=0 v(xring.n34)=0.4

* combiners and shifters, each on its own supply for the current figures
Xc7 b0 b5 b10 b15 b20 b25 b30 x7 vreg7 vss combiner_x7
Xc5 a0 a7 a14 a21 a28 x5 vreg5 vss combiner_x5
Xls7 x7 x7_shifted vreg_shift vdd_shift vss level_shift
Xls5 x5 x5_shifted vreg_shift vdd_shift vss level_shift
Cwx7 x7 vss {0.15f*wire_scale*cap_scale}
Cwx5 x5 vss {0.15f*wire_scale*cap_scale}
Cwx7s x7_shifted vss {0.15f*wire_scale*cap_scale}
Cwx5s x5_shifted vss {0.15f*wire_scale*cap_scale}

* multiplexer as the shifters' load, held in x7
Rsel0 sel0 vss {1k*res_scale}
Rsel1 sel1 vdd {1k*res_scale}
Xmux x5_shifted x7_shifted sel0 sel1 mux_out vdd vss mode_mux
Cwmux mux_out vss {0.15f*wire_scale*cap_scale}

.options method=trap

.control
let worst_pp = 0
let i = 0
while i lt 2
  if i = 0
    set point = "560"
    alterparam fast_point = 1
  else
    set point = "400"
    alterparam fast_point = 0
  end
  reset
  tran 1p 6n uic
  let half = v(vdd)[0]/2
  let settle = 2.5n

  meas tran vring avg v(vreg) from=0 to=1n
  echo "vreg_$point = $&vring"

  * x7
  let rises = vector(8)
  let falls = vector(8)
  let k = 1
  while k le 8
    meas tran edge when v(x7_shifted)=$&half rise=$&k td=$&settle
    let rises[k-1] = edge
    let k = k + 1
  end
  let first = rises[0]
  let k = 1
  while k le 8
    meas tran edge when v(x7_shifted)=$&half fall=$&k td=$&first
    let falls[k-1] = edge
    let k = k + 1
  end
  let periods = rises[1,7] - rises[0,6]
  let highs = falls[0,6] - rises[0,6]
  let x7_freq_mhz = 1e-6/mean(periods)
  let x7_duty_pct = 100*mean(highs)/mean(periods)
  let x7_period_pp_ps = 1e12*(vecmax(periods) - vecmin(periods))
  let ring_mhz = x7_freq_mhz/7
  let ring_start = rises[0]
  let ring_end = rises[7]
  echo "ring_mhz_$point = $&ring_mhz"
  echo "x7_freq_mhz_$point = $&x7_freq_mhz"
  echo "x7_duty_pct_$point = $&x7_duty_pct"
  echo "x7_period_pp_ps_$point = $&x7_period_pp_ps"

  * x5
  let rises = vector(6)
  let falls = vector(6)
  let k = 1
  while k le 6
    meas tran edge when v(x5_shifted)=$&half rise=$&k td=$&settle
    let rises[k-1] = edge
    let k = k + 1
  end
  let first = rises[0]
  let k = 1
  while k le 6
    meas tran edge when v(x5_shifted)=$&half fall=$&k td=$&first
    let falls[k-1] = edge
    let k = k + 1
  end
  let periods = rises[1,5] - rises[0,4]
  let highs = falls[0,4] - rises[0,4]
  let x5_freq_mhz = 1e-6/mean(periods)
  let x5_duty_pct = 100*mean(highs)/mean(periods)
  let x5_period_pp_ps = 1e12*(vecmax(periods) - vecmin(periods))
  echo "x5_freq_mhz_$point = $&x5_freq_mhz"
  echo "x5_duty_pct_$point = $&x5_duty_pct"
  echo "x5_period_pp_ps_$point = $&x5_period_pp_ps"

  * supply currents over one ring period
  let from = ring_start
  let to = ring_end
  meas tran i7 avg i(vreg7) from=$&from to=$&to
  meas tran i5 avg i(vreg5) from=$&from to=$&to
  meas tran ishift_reg avg i(vshift_reg) from=$&from to=$&to
  meas tran ishift_dd avg i(vshift) from=$&from to=$&to
  let x7_vreg_ua = -1e6*i7
  let x5_vreg_ua = -1e6*i5
  let shift_vreg_ua = -1e6*ishift_reg
  let shift_vdd_ua = -1e6*ishift_dd
  echo "x7_vreg_ua_$point = $&x7_vreg_ua"
  echo "x5_vreg_ua_$point = $&x5_vreg_ua"
  echo "shift_vreg_ua_$point = $&shift_vreg_ua"
  echo "shift_vdd_ua_$point = $&shift_vdd_ua"
  if x7_period_pp_ps gt worst_pp
    let worst_pp = x7_period_pp_ps
  end
  let i = i + 1
end
echo "x7_period_pp_ps = $&worst_pp"
.endc

.end
