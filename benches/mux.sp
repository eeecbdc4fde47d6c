mode multiplexer across a x5 to x7 switch and back

.include spice/combiner_x7.sp
.include spice/combiner_x5.sp

.param fring=560meg
.param tau={1/(70*fring)}
.param tstart=50p
.param t_x5=0.3n
.param t_x7=2.5n
.param t_back=5n

* vreg that puts the ring near 560 MHz at each corner, chosen by the corner's vdd
.param tt_corner={abs(vdd-0.70) < 0.01}
.param ss_corner={abs(vdd-0.665) < 0.01}
.param vreg_level={tt_corner ? 0.475 : (ss_corner ? 0.61 : 0.41)}

* supplies
Vdd vdd 0 {vdd}
Vreg vreg 0 {vreg_level}
Vss vss 0 0
Vmux vdd_mux 0 {vdd}
Vout vdd_out 0 {vdd}

* x7 taps, 560 MHz ring through tap-sized drivers
vb0 b0_src vss pulse({vreg_level} 0 {tstart+0*tau} 15p 15p {35*tau-15p} {70*tau})
vb5 b5_src vss pulse({vreg_level} 0 {tstart+40*tau} 15p 15p {35*tau-15p} {70*tau})
vb10 b10_src vss pulse({vreg_level} 0 {tstart+10*tau} 15p 15p {35*tau-15p} {70*tau})
vb15 b15_src vss pulse({vreg_level} 0 {tstart+50*tau} 15p 15p {35*tau-15p} {70*tau})
vb20 b20_src vss pulse({vreg_level} 0 {tstart+20*tau} 15p 15p {35*tau-15p} {70*tau})
vb25 b25_src vss pulse({vreg_level} 0 {tstart+60*tau} 15p 15p {35*tau-15p} {70*tau})
vb30 b30_src vss pulse({vreg_level} 0 {tstart+30*tau} 15p 15p {35*tau-15p} {70*tau})
* junctions from the layout rules: nfin fin pitches of 27 nm by the 34 nm gate spacing, perimeter less the gate edge

Npb0 b0 b0_src vreg vreg pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07
Nnb0 b0 b0_src vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Npb5 b5 b5_src vreg vreg pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07
Nnb5 b5 b5_src vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Npb10 b10 b10_src vreg vreg pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07
Nnb10 b10 b10_src vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Npb15 b15 b15_src vreg vreg pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07
Nnb15 b15 b15_src vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Npb20 b20 b20_src vreg vreg pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07
Nnb20 b20 b20_src vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Npb25 b25 b25_src vreg vreg pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07
Nnb25 b25 b25_src vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Npb30 b30 b30_src vreg vreg pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07
Nnb30 b30 b30_src vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Cwb0 b0 vss {0.5f*wire_scale*cap_scale}
Cwb5 b5 vss {0.5f*wire_scale*cap_scale}
Cwb10 b10 vss {0.5f*wire_scale*cap_scale}
Cwb15 b15 vss {0.5f*wire_scale*cap_scale}
Cwb20 b20 vss {0.5f*wire_scale*cap_scale}
Cwb25 b25 vss {0.5f*wire_scale*cap_scale}
Cwb30 b30 vss {0.5f*wire_scale*cap_scale}

* x5 taps
va0 a0_src vss pulse({vreg_level} 0 {tstart+0*tau} 15p 15p {35*tau-15p} {70*tau})
va7 a7_src vss pulse({vreg_level} 0 {tstart+42*tau} 15p 15p {35*tau-15p} {70*tau})
va14 a14_src vss pulse({vreg_level} 0 {tstart+14*tau} 15p 15p {35*tau-15p} {70*tau})
va21 a21_src vss pulse({vreg_level} 0 {tstart+56*tau} 15p 15p {35*tau-15p} {70*tau})
va28 a28_src vss pulse({vreg_level} 0 {tstart+28*tau} 15p 15p {35*tau-15p} {70*tau})
Npa0 a0 a0_src vreg vreg pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07
Nna0 a0 a0_src vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Npa7 a7 a7_src vreg vreg pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07
Nna7 a7 a7_src vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Npa14 a14 a14_src vreg vreg pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07
Nna14 a14 a14_src vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Npa21 a21 a21_src vreg vreg pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07
Nna21 a21 a21_src vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Npa28 a28 a28_src vreg vreg pmos_lvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07
Nna28 a28 a28_src vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Cwa0 a0 vss {0.5f*wire_scale*cap_scale}
Cwa7 a7 vss {0.5f*wire_scale*cap_scale}
Cwa14 a14 vss {0.5f*wire_scale*cap_scale}
Cwa21 a21 vss {0.5f*wire_scale*cap_scale}
Cwa28 a28 vss {0.5f*wire_scale*cap_scale}

* select drivers, sel1 sel0 go 00, 01, 10, 01
Vsel0 sel0_src vss pwl(0 {vdd} {t_x5} {vdd} {t_x5+20p} 0 {t_x7} 0 {t_x7+20p} {vdd} {t_back} {vdd} {t_back+20p} 0)
Vsel1 sel1_src vss pwl(0 {vdd} {t_x7} {vdd} {t_x7+20p} 0 {t_back} 0 {t_back+20p} {vdd})
Npsel0 sel0 sel0_src vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nnsel0 sel0 sel0_src vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Npsel1 sel1 sel1_src vdd vdd pmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Nnsel1 sel1 sel1_src vss vss nmos_lvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 pdej=1.22e-07
Cwsel0 sel0 vss {0.15f*wire_scale*cap_scale}
Cwsel1 sel1 vss {0.15f*wire_scale*cap_scale}

* combiners and shifters
Xc7 b0 b5 b10 b15 b20 b25 b30 x7 vreg vss combiner_x7
Xc5 a0 a7 a14 a21 a28 x5 vreg vss combiner_x5
Xls7 x7 x7_shifted vreg vdd vss level_shift
Xls5 x5 x5_shifted vreg vdd vss level_shift
Cwx7 x7 vss {0.15f*wire_scale*cap_scale}
Cwx5 x5 vss {0.15f*wire_scale*cap_scale}
Cwx7s x7_shifted vss {0.15f*wire_scale*cap_scale}
Cwx5s x5_shifted vss {0.15f*wire_scale*cap_scale}

* multiplexer, output buffer and clock-tree load
Xmux x5_shifted x7_shifted sel0 sel1 mux_out vdd_mux vss mode_mux
Xout mux_out clk_out vdd_out vss out_buffer
Cwmux mux_out vss {0.15f*wire_scale*cap_scale}
Ctree clk_out vss {20f*cap_scale}

.options method=trap
.tran 1p 7.5n uic

.control
run

* supply currents in the x7 interval
meas tran imux avg i(vmux) from=3.8n to=4.82n
meas tran iout avg i(vout) from=3.8n to=4.82n
let mux_vdd_ua = -1e6*imux
let out_vdd_ua = -1e6*iout
echo "mux_vdd_ua = $&mux_vdd_ua"
echo "out_vdd_ua = $&out_vdd_ua"

* crossings of the buffered output
linearize v(clk_out) v(vdd)
let half = v(vdd)[0]/2
let n = length(time)

* output edges, 10 to 90 %
let low_level = v(vdd)[0]*0.1
let high_level = v(vdd)[0]*0.9
meas tran rise_time trig v(clk_out) val=$&low_level rise=1 td=3.9n targ v(clk_out) val=$&high_level rise=1 td=3.9n
meas tran fall_time trig v(clk_out) val=$&high_level fall=1 td=3.9n targ v(clk_out) val=$&low_level fall=1 td=3.9n
let out_rise_ps = rise_time*1e12
let out_fall_ps = fall_time*1e12
echo "out_rise_ps = $&out_rise_ps"
echo "out_fall_ps = $&out_fall_ps"

let high = v(clk_out) gt half
let flips = abs(high[1,n-1] - high[0,n-2])
let count = mean(flips)*length(flips)
echo "crossings = $&count"

* crossing times
let times = vector(count)
let k = 1
while k le count
  meas tran tcross when v(clk_out)=$&half cross=$&k
  let times[k-1] = tcross
  let k = k + 1
end

* phases from 1.8 ns on, against the x7 period in the middle of the x7 interval
let phases = times[1,count-1] - times[0,count-2]
let starts = times[0,count-2]
let late = starts gt 1.8n
let inside7 = (starts gt 3.8n) and (starts lt 4.8n)
let period7 = 2*mean(phases*inside7)/mean(inside7)
let inside5 = (starts gt 6.2n) and (starts lt 7.3n)
let period5 = 2*mean(phases*inside5)/mean(inside5)
let shortest = 1
let j = 0
while j lt count-1
  if late[j] and (phases[j] lt shortest)
    let shortest = phases[j]
  end
  let j = j + 1
end
let min_phase_pct = 100*shortest/period7
let x7_period_ps = period7*1e12
let x5_period_ps = period5*1e12
echo "x7_period_ps = $&x7_period_ps"
echo "x5_period_ps = $&x5_period_ps"
echo "min_phase_pct = $&min_phase_pct"

rusage totalcputime accept rejected traniter
.endc

.end
