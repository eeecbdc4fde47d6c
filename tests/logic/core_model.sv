`timescale 1ps / 1fs

module core_model #(
  // fundamental frequency of each band at code 0 and code 127, MHz
  parameter real BAND0_LOW  = 500.0,
  parameter real BAND0_HIGH = 750.0,
  parameter real BAND1_LOW  = 430.0,
  parameter real BAND1_HIGH = 645.0,
  parameter real BAND2_LOW  = 370.0,
  parameter real BAND2_HIGH = 555.0,
  parameter real BAND3_LOW  = 320.0,
  parameter real BAND3_HIGH = 480.0,

  parameter real LADDER_TAU  = 53000.0,
  parameter real VREG_DELAY  = 1600000.0,
  parameter real BETA        = 0.3,
  parameter real BETA_STEP   = 0.15,
  parameter real STAGE       = 1.0 / 70.0,
  parameter real NULL_PHASE  = 0.5,
  parameter real PLATEAU_END = 0.5 - 2.5 / 14.0
) (
  input  logic       ref_in,

  input  logic [1:0] band,
  input  logic [6:0] dac_code,
  input  logic       inj_en,
  input  logic [1:0] inj_strength,
  input  logic       ring_hold,
  input  logic [1:0] mux_sel,
  input  logic [2:0] strobe_trim,

  output logic       ref_clk,
  output logic       bbpd_early,
  output logic [6:0] taps,
  output logic       vreg_ready,
  output logic       ring_clk,
  output logic       sd_clk,
  output logic       mon_clk
);

  // case settings, written by the testbench before power_up
  real frequency_scale   = 1.0;
  real temperature_shift = 0.0;
  real search_offset     = 0.0;
  real start_phase       = 0.25;
  int  start_mode        = 1;
  bit  divider_start     = 1'b0;
  int  combiner_fault    = 0;

  // ring state
  real phase;
  int  mode;
  real filtered_code;
  real last_time;
  bit  held;
  bit  n0;
  bit  injecting;
  bit  offset_applied;

  // observations for the testbench
  real last_error;
  int  strobe_state;
  int  enable_state;
  int  injections;
  int  cut_pulses;
  int  holds;

  logic [6:0] first_rank;
  int         output_count;

  event power_on;

  assign ref_clk = ref_in;
  assign sd_clk  = n0;

  function automatic real band_low(input logic [1:0] select);
    case (select)
      2'd0:    return BAND0_LOW;
      2'd1:    return BAND1_LOW;
      2'd2:    return BAND2_LOW;
      default: return BAND3_LOW;
    endcase
  endfunction

  function automatic real band_high(input logic [1:0] select);
    case (select)
      2'd0:    return BAND0_HIGH;
      2'd1:    return BAND1_HIGH;
      2'd2:    return BAND2_HIGH;
      default: return BAND3_HIGH;
    endcase
  endfunction

  function automatic real gain_scale();
    real offset;
    offset = search_offset;
    if (!offset_applied)
      offset = 0.0;
    return frequency_scale * (1.0 + temperature_shift) * (1.0 + offset);
  endfunction

  // fundamental frequency in Hz for a ladder level in codes
  function automatic real frequency_at(input logic [1:0] select, input real code);
    return 1.0e6 * gain_scale() * (band_low(select) + (band_high(select) - band_low(select)) * code / 127.0);
  endfunction

  function automatic real free_frequency();
    return frequency_at(band, filtered_code);
  endfunction

  // ladder level at which the ring runs at the given frequency in the present band
  function automatic real code_for(input real frequency);
    return 127.0 * (frequency / (1.0e6 * gain_scale()) - band_low(band)) / (band_high(band) - band_low(band));
  endfunction

  function automatic real fraction(input real value);
    return value - $floor(value);
  endfunction

  // n0's falling edge against the null, in ring cycles, positive when early
  function automatic real wrapped(input real value);
    real folded;
    folded = fraction(value + 0.5);
    return folded - 0.5;
  endfunction

  function automatic real beta();
    return BETA * (1.0 + BETA_STEP * (real'(inj_strength) - 1.0));
  endfunction

  // phase and ladder filter up to now, with dac_code held since the last call
  task automatic advance();
    real now;
    real span;
    real decay;
    real code;
    real code_area;
    real low;
    real slope;
    now  = $realtime;
    span = now - last_time;
    if (span <= 0.0)
      return;
    code      = real'(dac_code);
    decay     = $exp(-span / LADDER_TAU);
    code_area = code * span + (filtered_code - code) * LADDER_TAU * (1.0 - decay);
    if (!held) begin
      low   = 1.0e6 * gain_scale() * band_low(band);
      slope = 1.0e6 * gain_scale() * (band_high(band) - band_low(band)) / 127.0;
      phase = phase + real'(mode) * 1.0e-12 * (low * span + slope * code_area);
    end
    filtered_code = code + (filtered_code - code) * decay;
    last_time     = now;
  endtask

  task automatic power_up(input real code);
    phase          = start_phase;
    mode           = start_mode;
    filtered_code  = code;
    last_time      = $realtime;
    held           = 1'b0;
    injecting      = 1'b0;
    offset_applied = 1'b0;
    ring_clk       = divider_start;
    last_error     = 0.0;
    strobe_state   = 0;
    enable_state   = -1;
    injections     = 0;
    cut_pulses     = 0;
    holds          = 0;
    output_count   = 0;
    -> power_on;
  endtask

  initial begin
    n0           = 1'b0;
    ring_clk     = 1'b0;
    mon_clk      = 1'b0;
    vreg_ready   = 1'b0;
    bbpd_early   = 1'b0;
    taps         = 7'd0;
    first_rank   = 7'd0;
    phase        = 0.0;
    mode         = 1;
    filtered_code = 64.0;
    last_time    = 0.0;
    held         = 1'b0;
    output_count = 0;
  end

  // regulator
  always begin
    @(power_on);
    vreg_ready = 1'b0;
    #(VREG_DELAY);
    vreg_ready = 1'b1;
  end

  // ring
  // Edges are placed from the phase predicted at the previous edge, and an
  // injection in between moves the phase but not the pending wake-up, so an
  // edge can come up to one correction late. The phase itself stays exact.
  always begin
    real rate;
    real target;
    bit  level;

    advance();

    if (ring_hold) begin
      if (n0) begin
        n0       = 1'b0;
        ring_clk = ~ring_clk;
      end
      held = 1'b1;
      holds++;
      wait (!ring_hold);
      advance();
      held  = 1'b0;
      mode  = 1;
      phase = NULL_PHASE + 1.0e-6;
    end

    level = fraction(phase) < 0.5;
    if (level != n0) begin
      n0 = level;
      if (!level)
        ring_clk = ~ring_clk;
    end

    rate   = real'(mode) * free_frequency() * 1.0e-12;
    target = ($floor(2.0 * phase) + 1.0) / 2.0;
    #((target - phase) / rate + 0.01);
  end

  // reference strobe: detector, tap sampler and injector
  always @(posedge ref_clk) begin
    real error;
    real limited;
    logic [6:0] snapshot;

    advance();

    for (int k = 0; k < 7; k++)
      snapshot[k] = (fraction(phase - real'(mode * k) / 14.0) < 0.5) ^ k[0];

    error        = wrapped(phase - NULL_PHASE);
    last_error   = error;
    strobe_state = int'($floor(14.0 * fraction(phase)));

    if (inj_en && !held) begin
      if (!injecting) begin
        enable_state = strobe_state;
        if (search_offset != 0.0)
          offset_applied = 1'b1;
      end

      // a pull-down landing on n0's high plateau cuts a pulse and starts mode 3
      if (!injecting && mode == 1 && fraction(phase) < PLATEAU_END) begin
        mode  = 3;
        phase = 3.0 * phase;
        cut_pulses++;
      end else if (mode == 1) begin
        // beyond one stage delay the stage before n0 replaces the charge that
        // the pull-down removes, so the correction stops growing there
        limited = error > STAGE ? STAGE : error < -STAGE ? -STAGE : error;
        phase   = phase - beta() * limited;
      end
      injections++;
    end
    injecting = inj_en;

    bbpd_early <= error > 0.0;
    first_rank <= snapshot;
    taps       <= first_rank;
  end

  // combiner and prescaler
  // every ring cycle gives 5 or 7 output cycles (one fewer or one more with
  // a combiner fault), spread over the cycle, and mon_clk divides them by 8
  always @(posedge n0) begin
    int  pulses;
    real spacing;
    pulses = mux_sel == 2'b01 ? 5 : mux_sel == 2'b10 ? 7 : 0;
    if (pulses != 0)
      pulses = pulses + combiner_fault;
    spacing = 0.9 / (free_frequency() * real'(mode) * 1.0e-12 * real'(pulses > 0 ? pulses : 1));
    for (int i = 0; i < pulses; i++) begin
      if (i > 0)
        #(spacing);
      output_count++;
      if (output_count % 4 == 0)
        mon_clk = ~mon_clk;
    end
  end

endmodule
