.subckt clkmul_core ref_in clk_out band0 band1 c0 c1 c2 c3 c4 c5 c6 inj_en s0 s1 ring_hold sel0 sel1
+ trim0 trim1 trim2 early t0 t1 t2 t3 t4 t5 t6 vready ref_clk ring_clk sd_clk mon_clk vdd vss

* ring supply
xbias vhi vlo ibias vdd vss bias
xdac c0 c1 c2 c3 c4 c5 c6 vhi vlo vctl vdd vss dac_ladder
xreg vctl ibias vreg vreg vready vdd vss regulator

* reference and injection
xrx ref_in ref_inj ref_clk vdd vss ref_receiver
xinj ref_inj inj_en s0 s1 band0 band1 edge marker branch0 branch1 branch2 vreg vdd vss injector

* ring and taps
xring band0 band1 ring_hold edge branch0 branch1 branch2
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 a33 a34
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 b33 b34
+ vreg vss ring35

* output path
xc5 a0 a7 a14 a21 a28 x5 vreg vss combiner_x5
xc7 b0 b5 b10 b15 b20 b25 b30 x7 vreg vss combiner_x7
xls5 x5 x5_shifted vreg vdd vss level_shift
xls7 x7 x7_shifted vreg vdd vss level_shift
xmux x5_shifted x7_shifted sel0 sel1 mux_out vdd vss mode_mux
xout mux_out clk_out vdd vss out_buffer
xpre clk_out mon_clk vdd vss prescaler

* detector path
xlsd a0 detector_tap vreg vdd vss level_shift
xdiv divider_clock ring_clk ring_clk_n vdd vss tspc_div2
xbbpd detector_tap divider_clock ring_clk ring_clk_n marker ref_clk trim0 trim1 trim2 early vreg vdd vss bbpd

* sigma-delta clock
xlss a17 sd_clk vreg vdd vss level_shift

* mode check and calibration taps
* The sampler flops sit with the logic, outside this level, so loop decks run without them.
xlst0 b0 t0 vreg vdd vss level_shift
xlst1 b5 t1 vreg vdd vss level_shift
xlst2 b10 t2 vreg vdd vss level_shift
xlst3 b15 t3 vreg vdd vss level_shift
xlst4 b20 t4 vreg vdd vss level_shift
xlst5 b25 t5 vreg vdd vss level_shift
xlst6 b30 t6 vreg vdd vss level_shift

* wire loads
* every tap buffer output carries its stub, so no tap net is left without capacitance
cw_a1 a1 vss {0.15f*wire_scale*cap_scale}
cw_a2 a2 vss {0.15f*wire_scale*cap_scale}
cw_a3 a3 vss {0.15f*wire_scale*cap_scale}
cw_a4 a4 vss {0.15f*wire_scale*cap_scale}
cw_a5 a5 vss {0.15f*wire_scale*cap_scale}
cw_a6 a6 vss {0.15f*wire_scale*cap_scale}
cw_a8 a8 vss {0.15f*wire_scale*cap_scale}
cw_a9 a9 vss {0.15f*wire_scale*cap_scale}
cw_a10 a10 vss {0.15f*wire_scale*cap_scale}
cw_a11 a11 vss {0.15f*wire_scale*cap_scale}
cw_a12 a12 vss {0.15f*wire_scale*cap_scale}
cw_a13 a13 vss {0.15f*wire_scale*cap_scale}
cw_a15 a15 vss {0.15f*wire_scale*cap_scale}
cw_a16 a16 vss {0.15f*wire_scale*cap_scale}
cw_a18 a18 vss {0.15f*wire_scale*cap_scale}
cw_a19 a19 vss {0.15f*wire_scale*cap_scale}
cw_a20 a20 vss {0.15f*wire_scale*cap_scale}
cw_a22 a22 vss {0.15f*wire_scale*cap_scale}
cw_a23 a23 vss {0.15f*wire_scale*cap_scale}
cw_a24 a24 vss {0.15f*wire_scale*cap_scale}
cw_a25 a25 vss {0.15f*wire_scale*cap_scale}
cw_a26 a26 vss {0.15f*wire_scale*cap_scale}
cw_a27 a27 vss {0.15f*wire_scale*cap_scale}
cw_a29 a29 vss {0.15f*wire_scale*cap_scale}
cw_a30 a30 vss {0.15f*wire_scale*cap_scale}
cw_a31 a31 vss {0.15f*wire_scale*cap_scale}
cw_a32 a32 vss {0.15f*wire_scale*cap_scale}
cw_a33 a33 vss {0.15f*wire_scale*cap_scale}
cw_a34 a34 vss {0.15f*wire_scale*cap_scale}
cw_b1 b1 vss {0.15f*wire_scale*cap_scale}
cw_b2 b2 vss {0.15f*wire_scale*cap_scale}
cw_b3 b3 vss {0.15f*wire_scale*cap_scale}
cw_b4 b4 vss {0.15f*wire_scale*cap_scale}
cw_b6 b6 vss {0.15f*wire_scale*cap_scale}
cw_b7 b7 vss {0.15f*wire_scale*cap_scale}
cw_b8 b8 vss {0.15f*wire_scale*cap_scale}
cw_b9 b9 vss {0.15f*wire_scale*cap_scale}
cw_b11 b11 vss {0.15f*wire_scale*cap_scale}
cw_b12 b12 vss {0.15f*wire_scale*cap_scale}
cw_b13 b13 vss {0.15f*wire_scale*cap_scale}
cw_b14 b14 vss {0.15f*wire_scale*cap_scale}
cw_b16 b16 vss {0.15f*wire_scale*cap_scale}
cw_b17 b17 vss {0.15f*wire_scale*cap_scale}
cw_b18 b18 vss {0.15f*wire_scale*cap_scale}
cw_b19 b19 vss {0.15f*wire_scale*cap_scale}
cw_b21 b21 vss {0.15f*wire_scale*cap_scale}
cw_b22 b22 vss {0.15f*wire_scale*cap_scale}
cw_b23 b23 vss {0.15f*wire_scale*cap_scale}
cw_b24 b24 vss {0.15f*wire_scale*cap_scale}
cw_b26 b26 vss {0.15f*wire_scale*cap_scale}
cw_b27 b27 vss {0.15f*wire_scale*cap_scale}
cw_b28 b28 vss {0.15f*wire_scale*cap_scale}
cw_b29 b29 vss {0.15f*wire_scale*cap_scale}
cw_b31 b31 vss {0.15f*wire_scale*cap_scale}
cw_b32 b32 vss {0.15f*wire_scale*cap_scale}
cw_b33 b33 vss {0.15f*wire_scale*cap_scale}
cw_b34 b34 vss {0.15f*wire_scale*cap_scale}
cw_vhi vhi vss {0.15f*wire_scale*cap_scale}
cw_vlo vlo vss {0.15f*wire_scale*cap_scale}
cw_ibias ibias vss {0.15f*wire_scale*cap_scale}
cw_vctl vctl vss {0.15f*wire_scale*cap_scale}
cw_ref_inj ref_inj vss {0.15f*wire_scale*cap_scale}
cw_branch0 branch0 vss {0.15f*wire_scale*cap_scale}
cw_branch1 branch1 vss {0.15f*wire_scale*cap_scale}
cw_branch2 branch2 vss {0.15f*wire_scale*cap_scale}
cw_edge edge vss {0.15f*wire_scale*cap_scale}
cw_marker marker vss {0.15f*wire_scale*cap_scale}
cw_x5 x5 vss {0.15f*wire_scale*cap_scale}
cw_x7 x7 vss {0.15f*wire_scale*cap_scale}
cw_x5_shifted x5_shifted vss {0.15f*wire_scale*cap_scale}
cw_x7_shifted x7_shifted vss {0.15f*wire_scale*cap_scale}
cw_mux_out mux_out vss {0.15f*wire_scale*cap_scale}
cw_detector_tap detector_tap vss {0.15f*wire_scale*cap_scale}
cw_ring_clk_n ring_clk_n vss {0.15f*wire_scale*cap_scale}
cw_a0 a0 vss {0.5f*wire_scale*cap_scale}
cw_a7 a7 vss {0.5f*wire_scale*cap_scale}
cw_a14 a14 vss {0.5f*wire_scale*cap_scale}
cw_a21 a21 vss {0.5f*wire_scale*cap_scale}
cw_a28 a28 vss {0.5f*wire_scale*cap_scale}
cw_b0 b0 vss {0.5f*wire_scale*cap_scale}
cw_b5 b5 vss {0.5f*wire_scale*cap_scale}
cw_b10 b10 vss {0.5f*wire_scale*cap_scale}
cw_b15 b15 vss {0.5f*wire_scale*cap_scale}
cw_b20 b20 vss {0.5f*wire_scale*cap_scale}
cw_b25 b25 vss {0.5f*wire_scale*cap_scale}
cw_b30 b30 vss {0.5f*wire_scale*cap_scale}
cw_a17 a17 vss {0.15f*wire_scale*cap_scale}
.ends
