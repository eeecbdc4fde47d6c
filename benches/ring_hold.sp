ring restart from higher modes through ring_hold

.include spice/ring35.sp

.param mode=1 vreg_set=0.62

* supplies
* vreg comes from a stiff source through 1 ohm and 100 pF until the bias, ladder and regulator are in this deck
vdd vdd 0 {vdd}
vsource vsource 0 {vreg_set}
rsource vsource vreg 1
cdecouple vreg vreg_esr 100p
resr vreg_esr 0 0.1

* fastest band, hold asserted from 4 ns to 8 ns
vhold hold_drive 0 pwl(0 0 4n 0 4.02n {vdd} 8n {vdd} 8.02n 0)
rhold hold_drive ring_hold 1k

* ring with the injector idle
Xring 0 0 ring_hold vreg 0 0 0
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

* mode-m start, with m edges spaced evenly around the ring
* uic start, because the operating point under this preset fails at ff, -40 C
.ic v(vreg)={vreg_set} v(vsource)={vreg_set} v(vdd)={vdd}
+ v(xring.n0)={vreg_set} v(xring.n1)=0 v(xring.n2)={vreg_set} v(xring.n3)=0 v(xring.n4)={vreg_set}
+ v(xring.n5)={vreg_set*((mode==7))} v(xring.n6)={vreg_set*((mode==1)+(mode==3)+(mode==5))} v(xring.n7)={vreg_set*((mode==5)+(mode==7))} v(xring.n8)={vreg_set*((mode==1)+(mode==3))} v(xring.n9)={vreg_set*((mode==5)+(mode==7))}
+ v(xring.n10)={vreg_set*((mode==1)+(mode==3)+(mode==7))} v(xring.n11)={vreg_set*((mode==5))} v(xring.n12)={vreg_set*((mode==1)+(mode==7))} v(xring.n13)={vreg_set*((mode==3)+(mode==5))} v(xring.n14)={vreg_set*((mode==1)+(mode==5)+(mode==7))}
+ v(xring.n15)={vreg_set*((mode==3)+(mode==7))} v(xring.n16)={vreg_set*((mode==1)+(mode==5))} v(xring.n17)={vreg_set*((mode==3)+(mode==7))} v(xring.n18)={vreg_set*((mode==1)+(mode==5))} v(xring.n19)={vreg_set*((mode==3)+(mode==7))}
+ v(xring.n20)={vreg_set*((mode==1)+(mode==5)+(mode==7))} v(xring.n21)={vreg_set*((mode==3)+(mode==5))} v(xring.n22)={vreg_set*((mode==1)+(mode==7))} v(xring.n23)={vreg_set*((mode==5))} v(xring.n24)={vreg_set*((mode==1)+(mode==3)+(mode==7))}
+ v(xring.n25)={vreg_set*((mode==5)+(mode==7))} v(xring.n26)={vreg_set*((mode==1)+(mode==3))} v(xring.n27)={vreg_set*((mode==5)+(mode==7))} v(xring.n28)={vreg_set*((mode==1)+(mode==3)+(mode==5))} v(xring.n29)={vreg_set*((mode==7))}
+ v(xring.n30)={vreg_set} v(xring.n31)=0 v(xring.n32)={vreg_set} v(xring.n33)=0 v(xring.n34)={vreg_set}

.options method=trap reltol=1e-4

.control

* mode 1
alterparam mode=1
reset
tran 2p 15n 0 10p uic
meas tran before1 when v(xring.n0)=0.31 fall=2
meas tran before2 when v(xring.n0)=0.31 fall=3
meas tran after1 when v(xring.n0)=0.31 fall=1 td=9.5n
meas tran after2 when v(xring.n0)=0.31 fall=2 td=9.5n
meas tran held max v(xring.n0) from=4.5n to=8n
let f_before = 1e-6 / (before2 - before1)
let f_after = 1e-6 / (after2 - after1)
let held_ratio = held / 0.62
echo "mode1_before_mhz = $&f_before"
echo "mode1_after_mhz = $&f_after"
echo "mode1_hold_n0_ratio = $&held_ratio"
set after1 = "$&f_after"

* mode 3
alterparam mode=3
reset
tran 2p 15n 0 10p uic
meas tran before1 when v(xring.n0)=0.31 fall=2
meas tran before2 when v(xring.n0)=0.31 fall=3
meas tran after1 when v(xring.n0)=0.31 fall=1 td=9.5n
meas tran after2 when v(xring.n0)=0.31 fall=2 td=9.5n
meas tran held max v(xring.n0) from=4.5n to=8n
let f_before = 1e-6 / (before2 - before1)
let f_after = 1e-6 / (after2 - after1)
let held_ratio = held / 0.62
echo "mode3_before_mhz = $&f_before"
echo "mode3_after_mhz = $&f_after"
echo "mode3_hold_n0_ratio = $&held_ratio"
set after3 = "$&f_after"

* mode 5
alterparam mode=5
reset
tran 2p 15n 0 10p uic
meas tran before1 when v(xring.n0)=0.31 fall=2
meas tran before2 when v(xring.n0)=0.31 fall=3
meas tran after1 when v(xring.n0)=0.31 fall=1 td=9.5n
meas tran after2 when v(xring.n0)=0.31 fall=2 td=9.5n
meas tran held max v(xring.n0) from=4.5n to=8n
let f_before = 1e-6 / (before2 - before1)
let f_after = 1e-6 / (after2 - after1)
let held_ratio = held / 0.62
echo "mode5_before_mhz = $&f_before"
echo "mode5_after_mhz = $&f_after"
echo "mode5_hold_n0_ratio = $&held_ratio"
set after5 = "$&f_after"

* mode 7
alterparam mode=7
reset
tran 2p 15n 0 10p uic
meas tran before1 when v(xring.n0)=0.31 fall=2
meas tran before2 when v(xring.n0)=0.31 fall=3
meas tran after1 when v(xring.n0)=0.31 fall=1 td=9.5n
meas tran after2 when v(xring.n0)=0.31 fall=2 td=9.5n
meas tran held max v(xring.n0) from=4.5n to=8n
let f_before = 1e-6 / (before2 - before1)
let f_after = 1e-6 / (after2 - after1)
let held_ratio = held / 0.62
echo "mode7_before_mhz = $&f_before"
echo "mode7_after_mhz = $&f_after"
echo "mode7_hold_n0_ratio = $&held_ratio"
set after7 = "$&f_after"

* figures
* restart ratio is the frequency after release over the fundamental, so 1 means the fundamental
let restart = $after3 / $after1
echo "mode3_restart_ratio = $&restart"
let restart = $after5 / $after1
echo "mode5_restart_ratio = $&restart"
let restart = $after7 / $after1
echo "mode7_restart_ratio = $&restart"
.endc

.end
