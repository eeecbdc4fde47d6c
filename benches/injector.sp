injection phase transfer of the two-sided injector

.include spice/ring35.sp

.param vreg_set=0.52 b0_on=0 b1_on=0 s0_on=0 s1_on=0 enable=1 t_ref=5n ref_level=0

* supplies
* vreg comes from a stiff source through 1 ohm and 100 pF until the bias, ladder and regulator are in this deck
vdd vdd 0 {vdd}
vsource vsource 0 {vreg_set}
rsource vsource vreg 1
cdecouple vreg vreg_esr 100p
resr vreg_esr 0 0.1

* static controls
vband0 band0_drive 0 {b0_on*vdd}
rband0 band0_drive band0 1k
vband1 band1_drive 0 {b1_on*vdd}
rband1 band1_drive band1 1k
vs0 s0_drive 0 {s0_on*vdd}
rs0 s0_drive s0 1k
vs1 s1_drive 0 {s1_on*vdd}
rs1 s1_drive s1 1k
ven en_drive 0 {enable*vdd}
ren en_drive inj_en 1k

* reference, one rising edge at t_ref with a 20 ps ramp through 50 ohm
vref ref_drive 0 pwl(0 {ref_level*vdd} {t_ref} {ref_level*vdd} {t_ref+20p} {vdd})
rref ref_drive ref_in 50
Xreceiver ref_in ref_inj ref_clk vdd 0 ref_receiver
Cref_clk ref_clk 0 {2f*cap_scale}

* injector and ring
Xinjector ref_inj inj_en s0 s1 band0 band1 up_n dn1 dn2 dn3 mark vreg vdd 0 injector
Cmark mark 0 {1f*cap_scale}
Xring band0 band1 0 up_n dn1 dn2 dn3
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 a33 a34
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34
+ vreg 0 ring35

* tap loads
* each tap carries 0.5 fF of wire and about 1 fF of slice input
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

* one travelling edge, between n34 and n0
* injector and receiver at rest for the reference level, so the start makes no pulse
.ic v(xreceiver.r1)={vdd*(1-ref_level)} v(xreceiver.r2)={vdd*ref_level} v(xreceiver.i1)={vdd*(1-ref_level)} v(ref_inj)={vdd*ref_level}
+ v(xinjector.ref_n)={vreg_set*(1-ref_level)} v(xinjector.x)={vreg_set*ref_level} v(xinjector.d1)={vreg_set*(1-ref_level)} v(xinjector.d2)={vreg_set*ref_level}
+ v(xinjector.d3)={vreg_set*(1-ref_level)} v(xinjector.d4)={vreg_set*ref_level} v(xinjector.d5)={vreg_set*(1-ref_level)} v(xinjector.d6)={vreg_set*ref_level}
+ v(xinjector.d7)={vreg_set*(1-ref_level)} v(xinjector.d8)={vreg_set*ref_level} v(xinjector.window)=0 v(up_n)={vreg_set}
+ v(dn1)=0 v(dn2)=0 v(dn3)=0 v(xinjector.dn1_n)={vreg_set}
+ v(xinjector.dn2_n)={vreg_set} v(xinjector.dn3_n)={vreg_set} v(xinjector.mark_w)={vreg_set*ref_level} v(xinjector.mark_n)={vreg_set*(1-ref_level)}
+ v(mark)={vreg_set*ref_level}

* uic start, because the operating point with the ring preset does not converge
.ic v(vreg)={vreg_set} v(vsource)={vreg_set} v(vdd)={vdd} v(xring.n0)={vreg_set*1} v(xring.n1)={vreg_set*0}
+ v(xring.n2)={vreg_set*1} v(xring.n3)={vreg_set*0} v(xring.n4)={vreg_set*1} v(xring.n5)={vreg_set*0} v(xring.n6)={vreg_set*1}
+ v(xring.n7)={vreg_set*0} v(xring.n8)={vreg_set*1} v(xring.n9)={vreg_set*0} v(xring.n10)={vreg_set*1} v(xring.n11)={vreg_set*0}
+ v(xring.n12)={vreg_set*1} v(xring.n13)={vreg_set*0} v(xring.n14)={vreg_set*1} v(xring.n15)={vreg_set*0} v(xring.n16)={vreg_set*1}
+ v(xring.n17)={vreg_set*0} v(xring.n18)={vreg_set*1} v(xring.n19)={vreg_set*0} v(xring.n20)={vreg_set*1} v(xring.n21)={vreg_set*0}
+ v(xring.n22)={vreg_set*1} v(xring.n23)={vreg_set*0} v(xring.n24)={vreg_set*1} v(xring.n25)={vreg_set*0} v(xring.n26)={vreg_set*1}
+ v(xring.n27)={vreg_set*0} v(xring.n28)={vreg_set*1} v(xring.n29)={vreg_set*0} v(xring.n30)={vreg_set*1} v(xring.n31)={vreg_set*0}
+ v(xring.n32)={vreg_set*1} v(xring.n33)={vreg_set*0} v(xring.n34)={vreg_set*1}

* gear in place of trap, because trap stops on vreg with a timestep too small when three or four fingers fire
.options method=gear reltol=1e-4

.control

* the free run of each case gives the ring period and the unperturbed edges
* error is the free n0 falling edge minus the reference crossing, shift is the moved edge two ring periods later
* beta is the slope of shift against error, and the null is the error of zero shift
* the two test edges sit 25 ps either side of 0.09 ring periods ahead of the free edge, near the null
* 280 MHz reference, ring in band 01
alterparam vreg_set=0.522
alterparam b0_on=1
alterparam b1_on=0
alterparam enable=0
alterparam ref_level=0
alterparam t_ref=50n
reset
tran 2p 9n 0 10p uic
meas tran free2 when v(xring.n0)=0.261 fall=2
meas tran free3 when v(xring.n0)=0.261 fall=3
meas tran free5 when v(xring.n0)=0.261 fall=5
let two_periods = free5 - free3
let ring_mhz = 2e-6 / two_periods
echo "ring_280_mhz = $&ring_mhz"
set free3 = "$&free3"
set free5 = "$&free5"
set two_periods = "$&two_periods"
let early = free3 - 0.045 * two_periods + 25p
let late = free3 - 0.045 * two_periods - 25p
set early = "$&early"
set late = "$&late"
alterparam enable=1

alterparam s0_on=0
alterparam s1_on=0
alterparam t_ref=$early
reset
tran 2p 9n 0 10p uic
meas tran edge5 when v(xring.n0)=0.261 fall=5
let shift_early = (edge5 - $free5) * 1e12
set shift_early = "$&shift_early"
alterparam t_ref=$late
reset
tran 2p 9n 0 10p uic
meas tran edge5 when v(xring.n0)=0.261 fall=5
let shift_late = (edge5 - $free5) * 1e12
let error_early = ($free3 - $early - 10p) * 1e12
let error_late = ($free3 - $late - 10p) * 1e12
let beta = (($shift_early) - shift_late) / (error_late - error_early)
let null = error_early + ($shift_early) / beta
echo "shift_early_s0_280 = $shift_early"
echo "shift_late_s0_280 = $&shift_late"
echo "beta_s0_280 = $&beta"
echo "null_ps_s0_280 = $&null"

alterparam s0_on=1
alterparam s1_on=0
alterparam t_ref=$early
reset
tran 2p 9n 0 10p uic
meas tran edge5 when v(xring.n0)=0.261 fall=5
let shift_early = (edge5 - $free5) * 1e12
set shift_early = "$&shift_early"
alterparam t_ref=$late
reset
tran 2p 9n 0 10p uic
meas tran edge5 when v(xring.n0)=0.261 fall=5
let shift_late = (edge5 - $free5) * 1e12
let error_early = ($free3 - $early - 10p) * 1e12
let error_late = ($free3 - $late - 10p) * 1e12
let beta = (($shift_early) - shift_late) / (error_late - error_early)
let null = error_early + ($shift_early) / beta
echo "shift_early_s1_280 = $shift_early"
echo "shift_late_s1_280 = $&shift_late"
echo "beta_s1_280 = $&beta"
echo "null_ps_s1_280 = $&null"

alterparam s0_on=0
alterparam s1_on=1
alterparam t_ref=$early
reset
tran 2p 9n 0 10p uic
meas tran edge5 when v(xring.n0)=0.261 fall=5
let shift_early = (edge5 - $free5) * 1e12
set shift_early = "$&shift_early"
alterparam t_ref=$late
reset
tran 2p 9n 0 10p uic
meas tran edge5 when v(xring.n0)=0.261 fall=5
let shift_late = (edge5 - $free5) * 1e12
let error_early = ($free3 - $early - 10p) * 1e12
let error_late = ($free3 - $late - 10p) * 1e12
let beta = (($shift_early) - shift_late) / (error_late - error_early)
let null = error_early + ($shift_early) / beta
echo "shift_early_s2_280 = $shift_early"
echo "shift_late_s2_280 = $&shift_late"
echo "beta_s2_280 = $&beta"
echo "null_ps_s2_280 = $&null"

alterparam s0_on=1
alterparam s1_on=1
alterparam t_ref=$early
reset
tran 2p 9n 0 10p uic
meas tran edge5 when v(xring.n0)=0.261 fall=5
let shift_early = (edge5 - $free5) * 1e12
set shift_early = "$&shift_early"
alterparam t_ref=$late
reset
tran 2p 9n 0 10p uic
meas tran edge5 when v(xring.n0)=0.261 fall=5
let shift_late = (edge5 - $free5) * 1e12
let error_early = ($free3 - $early - 10p) * 1e12
let error_late = ($free3 - $late - 10p) * 1e12
let beta = (($shift_early) - shift_late) / (error_late - error_early)
let null = error_early + ($shift_early) / beta
echo "shift_early_s3_280 = $shift_early"
echo "shift_late_s3_280 = $&shift_late"
echo "beta_s3_280 = $&beta"
echo "null_ps_s3_280 = $&null"

* reference stopped high, then low, at the strongest setting
alterparam ref_level=1
alterparam t_ref=50n
reset
tran 2p 9n 0 10p uic
meas tran stop3 when v(xring.n0)=0.261 fall=3
meas tran stop5 when v(xring.n0)=0.261 fall=5
let error_pct = 100 * ((stop5 - stop3) - $two_periods) / $two_periods
echo "stopped_high_period_error_pct = $&error_pct"
alterparam ref_level=0
alterparam t_ref=50n
reset
tran 2p 9n 0 10p uic
meas tran stop3 when v(xring.n0)=0.261 fall=3
meas tran stop5 when v(xring.n0)=0.261 fall=5
let error_pct = 100 * ((stop5 - stop3) - $two_periods) / $two_periods
echo "stopped_low_period_error_pct = $&error_pct"
alterparam ref_level=0

* 200 MHz reference, ring in band 10
alterparam vreg_set=0.467
alterparam b0_on=0
alterparam b1_on=1
alterparam enable=0
alterparam ref_level=0
alterparam t_ref=50n
reset
tran 2p 12.5n 0 10p uic
meas tran free2 when v(xring.n0)=0.2335 fall=2
meas tran free3 when v(xring.n0)=0.2335 fall=3
meas tran free5 when v(xring.n0)=0.2335 fall=5
let two_periods = free5 - free3
let ring_mhz = 2e-6 / two_periods
echo "ring_200_mhz = $&ring_mhz"
set free3 = "$&free3"
set free5 = "$&free5"
set two_periods = "$&two_periods"
let early = free3 - 0.045 * two_periods + 25p
let late = free3 - 0.045 * two_periods - 25p
set early = "$&early"
set late = "$&late"
alterparam enable=1

alterparam s0_on=0
alterparam s1_on=0
alterparam t_ref=$early
reset
tran 2p 12.5n 0 10p uic
meas tran edge5 when v(xring.n0)=0.2335 fall=5
let shift_early = (edge5 - $free5) * 1e12
set shift_early = "$&shift_early"
alterparam t_ref=$late
reset
tran 2p 12.5n 0 10p uic
meas tran edge5 when v(xring.n0)=0.2335 fall=5
let shift_late = (edge5 - $free5) * 1e12
let error_early = ($free3 - $early - 10p) * 1e12
let error_late = ($free3 - $late - 10p) * 1e12
let beta = (($shift_early) - shift_late) / (error_late - error_early)
let null = error_early + ($shift_early) / beta
echo "shift_early_s0_200 = $shift_early"
echo "shift_late_s0_200 = $&shift_late"
echo "beta_s0_200 = $&beta"
echo "null_ps_s0_200 = $&null"

alterparam s0_on=1
alterparam s1_on=0
alterparam t_ref=$early
reset
tran 2p 12.5n 0 10p uic
meas tran edge5 when v(xring.n0)=0.2335 fall=5
let shift_early = (edge5 - $free5) * 1e12
set shift_early = "$&shift_early"
alterparam t_ref=$late
reset
tran 2p 12.5n 0 10p uic
meas tran edge5 when v(xring.n0)=0.2335 fall=5
let shift_late = (edge5 - $free5) * 1e12
let error_early = ($free3 - $early - 10p) * 1e12
let error_late = ($free3 - $late - 10p) * 1e12
let beta = (($shift_early) - shift_late) / (error_late - error_early)
let null = error_early + ($shift_early) / beta
echo "shift_early_s1_200 = $shift_early"
echo "shift_late_s1_200 = $&shift_late"
echo "beta_s1_200 = $&beta"
echo "null_ps_s1_200 = $&null"

alterparam s0_on=0
alterparam s1_on=1
alterparam t_ref=$early
reset
tran 2p 12.5n 0 10p uic
meas tran edge5 when v(xring.n0)=0.2335 fall=5
let shift_early = (edge5 - $free5) * 1e12
set shift_early = "$&shift_early"
alterparam t_ref=$late
reset
tran 2p 12.5n 0 10p uic
meas tran edge5 when v(xring.n0)=0.2335 fall=5
let shift_late = (edge5 - $free5) * 1e12
let error_early = ($free3 - $early - 10p) * 1e12
let error_late = ($free3 - $late - 10p) * 1e12
let beta = (($shift_early) - shift_late) / (error_late - error_early)
let null = error_early + ($shift_early) / beta
echo "shift_early_s2_200 = $shift_early"
echo "shift_late_s2_200 = $&shift_late"
echo "beta_s2_200 = $&beta"
echo "null_ps_s2_200 = $&null"

alterparam s0_on=1
alterparam s1_on=1
alterparam t_ref=$early
reset
tran 2p 12.5n 0 10p uic
meas tran edge5 when v(xring.n0)=0.2335 fall=5
let shift_early = (edge5 - $free5) * 1e12
set shift_early = "$&shift_early"
alterparam t_ref=$late
reset
tran 2p 12.5n 0 10p uic
meas tran edge5 when v(xring.n0)=0.2335 fall=5
let shift_late = (edge5 - $free5) * 1e12
let error_early = ($free3 - $early - 10p) * 1e12
let error_late = ($free3 - $late - 10p) * 1e12
let beta = (($shift_early) - shift_late) / (error_late - error_early)
let null = error_early + ($shift_early) / beta
echo "shift_early_s3_200 = $shift_early"
echo "shift_late_s3_200 = $&shift_late"
echo "beta_s3_200 = $&beta"
echo "null_ps_s3_200 = $&null"

.endc

.end
