`timescale 1ps / 1fs

module core_model_test;

  localparam int RUN       = 0;
  localparam int STOP_HIGH = 1;
  localparam int STOP_LOW  = 2;
  localparam int RUNT      = 3;

  logic [1:0] band = 2'd1;
  logic [6:0] dac_code = 7'd64;
  logic       inj_en = 1'b0;
  logic [1:0] inj_strength = 2'd1;
  logic       ring_hold = 1'b0;
  logic [1:0] mux_sel = 2'b00;
  logic       fake_lor = 1'b0;

  logic       ref_in;
  logic       ref_clk;
  logic       bbpd_early;
  logic [6:0] taps;
  logic       vreg_ready;
  logic       ring_clk;
  logic       sd_clk;
  logic       mon_clk;

  reference_source source (.clock(ref_in));
  loss_timer       timer  (.reference(ref_in), .flag(fake_lor));

  core_model core (
    .ref_in, .band, .dac_code, .inj_en, .inj_strength, .ring_hold, .mux_sel, .strobe_trim(3'd4),
    .ref_clk, .bbpd_early, .taps, .vreg_ready, .ring_clk, .sd_clk, .mon_clk
  );

  int failures = 0;
  int ring_edges;
  int mon_edges;
  int early_count;
  int strobes;

  always @(posedge ring_clk) ring_edges++;
  always @(posedge mon_clk)  mon_edges++;
  always @(posedge ref_clk) begin
    #1;
    strobes++;
    early_count += int'(bbpd_early);
  end

  task automatic check(input bit condition, input string what);
    if (condition) begin
      $display("PASS model: %s", what);
    end else begin
      failures++;
      $display("FAIL model: %s", what);
    end
  endtask

  function automatic int transitions(input logic [6:0] raw);
    logic [6:0] levels;
    int count;
    levels = raw ^ 7'b0101010;
    count  = 0;
    for (int k = 1; k < 7; k++)
      count += int'(levels[k] ^ levels[k-1]);
    return count;
  endfunction

  // ring frequency from ring_clk over a window, in MHz of n0
  task automatic measure_ring(input real window, output real frequency);
    int start;
    start = ring_edges;
    #(window);
    frequency = 2.0 * real'(ring_edges - start) / window * 1.0e6;
  endtask

  // unwrapped drift of n0's falling edge against the null over a window, in ring cycles
  task automatic measure_drift(input int cycles, output real drift, output real largest);
    real previous;
    previous = core.last_error;
    drift    = 0.0;
    largest  = 0.0;
    repeat (cycles) begin
      @(posedge ref_clk);
      #1;
      drift    = drift + core.wrapped(core.last_error - previous);
      previous = core.last_error;
      if (core.last_error > largest)  largest = core.last_error;
      if (-core.last_error > largest) largest = -core.last_error;
    end
  endtask

  // injection is switched on at a strobe near the null, as the sequencer does
  // a bounded wait for a strobe state, so that a ring on frequency cannot hang the test
  task automatic wait_state(input int low, input int high);
    int count;
    count = 0;
    do begin
      @(posedge ref_clk);
      #1;
      count++;
    end while ((core.strobe_state < low || core.strobe_state > high) && count < 5000);
    check(count < 5000, $sformatf("strobe state %0d to %0d reached in %0d strobes", low, high, count));
  endtask

  // injection is switched on at a strobe near the null, as the sequencer does
  task automatic enable_at_null();
    wait_state(6, 8);
    inj_en = 1'b1;
  endtask

  // ladder level that puts the ring exactly on twice the reference, through the scale
  task automatic place_ring(input real offset);
    core.advance();
    core.frequency_scale = 1.0;
    core.frequency_scale = 2.0 * source.frequency_hz() * (1.0 + offset) / core.free_frequency();
  endtask

  real frequency;
  real expected;
  real drift;
  real largest;
  real level;
  real settle_start;
  int  bad;
  int  flips;
  bit  sampled [400];
  bit  decided [400];
  bit  late_sign [400];
  int  ring_start;
  int  mon_start;

  initial begin
    source.period  = 4000.0;
    source.request = RUN;
    core.start_phase   = 0.1;
    core.divider_start = 1'b1;
    #1;
    core.power_up(64.0);
    #1;
    check(ring_clk == 1'b1, "divider starts in the state it is given");

    // regulator
    #1598000;
    check(!vreg_ready, "vreg_ready low 2 ns ahead of 1.6 us");
    #2000;
    check(vreg_ready, "vreg_ready high at 1.6 us");

    // tuning, band 1 at code 64
    measure_ring(10.0e6, frequency);
    expected = 430.0 + 215.0 * 64.0 / 127.0;
    check(frequency / expected - 1.0 < 0.0005 && expected / frequency - 1.0 < 0.0005,
          $sformatf("band 1 code 64 runs at %0.3f MHz against %0.3f", frequency, expected));
    band = 2'd3;
    #500000;
    measure_ring(10.0e6, frequency);
    expected = 320.0 + 160.0 * 64.0 / 127.0;
    check(frequency / expected - 1.0 < 0.0005 && expected / frequency - 1.0 < 0.0005,
          $sformatf("band 3 code 64 runs at %0.3f MHz against %0.3f", frequency, expected));
    band = 2'd1;

    // ladder filter, one time constant after a step of 64 codes
    dac_code = 7'd32;
    #1000000;
    dac_code = 7'd96;
    #53000;
    core.advance();
    level = 32.0 + 64.0 * (1.0 - $exp(-1.0));
    check(core.filtered_code - level < 0.2 && level - core.filtered_code < 0.2,
          $sformatf("ladder at %0.2f one time constant after the step, against %0.2f", core.filtered_code, level));
    dac_code = 7'd64;
    #1000000;

    // taps in the fundamental
    bad = 0;
    repeat (200) begin
      @(posedge ref_clk);
      #1;
      if (transitions(taps) > 1)
        bad++;
    end
    check(bad == 0, $sformatf("fundamental taps are thermometer codes (%0d of 200 are not)", bad));

    // free-running detector: a fast ring is early as often as late over a slip
    place_ring(0.002);
    strobes     = 0;
    early_count = 0;
    measure_drift(2000, drift, largest);
    check(drift > 7.0 && drift < 9.0, $sformatf("0.2 %% fast ring drifts %0.3f cycles in 2000 strobes against 8", drift));
    check(early_count > 800 && early_count < 1200, $sformatf("free ring early at %0d of %0d strobes", early_count, strobes));

    // decisions on every second strobe, seen by the logic on the two strobes
    // after the next one
    for (int k = 0; k < 400; k++) begin
      @(posedge ref_clk);
      #1;
      sampled[k]  = bbpd_early;
      decided[k]  = core.deciding;
      late_sign[k] = core.last_error > 0.0;
    end
    bad   = 0;
    flips = 0;
    for (int k = 0; k < 397; k++) begin
      if (decided[k] == decided[k+1])
        bad++;
      if (decided[k] && (sampled[k+1] != late_sign[k] || sampled[k+2] != late_sign[k]))
        bad++;
      if (decided[k] && late_sign[k] != late_sign[k+2])
        flips++;
    end
    check(bad == 0 && flips > 0, $sformatf("decision every second strobe, held two, %0d faults over 400 strobes with %0d sign changes",
                                           bad, flips));

    // a slip of the copy divider holds one decision for three strobes
    decided[0] = decided[399];
    core.slip_decision();
    for (int k = 1; k < 9; k++) begin
      @(posedge ref_clk);
      #1;
      decided[k] = core.deciding;
    end
    bad = 0;
    for (int k = 0; k < 8; k++)
      bad += int'(!decided[k] && !decided[k+1]) + int'(decided[k] && decided[k+1]);
    check(bad == 1 && !decided[1], $sformatf("%0d runs of two strobes with no decision or two decisions after a slip, against one", bad));

    // injection holds a ring 0.1 % off and lets 0.3 % slip
    place_ring(0.001);
    enable_at_null();
    measure_drift(200, drift, largest);
    strobes     = 0;
    early_count = 0;
    measure_drift(1000, drift, largest);
    check(drift < 0.02 && drift > -0.02 && largest < 1.0 / 70.0,
          $sformatf("0.1 %% fast ring held, drift %0.4f cycles, error up to %0.4f", drift, largest));
    check(early_count == strobes, $sformatf("held fast ring early at %0d of %0d strobes", early_count, strobes));
    check(largest > 0.97 * 0.002 / 0.3 && largest < 1.03 * 0.002 / 0.3,
          $sformatf("held error %0.5f against drift over beta %0.5f", largest, 0.002 / 0.3));
    inj_strength = 2'd3;
    measure_drift(200, drift, largest);
    measure_drift(200, drift, largest);
    check(largest > 0.97 * 0.002 / 0.39 && largest < 1.03 * 0.002 / 0.39,
          $sformatf("held error %0.5f at strength 3 against %0.5f", largest, 0.002 / 0.39));
    inj_strength = 2'd1;
    check(core.mode == 1 && core.cut_pulses == 0, "injection at the null cuts no pulse");

    place_ring(-0.001);
    measure_drift(200, drift, largest);
    strobes     = 0;
    early_count = 0;
    measure_drift(1000, drift, largest);
    check(drift < 0.02 && drift > -0.02, $sformatf("0.1 %% slow ring held, drift %0.4f cycles", drift));
    check(early_count == 0, $sformatf("held slow ring early at %0d of %0d strobes", early_count, strobes));

    place_ring(0.003);
    measure_drift(1000, drift, largest);
    check(drift > 1.0, $sformatf("0.3 %% fast ring slips %0.3f cycles in 1000 strobes", drift));
    place_ring(-0.003);
    measure_drift(1000, drift, largest);
    check(drift < -1.0, $sformatf("0.3 %% slow ring slips %0.3f cycles in 1000 strobes", drift));
    inj_en = 1'b0;
    place_ring(0.002);

    // injection switched on over n0's high plateau starts mode 3
    wait_state(2, 2);
    inj_en = 1'b1;
    @(posedge ref_clk);
    #1;
    @(posedge ref_clk);
    #1;
    check(core.mode == 3 && core.cut_pulses == 1, $sformatf("injection enabled at state 2 leaves mode %0d", core.mode));
    inj_en = 1'b0;
    bad = 0;
    repeat (200) begin
      @(posedge ref_clk);
      #1;
      if (transitions(taps) > 1)
        bad++;
    end
    check(bad > 100, $sformatf("mode 3 taps show two or more transitions in %0d of 200", bad));

    // ring_hold restarts the fundamental
    ring_hold = 1'b1;
    #4000;
    check(!sd_clk, "n0 held low");
    ring_hold = 1'b0;
    #1000000;
    check(core.mode == 1, $sformatf("ring back in mode %0d after ring_hold", core.mode));

    // combiner and prescaler against the divide-by-2
    mux_sel = 2'b01;
    #100000;
    ring_start = ring_edges;
    mon_start  = mon_edges;
    #10000000;
    check(real'(mon_edges - mon_start) / real'(ring_edges - ring_start) > 1.24
          && real'(mon_edges - mon_start) / real'(ring_edges - ring_start) < 1.26,
          $sformatf("x5 gives %0d mon_clk edges against %0d ring_clk", mon_edges - mon_start, ring_edges - ring_start));
    mux_sel = 2'b10;
    #100000;
    ring_start = ring_edges;
    mon_start  = mon_edges;
    #10000000;
    check(real'(mon_edges - mon_start) / real'(ring_edges - ring_start) > 1.74
          && real'(mon_edges - mon_start) / real'(ring_edges - ring_start) < 1.76,
          $sformatf("x7 gives %0d mon_clk edges against %0d ring_clk", mon_edges - mon_start, ring_edges - ring_start));
    core.combiner_fault = -1;
    mux_sel = 2'b01;
    #100000;
    ring_start = ring_edges;
    mon_start  = mon_edges;
    #10000000;
    check(real'(mon_edges - mon_start) / real'(ring_edges - ring_start) > 0.99
          && real'(mon_edges - mon_start) / real'(ring_edges - ring_start) < 1.01,
          $sformatf("x5 with a dropped edge gives %0d mon_clk edges against %0d ring_clk",
                    mon_edges - mon_start, ring_edges - ring_start));
    core.combiner_fault = 0;
    mux_sel = 2'b00;
    #100000;
    mon_start = mon_edges;
    #1000000;
    check(mon_edges == mon_start, "no mon_clk with the output off");

    // reference loss timing, with a flag raised a known time after the last edge
    source.request = STOP_HIGH;
    #20000;
    check(ref_in == 1'b1, "reference stopped high");
    #(timer.last_edge + 5.5 * 4000.0 - $realtime);
    fake_lor = 1'b1;
    #1000;
    check(timer.delay_periods(4000.0) > 5.49 && timer.delay_periods(4000.0) < 5.51,
          $sformatf("flag 5.5 periods after the last edge reads %0.3f", timer.delay_periods(4000.0)));
    source.request = RUN;
    #100000;
    check(timer.delay_periods(4000.0) < 0.0, "a flag from before the last edge reads as missing");
    fake_lor = 1'b0;
    source.request = RUNT;
    #20000;
    check(timer.last_edge >= $realtime - 20000.0 && ref_in == 1'b0,
          $sformatf("runt edge %0.0f ps ago taken as the last edge, reference %b", $realtime - timer.last_edge, ref_in));
    #(timer.last_edge + 7.0 * 4000.0 - $realtime);
    fake_lor = 1'b1;
    #1000;
    check(timer.delay_periods(4000.0) > 6.99 && timer.delay_periods(4000.0) < 7.01,
          $sformatf("flag after a runt reads %0.3f periods", timer.delay_periods(4000.0)));
    source.request = RUN;

    $display("model test: %0d failed", failures);
    if (failures != 0)
      $fatal(1, "core model test failed");
    $finish;
  end

endmodule
