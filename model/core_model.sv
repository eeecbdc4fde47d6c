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

  // corner settings, from the parameters or from the file named by +core=
  real tuning [4][128];
  real ladder_tau;
  real vreg_delay;
  real beta_by_strength [4];
  bit  configured = 1'b0;

  // case settings, written by the testbench before power_up
  real frequency_scale   = 1.0;
  real temperature_shift = 0.0;
  real search_offset     = 0.0;
  real start_phase       = 0.25;
  int  start_mode        = 1;
  bit  divider_start     = 1'b0;
  bit  decision_start    = 1'b0;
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
  bit  copy_divider;
  bit  held_early;
  int  skipped_strobes;

  // observations for the testbench
  real last_error;
  int  strobe_state;
  int  enable_state;
  int  injections;
  int  cut_pulses;
  int  holds;
  int  decisions;
  bit  deciding;

  logic [6:0] first_rank;
  int         output_count;

  event power_on;

  assign ref_clk = ref_in;
  assign sd_clk  = n0;

  function automatic real gain_scale();
    real offset;
    offset = search_offset;
    if (!offset_applied)
      offset = 0.0;
    return frequency_scale * (1.0 + temperature_shift) * (1.0 + offset);
  endfunction

  // table segment that holds a ladder level
  function automatic int segment(input real code);
    int index;
    index = int'($floor(code));
    return index < 0 ? 0 : index > 126 ? 126 : index;
  endfunction

  // fundamental frequency in Hz for a ladder level in codes, between the table's codes
  function automatic real frequency_at(input logic [1:0] select, input real code);
    int k;
    k = segment(code);
    return gain_scale() * (tuning[select][k] + (tuning[select][k+1] - tuning[select][k]) * (code - real'(k)));
  endfunction

  function automatic real free_frequency();
    return frequency_at(band, filtered_code);
  endfunction

  // ladder level at which the ring runs at the given frequency in the present band
  function automatic real code_for(input real frequency);
    real wanted;
    int  k;
    wanted = frequency / gain_scale();
    for (k = 0; k < 126; k++)
      if (wanted < tuning[band][k+1])
        break;
    return real'(k) + (wanted - tuning[band][k]) / (tuning[band][k+1] - tuning[band][k]);
  endfunction

  // ring cycles over a span in which the ladder filter moves from start toward
  // target, taken a table segment at a time so that each piece is exact
  function automatic real ring_cycles(input logic [1:0] select, input real start, input real target, input real span);
    real total;
    real left;
    real level;
    real boundary;
    real piece;
    real area;
    real slope;
    int  k;
    total = 0.0;
    left  = span;
    level = start;
    while (left > 0.0) begin
      // a falling level that sits on a code takes the segment below it
      k = segment(level);
      if (target < level && real'(k) == level && k > 0)
        k = k - 1;
      boundary = target >= level ? real'(k + 1) : real'(k);
      piece = left;
      if ((target - boundary) * (level - boundary) < 0.0)
        piece = ladder_tau * $ln((level - target) / (boundary - target));
      if (piece > left)
        piece = left;
      area  = target * piece + (level - target) * ladder_tau * (1.0 - $exp(-piece / ladder_tau));
      slope = tuning[select][k+1] - tuning[select][k];
      total = total + (tuning[select][k] - slope * real'(k)) * piece + slope * area;
      level = piece < left ? boundary : target + (level - target) * $exp(-piece / ladder_tau);
      left  = left - piece;
    end
    return 1.0e-12 * gain_scale() * total;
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
    return beta_by_strength[inj_strength];
  endfunction

  // phase and ladder filter up to now, with dac_code held since the last call
  task automatic advance();
    real now;
    real span;
    real code;
    now  = $realtime;
    span = now - last_time;
    if (span <= 0.0 || !configured)
      return;
    code = real'(dac_code);
    if (!held)
      phase = phase + real'(mode) * ring_cycles(band, filtered_code, code, span);
    filtered_code = code + (filtered_code - code) * $exp(-span / ladder_tau);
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
    copy_divider   = decision_start;
    held_early     = 1'b0;
    skipped_strobes = 0;
    decisions      = 0;
    deciding       = 1'b0;
    last_error     = 0.0;
    strobe_state   = 0;
    enable_state   = -1;
    injections     = 0;
    cut_pulses     = 0;
    holds          = 0;
    output_count   = 0;
    -> power_on;
  endtask

  // the detector's copy divider misses one injected edge, so the decisions
  // move to the other reference edge of each pair
  task automatic slip_decision();
    skipped_strobes++;
  endtask

  // settings file
  // The file holds one setting a line, a name and its values, with the band
  // tables in Hz a ladder code, and every setting exactly once.
  task automatic load(input string path);
    int    file;
    int    count;
    int    seen [string];
    string name;
    real   values [128];
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "core parameters: cannot open %s", path);
    while ($fscanf(file, "%s", name) == 1) begin
      case (name)
        "ladder_tau_ps", "vreg_delay_ps": count = 1;
        "beta":                           count = 4;
        "band0", "band1", "band2", "band3": count = 128;
        default: $fatal(1, "core parameters: unknown setting %s in %s", name, path);
      endcase
      if (seen.exists(name))
        $fatal(1, "core parameters: %s given twice in %s", name, path);
      seen[name] = 1;
      for (int i = 0; i < count; i++)
        if ($fscanf(file, "%f", values[i]) != 1)
          $fatal(1, "core parameters: %s holds %0d values, not %0d, in %s", name, i, count, path);
      case (name)
        "ladder_tau_ps": ladder_tau = values[0];
        "vreg_delay_ps": vreg_delay = values[0];
        "beta":          for (int i = 0; i < 4; i++) beta_by_strength[i] = values[i];
        default:         for (int i = 0; i < 128; i++) tuning[name.substr(4, 4).atoi()][i] = values[i];
      endcase
    end
    $fclose(file);
    if (seen.num() != 7)
      $fatal(1, "core parameters: %0d of the 7 settings in %s", seen.num(), path);
    if (ladder_tau <= 0.0 || vreg_delay < 0.0)
      $fatal(1, "core parameters: ladder_tau_ps %g and vreg_delay_ps %g in %s", ladder_tau, vreg_delay, path);
    foreach (beta_by_strength[i])
      if (beta_by_strength[i] <= 0.0 || beta_by_strength[i] >= 1.0)
        $fatal(1, "core parameters: beta %g at strength %0d in %s", beta_by_strength[i], i, path);
    foreach (tuning[b, k])
      if (tuning[b][k] <= 0.0)
        $fatal(1, "core parameters: band%0d at code %0d runs at %g Hz in %s", b, k, tuning[b][k], path);
  endtask

  initial begin
    string path;
    for (int k = 0; k < 128; k++) begin
      tuning[0][k] = 1.0e6 * (BAND0_LOW + (BAND0_HIGH - BAND0_LOW) * real'(k) / 127.0);
      tuning[1][k] = 1.0e6 * (BAND1_LOW + (BAND1_HIGH - BAND1_LOW) * real'(k) / 127.0);
      tuning[2][k] = 1.0e6 * (BAND2_LOW + (BAND2_HIGH - BAND2_LOW) * real'(k) / 127.0);
      tuning[3][k] = 1.0e6 * (BAND3_LOW + (BAND3_HIGH - BAND3_LOW) * real'(k) / 127.0);
    end
    ladder_tau = LADDER_TAU;
    vreg_delay = VREG_DELAY;
    for (int i = 0; i < 4; i++)
      beta_by_strength[i] = BETA * (1.0 + BETA_STEP * (real'(i) - 1.0));
    if ($value$plusargs("core=%s", path))
      load(path);
    configured = 1'b1;
  end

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
    copy_divider = 1'b0;
    held_early   = 1'b0;
    output_count = 0;
  end

  // regulator
  always begin
    @(power_on);
    vreg_ready = 1'b0;
    #(vreg_delay);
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

    wait (configured);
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

    // detector
    // The copy divider toggles on every injected edge and the decision is
    // taken on its rising edge, held until the next, and retimed on every
    // reference edge, so each decision reaches the logic on the second and
    // third edges after the one it was made on.
    bbpd_early <= held_early;
    deciding = 1'b0;
    if (skipped_strobes > 0) begin
      skipped_strobes--;
    end else begin
      copy_divider = !copy_divider;
      deciding     = copy_divider;
    end
    if (deciding) begin
      held_early = error > 0.0;
      decisions++;
    end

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
