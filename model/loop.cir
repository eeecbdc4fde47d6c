eggwin behavioural loop, $title

* reference, mid-period strobe source and logic preset
a_source [ref_in ref_mid preset] reference
.model reference d_source(input_file="$reference_file")

* receiver and two-sided injector
a_receiver ref_in ref_clk receiver
.model receiver d_buffer(rise_delay=$receiver_delay fall_delay=$receiver_delay input_load=0)
a_injector ref_clk inj_start injector
.model injector d_buffer(rise_delay=$injector_delay fall_delay=$injector_delay input_load=0)
a_width inj_start inj_end pulse_width
.model pulse_width d_inverter(rise_delay=$pulse_width fall_delay=$pulse_width input_load=0)
a_pulse [inj_start inj_end inj_en] inj_pulse pulse_gate
.model pulse_gate d_and(rise_delay=1p fall_delay=1p input_load=0)
a_pulse_bridge [inj_pulse] [inj] pulse_bridge
.model pulse_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=2p t_fall=2p input_load=0)

* ring
n_ring vreg band0 band1 inj ring tap x7 phase ring
.model ring ring_phase vcentre=$vcentre
+ b0c0=$b0c0 b0c1=$b0c1 b0c2=$b0c2 b0c3=$b0c3
+ b1c0=$b1c0 b1c1=$b1c1 b1c2=$b1c2 b1c3=$b1c3
+ b2c0=$b2c0 b2c1=$b2c1 b2c2=$b2c2 b2c3=$b2c3
+ b3c0=$b3c0 b3c1=$b3c1 b3c2=$b3c2 b3c3=$b3c3
+ beta=$beta pulse_width=$pulse_width fnominal=$fnominal tap_lead=$tap_lead phase0=$phase0

* bang-bang detector on the divided tap
* The strobe replica carries the tap adc's 1 ps as well, so that a tap edge that
* lands on the injection start is decided early.
a_tap_edge [tap] [tap_d] zero_cross
a_ring_edge [ring] [ring_d] zero_cross
a_x7_edge [x7] [x7_d] zero_cross
.model zero_cross adc_bridge(in_low=-1e-3 in_high=1e-3 rise_delay=1p fall_delay=1p)
a_one one tie_high
.model tie_high d_pullup(load=0)
a_tap_path tap_d tap_ls tap_path
.model tap_path d_buffer(rise_delay=$tap_path fall_delay=$tap_path input_load=0)
a_divider one tap_ls null null div divb divider
.model divider d_tff(clk_delay=1p rise_delay=$divider fall_delay=$divider ic=0)
a_replica inj_pulse strobe replica
.model replica d_buffer(rise_delay=$replica fall_delay=$replica input_load=0)
a_mid_replica ref_mid strobe_mid mid_replica
.model mid_replica d_buffer(rise_delay=$mid_replica fall_delay=$mid_replica input_load=0)
a_sample div strobe null null sample sampleb sampler
a_mid_sample div strobe_mid null null mid_sample mid_sampleb sampler
.model sampler d_dff(clk_delay=1p rise_delay=$detector fall_delay=$detector ic=0)
a_decision [sample mid_sample] decision decision_gate
.model decision_gate d_xor(rise_delay=5p fall_delay=5p input_load=0)
* The circuit strobes from its copy divider, so it decides on every second
* injected edge and holds that decision for two reference periods.
a_decision_rate one strobe_mid null null decision_clock decision_clockb decision_rate
.model decision_rate d_tff(clk_delay=1p rise_delay=1p fall_delay=1p ic=0)
a_decision_settle decision_clock decision_strobe decision_settle
.model decision_settle d_buffer(rise_delay=$decision_settle fall_delay=$decision_settle input_load=0)
a_hold decision decision_strobe null null held heldb hold
.model hold d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic=0)
a_retime held ref_clk null null early earlyb retime
.model retime d_dff(clk_delay=1p rise_delay=$detector fall_delay=$detector ic=0)

* sd_clk and output edges
a_sd_shift ring_d sd_clk level_shift
.model level_shift d_buffer(rise_delay=$level_shift fall_delay=$level_shift input_load=0)
a_output x7_d clk_out output_path
.model output_path d_buffer(rise_delay=$output fall_delay=$output input_load=0)

* logic
a_logic [ref_clk sd_clk early preset] [b1 b0 d6 d5 d4 d3 d2 d1 d0 inj_en s1 s0 hold sel1 sel0 trim2 trim1 trim0
+ ref_run sd_run total14 total13 total12 total11 total10 total9 total8 total7 total6 total5 total4 total3 total2 total1 total0] logic
.model logic d_cosim simulation="$logic_library" delay=$logic_delay
a_logic_bridge [b1 b0 d6 d5 d4 d3 d2 d1 d0 early] [band1 band0 c6 c5 c4 c3 c2 c1 c0 early_v] logic_bridge
.model logic_bridge dac_bridge(out_low=0 out_high=$vdd out_undef=$half_vdd t_rise=5p t_fall=5p input_load=0)

* ladder, filter and regulator
n_ladder c0 c1 c2 c3 c4 c5 c6 vreg ladder
.model ladder ladder_transfer v0=$v0 v1=$v1 v2=$v2 v3=$v3 pole=$pole logic_threshold=$half_vdd

* The ring phase is an integral with no operating point, so the run starts
* with uic from the preset vreg.
.ic v(vreg)=$vreg_start
.options method=trap interp

.control
pre_osdi $ring_osdi
pre_osdi $ladder_osdi
tran $record_step $stop 0 $max_step uic
wrdata $output_file v(phase) v(vreg) v(early_v) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.endc
.end
