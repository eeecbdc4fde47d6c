monitor edge counts through the whole output path in every band and both modes

.include "spice/ring35.sp"
.include "spice/combiner_x5.sp"
.include "spice/combiner_x7.sp"
.include "spice/prescaler.sp"
.include "spice/clkmul_core.sp"

.param band=0

* ladder code of each band, near 540 MHz where the band reaches it, and the ring frequency that the
* schedule expects, chosen by the corner's vdd
* the tt codes come from ring-only tuning runs, and the ss and ff codes are scaled from an earlier
* ring, so their printed ring frequencies are the check
.param tt_corner={abs(vdd-0.70) < 0.01}
.param ss_corner={abs(vdd-0.665) < 0.01}
.param code_band0={tt_corner ? 0 : (ss_corner ? 70 : 0)}
.param code_band1={tt_corner ? 58 : (ss_corner ? 127 : 0)}
.param code_band2={tt_corner ? 120 : (ss_corner ? 127 : 0)}
.param code_band3={tt_corner ? 127 : (ss_corner ? 127 : 32)}
.param mhz_band0={tt_corner ? 550 : (ss_corner ? 540 : 830)}
.param mhz_band1={tt_corner ? 540 : (ss_corner ? 500 : 690)}
.param mhz_band2={tt_corner ? 540 : (ss_corner ? 400 : 560)}
.param mhz_band3={tt_corner ? 464 : (ss_corner ? 335 : 540)}
.param code={band == 0 ? code_band0 : (band == 1 ? code_band1 : (band == 2 ? code_band2 : code_band3))}
.param ring_mhz={band == 0 ? mhz_band0 : (band == 1 ? mhz_band1 : (band == 2 ? mhz_band2 : mhz_band3))}

* schedule in ring periods, 15 % slow against the expected frequency
* the ring's first rise comes half a period in, and each mode holds nine whole periods after one
* to settle, so the count sees eight
.param period={1/(0.85*ring_mhz*1e6)}
.param t_x5=0.2n
.param t_x14={9.9*period}
.param t_stop={t_x14 + 10.4*period}

* supply
vsupply vdd 0 {vdd}

* band and code from logic outputs
vband0 band0_drive 0 {vdd*(band - 2*floor(band/2))}
vband1 band1_drive 0 {vdd*floor(band/2)}
rband0 band0_drive band0 2k
rband1 band1_drive band1 2k
vc0 c0_drive 0 {vdd*(floor(code/1) - 2*floor(code/2))}
vc1 c1_drive 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vc2 c2_drive 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vc3 c3_drive 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vc4 c4_drive 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vc5 c5_drive 0 {vdd*(floor(code/32) - 2*floor(code/64))}
vc6 c6_drive 0 {vdd*(floor(code/64) - 2*floor(code/128))}
rc0 c0_drive c0 2k
rc1 c1_drive c1 2k
rc2 c2_drive c2 2k
rc3 c3_drive c3 2k
rc4 c4_drive c4 2k
rc5 c5_drive c5 2k
rc6 c6_drive c6 2k

* output select from logic outputs: off, then x10 (01), then x14 (10) through off
vsel0 sel0_drive 0 pwl(0 0 {t_x5} 0 {t_x5+20p} {vdd} {t_x14} {vdd} {t_x14+20p} 0)
vsel1 sel1_drive 0 pwl(0 0 {t_x14} 0 {t_x14+20p} {vdd})
rsel0 sel0_drive sel0 2k
rsel1 sel1_drive sel1 2k

* injection, hold and strobe trim idle
* the ring runs free, because an edge count needs no lock
vidle idle 0 0
rinj_en idle inj_en 2k
rs0 idle s0 2k
rs1 idle s1 2k
rring_hold idle ring_hold 2k
rtrim0 idle trim0 2k
rtrim1 idle trim1 2k
rtrim2 idle trim2 2k
vreference reference_drive 0 0
rreference reference_drive ref_in 100

* stop time of the band's run, read back by the control section
vschedule schedule 0 {t_stop}

* core with its clock-tree load and the logic inputs
xcore ref_in clk_out band0 band1 c0 c1 c2 c3 c4 c5 c6 inj_en s0 s1 ring_hold sel0 sel1
+ trim0 trim1 trim2 early t0 t1 t2 t3 t4 t5 t6 vready ref_clk ring_clk sd_clk mon_clk vdd 0 clkmul_core
cclock clk_out 0 {20f*cap_scale}
cload_ref_clk ref_clk 0 {1f*cap_scale}
cload_sd_clk sd_clk 0 {1f*cap_scale}
cload_early early 0 {1f*cap_scale}
cload_ring_clk ring_clk 0 {1f*cap_scale}
cload_mon_clk mon_clk 0 {1f*cap_scale}
cload_vready vready 0 {1f*cap_scale}
cload_t0 t0 0 {1f*cap_scale}
cload_t1 t1 0 {1f*cap_scale}
cload_t2 t2 0 {1f*cap_scale}
cload_t3 t3 0 {1f*cap_scale}
cload_t4 t4 0 {1f*cap_scale}
cload_t5 t5 0 {1f*cap_scale}
cload_t6 t6 0 {1f*cap_scale}

* one travelling edge, between n34 and n0
.ic v(xcore.xring.n0)=0.5 v(xcore.xring.n1)=0 v(xcore.xring.n2)=0.5 v(xcore.xring.n3)=0
+ v(xcore.xring.n4)=0.5 v(xcore.xring.n5)=0 v(xcore.xring.n6)=0.5 v(xcore.xring.n7)=0
+ v(xcore.xring.n8)=0.5 v(xcore.xring.n9)=0 v(xcore.xring.n10)=0.5 v(xcore.xring.n11)=0
+ v(xcore.xring.n12)=0.5 v(xcore.xring.n13)=0 v(xcore.xring.n14)=0.5 v(xcore.xring.n15)=0
+ v(xcore.xring.n16)=0.5 v(xcore.xring.n17)=0 v(xcore.xring.n18)=0.5 v(xcore.xring.n19)=0
+ v(xcore.xring.n20)=0.5 v(xcore.xring.n21)=0 v(xcore.xring.n22)=0.5 v(xcore.xring.n23)=0
+ v(xcore.xring.n24)=0.5 v(xcore.xring.n25)=0 v(xcore.xring.n26)=0.5 v(xcore.xring.n27)=0
+ v(xcore.xring.n28)=0.5 v(xcore.xring.n29)=0 v(xcore.xring.n30)=0.5 v(xcore.xring.n31)=0
+ v(xcore.xring.n32)=0.5 v(xcore.xring.n33)=0 v(xcore.xring.n34)=0.5

.options method=trap chgtol=1e-17

.control
set wr_singlescale
set wr_vecnames

foreach band 0 1 2 3
  alterparam band=$band
  reset
  let stop = @vschedule[dc]
  tran 5p $&stop 0 40p

  * a record that ends short is not written, so the count has nothing to read
  let reached = time[length(time)-1]
  if reached ge stop*0.999
    set record = monitor_band{$band}.txt
    wrdata $record v(xcore.xring.n0) v(xcore.vreg) v(ring_clk) v(mon_clk) v(sel0) v(sel1)
  else
    echo "monitor band $band stopped at $&reached s"
  end
  destroy all
end
.endc

.end
