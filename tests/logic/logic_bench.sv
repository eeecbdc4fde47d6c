`timescale 1ps / 1fs

module logic_bench;

  localparam logic [5:0] CTRL     = 6'h00;
  localparam logic [5:0] OVERRIDE = 6'h04;
  localparam logic [5:0] TRIM     = 6'h08;
  localparam logic [5:0] STATUS   = 6'h0c;
  localparam logic [5:0] CODES    = 6'h10;
  localparam logic [5:0] MON_OUT  = 6'h14;
  localparam logic [5:0] MON_RING = 6'h18;

  localparam logic [15:0] ENABLE = 16'h0001;
  localparam logic [15:0] MODE14 = 16'h0002;
  localparam logic [15:0] INJ_OFF = 16'h0010;

  localparam int LOCKED_BIT        = 0;
  localparam int LOR_BIT           = 1;
  localparam int CAL_FAIL_BIT      = 3;
  localparam int MONITOR_ERROR_BIT = 4;
  localparam int RANGE_BIT         = 9;

  localparam logic [15:0] TRIM_RESET = 16'h008c;
  localparam logic [15:0] REF_HIGH   = 16'h0020;
  localparam logic [15:0] RANGE_HELD = 16'h0400;
  localparam real         SPLIT_MHZ  = 237.0;

  localparam int  NULL_STATE = 7;
  localparam real US         = 1.0e6;
  localparam real LOCK_LIMIT = 20.0;

  // reference source stop requests
  localparam int RUN       = 0;
  localparam int STOP_HIGH = 1;
  localparam int STOP_LOW  = 2;
  localparam int RUNT      = 3;
  localparam int GAP       = 4;
  localparam int EXTRA     = 5;

  // sequencer states
  localparam logic [3:0] BAND_SEARCH = 4'd4;
  localparam logic [3:0] CODE_SEARCH = 4'd5;
  localparam logic [3:0] ALIGNMENT   = 4'd6;
  localparam logic [3:0] TRACKING    = 4'd7;
  localparam logic [3:0] RECHECK     = 4'd8;

  logic        pclk = 1'b0;
  logic        presetn = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = 6'd0;
  logic [15:0] pwdata = 16'd0;
  logic [15:0] prdata;
  logic        pready;

  logic        rst_n = 1'b0;
  logic        locked;
  logic        lor;
  logic [1:0]  band;
  logic [6:0]  dac_code;
  logic        inj_en;
  logic [1:0]  inj_strength;
  logic        ring_hold;
  logic [1:0]  mux_sel;
  logic [2:0]  strobe_trim;

  logic        ref_in;
  logic        ref_clk;
  logic        bbpd_early;
  logic [6:0]  taps;
  logic        vreg_ready;
  logic        ring_clk;
  logic        sd_clk;
  logic        mon_clk;

  always #5000 pclk = ~pclk;

  reference_source source (.clock(ref_in));
  loss_timer       timer  (.reference(ref_in), .flag(lor));

  core_model core (
    .ref_in, .band, .dac_code, .inj_en, .inj_strength, .ring_hold, .mux_sel, .strobe_trim,
    .ref_clk, .bbpd_early, .taps, .vreg_ready, .ring_clk, .sd_clk, .mon_clk
  );

  clkmul_ctrl dut (
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .rst_n, .locked, .lor,
    .band, .dac_code, .inj_en, .inj_strength, .ring_hold, .mux_sel, .strobe_trim,
    .bbpd_early, .taps, .vreg_ready, .ref_clk, .ring_clk, .sd_clk, .mon_clk
  );

  int    core_modes [3] = '{3, 5, 7};
  int    failures = 0;
  int    checks = 0;
  real   worst_lor = -1.0;
  bit    lor_missed = 1'b0;
  string case_name;
  real   reset_time;
  logic [15:0] ctrl_extra;
  logic [15:0] trim_extra;

  // observers
  int  slips;
  int  higher_mode_locks;
  int  lor_rises;
  int  lock_drops;
  int  releases;
  int  band_searches;
  int  mon_edges;
  int  lock_rises;
  int  lor_overlaps;
  int  unqualified_rises;
  int  unqualified_run;
  int  unqualified_longest;
  int  dark_run;
  int  dark_longest;
  int  start_request;
  int  strength_edges [4];
  int  strength_misses;
  real enabled_hz;
  int  deepest_band;
  string case_prefix = "";
  real history [128];
  int  history_count;
  real unwrapped;
  real previous_error;

  always @(posedge lor)    lor_rises++;
  always @(negedge locked) lock_drops++;
  always @(posedge mon_clk) mon_edges++;
  always @(mux_sel) if (mux_sel != 2'b00) releases++;
  always @(dut.control.step) if (dut.control.step == BAND_SEARCH) band_searches++;
  always @(posedge locked) lock_rises++;

  // injection strength on every injected edge, against the one that TRIM's
  // reset value asks for at the reference frequency where injection started
  always @(posedge inj_en) enabled_hz = source.frequency_hz();

  always @(posedge ref_clk)
    if (dut.control.step == BAND_SEARCH && int'(band) > deepest_band)
      deepest_band = int'(band);

  always @(posedge ref_clk) begin
    #1;
    if (inj_en) begin
      strength_edges[inj_strength]++;
      if (inj_strength != (enabled_hz > SPLIT_MHZ * 1.0e6 ? 2'd0 : 2'd1))
        strength_misses++;
    end
  end

  // locked must never be high with lor, checked once both have settled
  always @(posedge lor) begin
    #1;
    if (locked)
      lor_overlaps++;
  end

  always @(posedge locked) begin
    #1;
    if (lor)
      lor_overlaps++;
  end

  // locked may rise only with the output released and the lock qualified,
  // and must follow a lost qualification or a held output within four edges,
  // three ring_clk edges and the phase between the clocks
  always @(posedge locked)
    if (!dut.qualified || mux_sel == 2'b00)
      unqualified_rises++;

  always @(posedge ref_clk) begin
    #1;
    unqualified_run = locked && !dut.qualified ? unqualified_run + 1 : 0;
    dark_run        = locked && mux_sel == 2'b00 ? dark_run + 1 : 0;
    if (unqualified_run > unqualified_longest)
      unqualified_longest = unqualified_run;
    if (dark_run > dark_longest)
      dark_longest = dark_run;
  end

  // while locked, the ring's true phase must not move by half a ring cycle
  // over the last 128 reference cycles, and the ring must be in its fundamental
  always @(posedge ref_clk) begin
    real low;
    real high;
    #1;
    unwrapped      = unwrapped + core.wrapped(core.last_error - previous_error);
    previous_error = core.last_error;
    history[history_count % 128] = unwrapped;
    history_count++;
    if (locked && history_count >= 128) begin
      low  = unwrapped;
      high = unwrapped;
      foreach (history[i]) begin
        if (history[i] < low)  low  = history[i];
        if (history[i] > high) high = history[i];
      end
      if (high - low > 0.5)
        slips++;
    end
    if (locked && core.mode != 1)
      higher_mode_locks++;
  end

  task automatic check(input bit condition, input string what);
    checks++;
    if (condition) begin
      $display("PASS %s: %s", case_name, what);
    end else begin
      failures++;
      $display("FAIL %s: %s", case_name, what);
    end
  endtask

  task automatic apb_write(input logic [5:0] address, input logic [15:0] data);
    @(posedge pclk);
    #1;
    psel   = 1'b1;
    pwrite = 1'b1;
    paddr  = address;
    pwdata = data;
    @(posedge pclk);
    #1;
    penable = 1'b1;
    @(posedge pclk);
    #1;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic apb_read(input logic [5:0] address, output logic [15:0] data);
    @(posedge pclk);
    #1;
    psel   = 1'b1;
    pwrite = 1'b0;
    paddr  = address;
    @(posedge pclk);
    #1;
    penable = 1'b1;
    @(posedge pclk);
    data = prdata;
    #1;
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  task automatic wait_us(input real time_us);
    #(time_us * US);
  endtask

  function automatic real elapsed_us();
    return ($realtime - reset_time) / US;
  endfunction

  function automatic real ring_error();
    return core.free_frequency() / (2.0 * source.frequency_hz()) - 1.0;
  endfunction

  // time average of the ladder code; sampled in time so that a stopped ring cannot hang it
  task automatic mean_code(input real time_us, output real mean);
    int  samples;
    real total;
    samples = int'(time_us * 1000.0);
    total   = 0.0;
    for (int i = 0; i < samples; i++) begin
      #997;
      total += real'(dac_code);
    end
    mean = total / real'(samples);
  endtask

  // lock counts once locked is high and the clock is released
  task automatic wait_lock(input real limit_us, output real lock_us);
    lock_us = -1.0;
    while (elapsed_us() < limit_us) begin
      if (locked && mux_sel != 2'b00) begin
        lock_us = elapsed_us();
        return;
      end
      #1000;
    end
  endtask

  task automatic wait_status(input int bit_index, input real limit_us, output real seen_us);
    logic [15:0] status;
    seen_us = -1.0;
    while (elapsed_us() < limit_us) begin
      apb_read(STATUS, status);
      if (status[bit_index]) begin
        seen_us = elapsed_us();
        return;
      end
      #100000;
    end
  endtask

  task automatic defaults();
    core.frequency_scale   = 1.0;
    core.temperature_shift = 0.0;
    core.search_offset     = 0.0;
    core.start_phase       = 0.25;
    core.start_mode        = 1;
    core.divider_start     = 1'b0;
    core.combiner_fault    = 0;
    core.decision_start    = 1'b0;
    source.runt_width      = 30.0;
    ctrl_extra             = 16'h0000;
    trim_extra             = 16'h0000;
    start_request          = RUN;
  endtask

  // reset with every clock running, then the enable that a driver would write
  // The core powers up a picosecond after the reset, so that a reference edge
  // in the same instant cannot count an injection of the case before.
  task automatic start(input string name, input real ref_mhz, input bit x14);
    case_name = name;
    rst_n     = 1'b0;
    presetn   = 1'b0;
    source.period  = 1.0e6 / ref_mhz;
    source.request = start_request;
    #1;
    core.power_up(64.0);
    #50000;

    slips             = 0;
    higher_mode_locks = 0;
    lor_rises         = 0;
    lock_drops        = 0;
    lock_rises        = 0;
    lor_overlaps      = 0;
    unqualified_rises   = 0;
    unqualified_run     = 0;
    unqualified_longest = 0;
    dark_run            = 0;
    dark_longest        = 0;
    releases          = 0;
    strength_edges    = '{0, 0, 0, 0};
    strength_misses   = 0;
    deepest_band      = 0;
    history_count     = 0;
    unwrapped         = 0.0;
    previous_error    = core.last_error;

    presetn    = 1'b1;
    rst_n      = 1'b1;
    reset_time = $realtime;
    if (trim_extra != 16'h0000)
      apb_write(TRIM, TRIM_RESET | trim_extra);
    apb_write(CTRL, (x14 ? ENABLE | MODE14 : ENABLE) | ctrl_extra);
  endtask

  // lock, ring on target and a steady output after the reference returns
  task automatic check_relock();
    real lock_us;
    wait_lock(20.0, lock_us);
    check(lock_us >= 0.0 && lock_us < LOCK_LIMIT && core.mode == 1,
          $sformatf("locked in mode %0d with the output released %0.3f us after the return", core.mode, lock_us));
    check(ring_error() < 0.001 && ring_error() > -0.001,
          $sformatf("ring %0.4f %% from twice the reference", 100.0 * ring_error()));
    check_steady(1'b1);
  endtask

  task automatic check_steady(input bit lor_allowed);
    check(slips == 0, $sformatf("no lock declared on a slipping ring (%0d cycles)", slips));
    check(higher_mode_locks == 0, $sformatf("no lock declared in a higher mode (%0d cycles)", higher_mode_locks));
    if (!lor_allowed)
      check(lor_rises == 0, $sformatf("no lor (%0d rises)", lor_rises));
    if (trim_extra == 16'h0000)
      check(strength_misses == 0, $sformatf("injection at the strength of the reference's range (%0d edges of %0d off)",
                                            strength_misses, strength_edges.sum()));
    check(unqualified_rises == 0 && unqualified_longest <= 4 && dark_longest <= 4,
          $sformatf("locked rose %0d times unreleased or unqualified, held up to %0d edges unqualified and %0d with the output off",
                    unqualified_rises, unqualified_longest, dark_longest));
  endtask

  task automatic check_lock(input real lock_us, input bit x14);
    check(lock_us >= 0.0 && lock_us < LOCK_LIMIT, $sformatf("locked with the output released %0.3f us from reset", lock_us));
    check(mux_sel == (x14 ? 2'b10 : 2'b01), $sformatf("output released, mux_sel %b", mux_sel));
    check(locked, "locked high");
    check(core.mode == 1, $sformatf("ring in mode %0d", core.mode));
    check(ring_error() < 0.001 && ring_error() > -0.001,
          $sformatf("ring %0.4f %% from twice the reference", 100.0 * ring_error()));
  endtask

  task automatic check_monitor(input bit x14, input bit expect_error);
    logic [15:0] status;
    logic [15:0] out_count;
    logic [15:0] ring_count;
    int          expected;
    // three monitor windows of 256 reference cycles
    #(3.0 * 256.0 * source.period);
    apb_read(STATUS, status);
    apb_read(MON_OUT, out_count);
    apb_read(MON_RING, ring_count);
    expected = x14 ? 448 : 320;
    if (expect_error) begin
      check(status[MONITOR_ERROR_BIT], $sformatf("monitor_error set, counts %0d and %0d", out_count, ring_count));
    end else begin
      check(!status[MONITOR_ERROR_BIT], "monitor_error clear");
      check(int'(out_count) >= expected - 1 && int'(out_count) <= expected + 1,
            $sformatf("MON_OUT %0d against %0d", out_count, expected));
      check(ring_count >= 16'd255 && ring_count <= 16'd257, $sformatf("MON_RING %0d against 256", ring_count));
    end
  endtask

  // cases

  task automatic cold_start(input real ref_mhz, input bit x14);
    real lock_us;
    defaults();
    start($sformatf("cold_%0.0f_%s", ref_mhz, x14 ? "x14" : "x10"), ref_mhz, x14);
    wait_lock(25.0, lock_us);
    check_lock(lock_us, x14);
    wait_us(2.0);
    check(locked && lock_drops == 0, $sformatf("lock held 2 us (%0d drops)", lock_drops));
    check_monitor(x14, 1'b0);
    check_steady(1'b0);
  endtask

  task automatic preset_mode(input int mode, input real ref_mhz);
    real lock_us;
    defaults();
    core.start_mode = mode;
    start($sformatf("preset_mode%0d_%0.0f", mode, ref_mhz), ref_mhz, 1'b1);
    wait_lock(25.0, lock_us);
    check(core.holds > 0, $sformatf("ring_hold asserted %0d times", core.holds));
    check_lock(lock_us, 1'b1);
    check_steady(1'b0);
  endtask

  task automatic combiner_fault(input int fault, input bit x14);
    real lock_us;
    defaults();
    core.combiner_fault = fault;
    start($sformatf("combiner_%s_%s", fault < 0 ? "dropped" : "doubled", x14 ? "x14" : "x10"), 250.0, x14);
    wait_lock(25.0, lock_us);
    check(lock_us >= 0.0, $sformatf("lock ahead of the monitor %0.3f us", lock_us));
    check_monitor(x14, 1'b1);
  endtask

  task automatic calibration_impossible();
    real fail_us;
    defaults();
    core.frequency_scale = 0.5;
    start("calibration_impossible", 280.0, 1'b1);
    wait_status(CAL_FAIL_BIT, 30.0, fail_us);
    check(fail_us >= 0.0, $sformatf("cal_fail at %0.3f us", fail_us));
    wait_us(2.0);
    check(releases == 0 && mux_sel == 2'b00, $sformatf("output never released (%0d releases)", releases));
    check(!locked && lock_drops == 0, "never locked");
  endtask

  // The band's reach ends the given fraction short of the target, below or
  // above it. Inside 0.5 % the search must accept the code and go on to
  // injection, outside it cal_fail must come from the measurement alone. A
  // ring 0.4 % off at the end of its range cannot be held, because the
  // injection removes at most beta times one stage delay (0.21 % of
  // frequency), so lock is not asked for there, only that none is declared.
  task automatic calibration_boundary(input real shortfall, input bit slow);
    real fail_us;
    real ref_mhz;
    string name;
    defaults();
    ref_mhz = slow ? 280.0 : 200.0;
    if (slow)
      core.frequency_scale = 2.0 * ref_mhz * (1.0 - shortfall) / core.BAND0_HIGH;
    else
      core.frequency_scale = 2.0 * ref_mhz * (1.0 + shortfall) / core.BAND3_LOW;
    name = $sformatf("calibration_%s_%0.1f_percent", slow ? "slow" : "fast", 100.0 * shortfall);
    start(name, ref_mhz, 1'b1);
    wait_status(CAL_FAIL_BIT, 30.0, fail_us);
    if (shortfall < 0.005) begin
      check(core.injections > 0, $sformatf("code accepted, %0d injections, cal_fail at %0.3f us", core.injections, fail_us));
      check(core.cut_pulses == 0, $sformatf("no pulse cut (%0d)", core.cut_pulses));
      check_steady(1'b0);
    end else begin
      check(fail_us >= 0.0 && core.injections == 0,
            $sformatf("cal_fail at %0.3f us from the search, %0d injections", fail_us, core.injections));
      check(releases == 0 && mux_sel == 2'b00, $sformatf("output never released (%0d releases)", releases));
      check(!locked && lock_drops == 0, "never locked");
    end
  endtask

  // waits up to 40 reference periods for lor after the reference has stopped
  task automatic await_lor(output real periods);
    real lost_at;
    lost_at = $realtime;
    while ($realtime - lost_at < 40.0 * source.period && !lor)
      #100;
    periods = timer.delay_periods(source.period);
    if (periods >= 0.0) begin
      if (periods > worst_lor)
        worst_lor = periods;
    end else begin
      lor_missed = 1'b1;
    end
    check(periods >= 0.0 && periods <= 8.0, $sformatf("lor %0.2f reference periods after the last edge", periods));
  endtask

  task automatic lost_reference(input int how);
    real   lock_us;
    real   settled;
    real   early;
    real   late;
    real   periods;
    real   lost_at;
    real   relock_us;
    logic [1:0] band_before;
    logic [1:0] mux_before;
    int    edges;
    int    searches;
    int    released;
    real   expected_edges;
    string name;
    defaults();
    case (how)
      STOP_HIGH: name = "lost_reference_high";
      STOP_LOW:  name = "lost_reference_low";
      default:   name = "lost_reference_runt";
    endcase
    start(name, 250.0, 1'b1);
    wait_lock(25.0, lock_us);
    check(lock_us >= 0.0, $sformatf("lock ahead of the loss %0.3f us", lock_us));
    wait_us(1.0);
    mean_code(1.0, settled);
    band_before = band;
    mux_before  = mux_sel;

    source.request = how;
    await_lor(periods);

    edges = mon_edges;
    mean_code(1.0, early);
    wait_us(3.0);
    mean_code(1.0, late);
    edges = mon_edges - edges;
    expected_edges = 5.0e6 * core.free_frequency() * 7.0 / 8.0 * 1.0e-12;
    check(band == band_before, "band frozen");
    check(late - early < 0.05 && early - late < 0.05 && early - settled < 0.3 && settled - early < 0.3,
          $sformatf("code frozen, mean %0.3f locked, %0.3f and %0.3f lost", settled, early, late));
    check(mux_sel == mux_before && real'(edges) > 0.9 * expected_edges,
          $sformatf("output running, %0d mon_clk edges against %0.0f", edges, expected_edges));

    searches = band_searches;
    released = releases;
    source.request = RUN;
    relock_us = -1.0;
    lost_at = $realtime;
    while ($realtime - lost_at < 20.0 * US) begin
      if (!lor && locked) begin
        relock_us = ($realtime - lost_at) / US;
        break;
      end
      #1000;
    end
    check(relock_us >= 0.0, $sformatf("lor cleared and lock again %0.3f us after the return", relock_us));
    check(releases == released + 1 && band_searches == searches && band == band_before,
          $sformatf("output held and released again on the frozen band, %0d band searches", band_searches - searches));
    check(ring_error() < 0.001 && ring_error() > -0.001,
          $sformatf("ring %0.4f %% from twice the reference", 100.0 * ring_error()));
    check_steady(1'b1);
  endtask

  // The reference misses a few edges and comes back on its period grid. The
  // loop counts as not locked from the first missing edge until LOCK_CYCLES
  // edges after the return, the earliest that a qualification made only of
  // edges after the gap can end. A gap too short to raise lor may leave locked
  // high throughout, but in that span locked must never rise. A lor that rises
  // within the gap counts toward the loss delay, and from eight missing edges
  // on it must.
  task automatic reference_gap(input int missing, input bit moving, input bit divider);
    real   lock_us;
    real   last_edge;
    real   returned;
    real   periods;
    real   relock_us;
    int    rises;
    int    drops;
    int    flags;
    string toggle;
    defaults();
    core.divider_start = divider;
    toggle = moving ? "moving" : "still";
    start($sformatf("gap_%0d_toggle_%s_divider_%0d", missing, toggle, divider), 250.0, 1'b1);
    wait_lock(25.0, lock_us);
    check(lock_us >= 0.0, $sformatf("lock ahead of the gap %0.3f us", lock_us));
    wait_us(0.5);

    // the first missing edge would have moved the watchdog's toggle, or not
    @(posedge ref_clk);
    #1;
    if (dut.reference_watchdog.ref_count[0] != moving) begin
      @(posedge ref_clk);
      #1;
    end
    rises     = lock_rises;
    drops     = lock_drops;
    flags     = lor_rises;
    last_edge = source.last_rise;
    source.missing = missing;
    source.request = GAP;
    wait (source.request == RUN);
    returned = $realtime;
    periods  = lor_rises > flags && timer.flag_rise < returned ? (timer.flag_rise - last_edge) / source.period : -1.0;
    if (periods > worst_lor)
      worst_lor = periods;
    if (missing >= 8 || periods >= 0.0)
      check(periods >= 0.0 && periods <= 8.0,
            periods >= 0.0 ? $sformatf("lor %0.2f reference periods after the last edge", periods)
                           : $sformatf("no lor within %0d reference periods of the last edge", missing + 1));

    #(real'(dut.LOCK_CYCLES) * source.period);
    rises = lock_rises - rises;
    drops = lock_drops - drops;
    flags = lor_rises - flags;
    check(rises == 0, $sformatf("locked never rose before requalification (lor rose %0d, locked fell %0d and rose %0d times)",
                                flags, drops, rises));
    check(lor_overlaps == 0, $sformatf("locked never high with lor (%0d times)", lor_overlaps));

    relock_us = -1.0;
    while ($realtime - returned < 5.0 * US) begin
      if (!lor && locked) begin
        relock_us = ($realtime - returned) / US;
        break;
      end
      #1000;
    end
    check(relock_us >= 0.0, $sformatf("lor clear and locked %0.3f us after the return", relock_us));
    check(ring_error() < 0.001 && ring_error() > -0.001,
          $sformatf("ring %0.4f %% from twice the reference", 100.0 * ring_error()));
    check_steady(1'b1);
  endtask

  // One 100 ps runt in the low half of a period while locked. The monitor
  // drops or passes the window that holds it, and lor stays low.
  task automatic runt_while_locked(input bit x14);
    real lock_us;
    real relock_us;
    defaults();
    source.runt_width = 100.0;
    start($sformatf("runt_while_locked_%s", x14 ? "x14" : "x10"), 250.0, x14);
    wait_lock(25.0, lock_us);
    check(lock_us >= 0.0, $sformatf("lock ahead of the runt %0.3f us", lock_us));
    wait_us(1.5);
    source.request = EXTRA;
    wait (source.request == RUN);
    reset_time = $realtime;
    wait_lock(5.0, relock_us);
    check(relock_us >= 0.0 && mux_sel == (x14 ? 2'b10 : 2'b01) && releases == 1,
          $sformatf("locked %0.3f us after the runt, output running throughout", relock_us));
    check_monitor(x14, 1'b0);
    check_steady(1'b0);
  endtask

  // The reference stops in one state of the search and comes back at the
  // same frequency. The state is entered, a few edges pass, and the
  // reference stops, high at 200 MHz and low at 280 MHz.
  task automatic search_loss(input logic [3:0] state, input int edges, input real ref_mhz);
    real   periods;
    int    count;
    string name;
    defaults();
    case (state)
      BAND_SEARCH: name = "band_search";
      CODE_SEARCH: name = "code_search";
      ALIGNMENT:   name = "alignment";
      TRACKING:    name = "tracking";
      default:     name = "recheck";
    endcase
    start($sformatf("%slost_in_%s_%0.0f", case_prefix, name, ref_mhz), ref_mhz, 1'b1);
    while (dut.control.step != state && elapsed_us() < 25.0) begin
      @(posedge ref_clk);
      #1;
    end
    count = 0;
    while (dut.control.step == state && count < edges) begin
      @(posedge ref_clk);
      count++;
    end
    #1;
    check(dut.control.step == state && mux_sel == 2'b00 && !lor,
          $sformatf("sequencer in state %0d %0d edges after entering %0d, at %0.3f us, lor low",
                    dut.control.step, count, state, elapsed_us()));

    source.request = ref_mhz < 240.0 ? STOP_HIGH : STOP_LOW;
    await_lor(periods);

    wait_us(2.0);
    check(lor && mux_sel == 2'b00 && !locked, $sformatf("lor held and the output off while the reference is gone, state %0d",
                                                       dut.control.step));
    source.request = RUN;
    reset_time = $realtime;
    check_relock();
  endtask

  // Locked at one frequency, the reference stops and returns at another. The
  // output runs on while it is gone, is held once it returns, and is released
  // again only with a fresh lock at the new frequency. A return within the
  // calibration limit aligns again on the frozen band and code, and any other
  // starts a fresh search.
  task automatic frequency_return(input real from_mhz, input real to_mhz);
    real  lock_us;
    real  periods;
    real  held_us;
    real  relock_us;
    int   rises;
    int   searches;
    logic [1:0] mux_before;
    defaults();
    start($sformatf("returned_%0.1f_to_%0.1f", from_mhz, to_mhz), from_mhz, 1'b1);
    wait_lock(25.0, lock_us);
    check(lock_us >= 0.0, $sformatf("lock ahead of the loss %0.3f us", lock_us));
    wait_us(1.0);
    mux_before = mux_sel;

    source.request = STOP_LOW;
    await_lor(periods);
    wait_us(2.0);
    check(lor && !locked && mux_sel == mux_before, $sformatf("output running unlocked while the reference is gone, mux_sel %b",
                                                            mux_sel));

    rises = lock_rises;
    searches = band_searches;
    source.period  = 1.0e6 / to_mhz;
    source.request = RUN;
    reset_time = $realtime;
    held_us = -1.0;
    while (elapsed_us() < 1.0 && held_us < 0.0) begin
      if (mux_sel == 2'b00)
        held_us = elapsed_us();
      @(posedge ref_clk);
      #1;
    end
    check(held_us >= 0.0 && held_us * to_mhz <= 8.0 && lock_rises == rises,
          $sformatf("output held %0.2f reference periods after the return, locked low", held_us * to_mhz));

    relock_us = -1.0;
    while (elapsed_us() < 25.0 && relock_us < 0.0) begin
      if (locked && mux_sel != 2'b00)
        relock_us = elapsed_us();
      #1000;
    end
    check(relock_us >= 0.0 && relock_us < LOCK_LIMIT && core.mode == 1,
          $sformatf("locked in mode %0d with the output released %0.3f us after the return", core.mode, relock_us));
    check(lock_rises == rises + 1, $sformatf("locked rose once, at the fresh lock (%0d rises)", lock_rises - rises));
    if (to_mhz > 1.005 * from_mhz || to_mhz < 0.995 * from_mhz)
      check(band_searches == searches + 1, $sformatf("searched afresh, %0d band searches", band_searches - searches));
    else
      check(band_searches == searches, $sformatf("aligned on the frozen codes, %0d band searches", band_searches - searches));
    check(ring_error() < 0.001 && ring_error() > -0.001,
          $sformatf("ring %0.4f %% from twice the new reference", 100.0 * ring_error()));
    check_steady(1'b1);
  endtask

  // a loss or a supply dip during the search restarts it, and lock still follows
  task automatic interrupted_search(input bit supply);
    real resumed;
    defaults();
    start(supply ? "vreg_dip_during_search" : "lost_reference_during_search", 250.0, 1'b1);
    wait_us(5.0);
    check(!locked && mux_sel == 2'b00, $sformatf("still searching at %0.3f us", elapsed_us()));
    if (supply) begin
      core.vreg_ready = 1'b0;
      wait_us(0.5);
      core.vreg_ready = 1'b1;
    end else begin
      source.request = STOP_LOW;
      wait_us(2.0);
      source.request = RUN;
    end
    resumed    = $realtime;
    reset_time = resumed;
    check_relock();
  endtask

  task automatic divider_state(input bit state);
    real lock_us;
    int  drops;
    defaults();
    core.divider_start = state;
    start($sformatf("divider_start_%0d", state), 250.0, 1'b0);
    wait_lock(25.0, lock_us);
    check_lock(lock_us, 1'b0);
    drops = lock_drops;
    source.step = source.period / 2.0;
    wait_us(3.0);
    check(locked && lock_drops == drops, "lock held across a one ring period reference step");
    check_steady(1'b0);
  endtask

  // the ring is put off frequency when injection starts, as if the search had stopped short
  task automatic slipping_ring(input real offset);
    real lock_us;
    defaults();
    core.search_offset = offset;
    start($sformatf("ring_%0.1f_percent_off", 100.0 * offset), 280.0, 1'b1);
    wait_lock(25.0, lock_us);
    check(core.injections > 0, $sformatf("injection enabled, %0d injections, lock at %0.3f us", core.injections, lock_us));
    wait_us(5.0);
    check_steady(1'b0);
  endtask

  // Calibrated with injection off, the ring is set to one of eight phases
  // and injection is then asked for, so the request meets every phase.
  task automatic injection_phase(input int eighth);
    real lock_us;
    real release_us;
    int  requested;
    defaults();
    ctrl_extra = INJ_OFF;
    start($sformatf("injection_phase_%0d", eighth), 240.0, 1'b1);
    release_us = -1.0;
    while (elapsed_us() < 25.0 && release_us < 0.0) begin
      if (mux_sel != 2'b00)
        release_us = elapsed_us();
      #1000;
    end
    check(release_us >= 0.0 && !inj_en, $sformatf("released with injection off %0.3f us from reset", release_us));
    wait_us(1.0);

    @(posedge ref_clk);
    #1;
    core.advance();
    core.phase = $floor(core.phase) + real'(eighth) / 8.0;
    requested  = int'($floor(14.0 * real'(eighth) / 8.0));
    apb_write(CTRL, ENABLE | MODE14);
    reset_time = $realtime;
    wait_lock(20.0, lock_us);
    check(core.enable_state >= NULL_STATE - 2 && core.enable_state <= NULL_STATE + 2,
          $sformatf("asked at state %0d, injection enabled at state %0d", requested, core.enable_state));
    check(core.cut_pulses == 0, $sformatf("no pulse cut by the injector (%0d)", core.cut_pulses));
    check(lock_us >= 0.0 && lock_us < LOCK_LIMIT && core.mode == 1,
          $sformatf("locked in mode %0d with the output released %0.3f us after the request", core.mode, lock_us));
    check_steady(1'b0);
  endtask

  task automatic register_writes();
    real lock_us;
    int  drops;
    logic [15:0] value;
    real mean;
    defaults();
    start("register_writes", 260.0, 1'b1);
    wait_lock(25.0, lock_us);
    check(lock_us >= 0.0, $sformatf("lock ahead of the writes %0.3f us", lock_us));
    drops = lock_drops;

    apb_write(OVERRIDE, 16'h2a5c);
    apb_write(TRIM, TRIM_RESET | REF_HIGH | 16'h0001);
    apb_write(CTRL, ENABLE | MODE14);
    wait_us(2.0);
    apb_read(OVERRIDE, value);
    check(value == 16'h2a5c, $sformatf("OVERRIDE reads %h", value));
    apb_read(TRIM, value);
    check(value == (TRIM_RESET | REF_HIGH | 16'h0001), $sformatf("TRIM reads %h", value));
    apb_read(CTRL, value);
    check(value == (ENABLE | MODE14), $sformatf("CTRL reads %h", value));
    check(strobe_trim == 3'd5, $sformatf("strobe_trim %0d", strobe_trim));
    apb_read(STATUS, value);
    check(value[LOCKED_BIT] && !value[LOR_BIT], $sformatf("STATUS reads %h", value));
    mean_code(1.0, mean);
    apb_read(CODES, value);
    check(value[13:12] == band && real'(value[11:0]) / 32.0 - mean < 1.0 && mean - real'(value[11:0]) / 32.0 < 1.0,
          $sformatf("CODES reads band %0d code %0.3f against band %0d mean %0.3f",
                    value[13:12], real'(value[11:0]) / 32.0, band, mean));
    check(locked && lock_drops == drops, $sformatf("lock held through the writes (%0d drops)", lock_drops - drops));
    check_steady(1'b0);
  endtask

  task automatic temperature(input real shift);
    real lock_us;
    int  drops;
    real start_code;
    real end_code;
    real expected;
    defaults();
    start($sformatf("temperature_%s", shift > 0.0 ? "faster" : "slower"), 250.0, 1'b0);
    wait_lock(25.0, lock_us);
    check(lock_us >= 0.0, $sformatf("lock ahead of the drift %0.3f us", lock_us));
    drops = lock_drops;
    mean_code(1.0, start_code);

    for (int i = 1; i <= 100; i++) begin
      core.advance();
      core.temperature_shift = shift * real'(i) / 100.0;
      #100000;
    end
    wait_us(5.0);
    mean_code(1.0, end_code);
    expected = core.code_for(2.0 * source.frequency_hz());
    check(locked && lock_drops == drops, $sformatf("lock held through a %0.1f %% drift (%0d drops)",
                                                   100.0 * shift, lock_drops - drops));
    check(end_code - expected < 0.3 && expected - end_code < 0.3 && (end_code - start_code) * shift < 0.0,
          $sformatf("code %0.3f to %0.3f against %0.3f", start_code, end_code, expected));
    check_steady(1'b0);
  endtask


  // Register writes and a phase jump take the loop out of lock in turn, and
  // locked must follow each, and rise again only once the loop is released
  // and qualified afresh.
  task automatic lock_status();
    real lock_us;
    real released_us;
    real relock_us;
    int  rises;
    defaults();
    start("lock_status", 250.0, 1'b1);
    wait_lock(25.0, lock_us);
    check(lock_us >= 0.0 && lock_rises == 1, $sformatf("one lock rise, after the release, %0.3f us from reset", lock_us));

    // a quarter ring cycle of phase jump
    @(posedge ref_clk);
    #1;
    core.advance();
    core.phase = core.phase + 0.25;
    wait_us(0.2);
    check(!locked && !dut.lock_ref, "locked low once the tap phase jumps");
    relock_us = -1.0;
    reset_time = $realtime;
    wait_lock(5.0, relock_us);
    check(relock_us >= 0.0 && mux_sel == 2'b10 && releases == 1,
          $sformatf("locked again %0.3f us after the jump, output running throughout", relock_us));

    // injection off by register, with the output left running
    apb_write(CTRL, ENABLE | MODE14 | INJ_OFF);
    wait_us(1.0);
    check(!locked && mux_sel == 2'b10 && !inj_en, $sformatf("locked low with injection off, mux_sel %b", mux_sel));

    // injection on again: the output waits for alignment, tracking and the mode check
    rises = lock_rises;
    apb_write(CTRL, ENABLE | MODE14);
    reset_time  = $realtime;
    released_us = -1.0;
    while (elapsed_us() < 5.0 && mux_sel != 2'b00)
      #1000;
    while (elapsed_us() < 20.0 && released_us < 0.0) begin
      if (mux_sel != 2'b00)
        released_us = elapsed_us();
      #1000;
    end
    check(released_us >= 0.0 && lock_rises == rises,
          $sformatf("output held and released again %0.3f us after injection on, locked low until then", released_us));
    wait_lock(20.0, relock_us);
    check(relock_us >= released_us && lock_rises == rises + 1,
          $sformatf("locked %0.3f us after injection on, after the release", relock_us));

    // disable
    apb_write(CTRL, 16'h0000);
    wait_us(0.5);
    check(!locked && mux_sel == 2'b00, "locked low once disabled");
    check_steady(1'b0);
  endtask

  // The reference is missing from reset, or stops during the supply wait,
  // the mode check or the first edge of the band search. Until the ring_clk
  // domain runs and the sd_clk watchdog has measured the ring, lor comes
  // from the pclk watchdog, within its limit and three synchroniser cycles
  // of the last edge, or of reset where the reference never ran. The
  // sequencer waits while it is gone and locks once it returns.
  task automatic early_loss(input int when, input int mode);
    real   lost_at;
    real   bound;
    real   delay;
    string name;
    string origin;
    defaults();
    core.start_mode = mode;
    case (when)
      0:       name = "reference_missing_from_reset";
      1:       name = "reference_lost_in_supply_wait";
      2:       name = "reference_lost_in_mode_check";
      default: name = "reference_lost_at_search_start";
    endcase
    if (mode != 1)
      name = $sformatf("%s_mode%0d", name, mode);
    if (when == 0)
      start_request = STOP_LOW;
    start(name, 250.0, 1'b1);
    bound = real'(dut.PCLK_LIMIT + 3) * 10000.0;

    origin = when == 0 ? "reset" : "last edge";
    if (when == 0) begin
      lost_at = reset_time;
    end else begin
      if (when == 1)
        wait_us(0.5);
      else
        while (dut.control.step != (when == 2 ? 4'd2 : BAND_SEARCH) && elapsed_us() < 5.0)
          @(posedge ref_clk);
      check(dut.control.step == (when == 1 ? 4'd1 : when == 2 ? 4'd2 : BAND_SEARCH) && !lor,
            $sformatf("sequencer in state %0d at %0.3f us, lor low", dut.control.step, elapsed_us()));
      source.request = STOP_HIGH;
      #(2.0 * source.period);
      lost_at = source.last_rise;
    end
    while ($realtime - lost_at < 4.0 * bound && !lor)
      #100;
    delay = lor ? $realtime - lost_at : -1.0;
    check(delay >= 0.0 && delay <= bound,
          $sformatf("lor %0.1f ns (%0.2f reference periods) after the %s, against %0.0f ns",
                    delay / 1000.0, delay / source.period, origin, bound / 1000.0));

    wait_us(2.0);
    check(lor && mux_sel == 2'b00 && !locked && core.injections == 0,
          $sformatf("lor held and the output off while the reference is gone, state %0d", dut.control.step));

    source.request = RUN;
    reset_time = $realtime;
    wait_us(0.5);
    check(!lor, "lor clear after the return");
    check_relock();
  endtask

  // The detector decides on every second reference edge. Its copy divider
  // starts in either state, and then slips so that the decisions move to the
  // other edge of each pair and one decision is held for three edges.
  task automatic decision_pairing(input bit state);
    real lock_us;
    int  drops;
    int  decisions;
    int  edges;
    real settled;
    real code;
    real expected;
    defaults();
    core.decision_start = state;
    start($sformatf("decision_mispaired_%0d", state), 250.0, 1'b1);
    wait_lock(25.0, lock_us);
    check_lock(lock_us, 1'b1);
    drops = lock_drops;
    wait_us(1.0);
    mean_code(1.0, settled);

    decisions = core.decisions;
    edges     = source.rises;
    for (int i = 0; i < 4; i++) begin
      core.slip_decision();
      wait_us(1.0);
    end
    mean_code(1.0, code);
    expected  = core.code_for(2.0 * source.frequency_hz());
    decisions = core.decisions - decisions;
    edges     = source.rises - edges;
    check(2 * decisions >= edges - 6 && 2 * decisions <= edges - 2,
          $sformatf("%0d decisions over %0d edges with four slips", decisions, edges));
    check(locked && lock_drops == drops, $sformatf("lock held through four slips of the pairing (%0d drops)", lock_drops - drops));
    check(code - expected < 0.3 && expected - code < 0.3 && code - settled < 0.3 && settled - code < 0.3,
          $sformatf("code %0.3f before and %0.3f after the slips against %0.3f", settled, code, expected));
    check_steady(1'b0);
  endtask

  // With TRIM at its reset value the strength is 1 up to 237 MHz and 0
  // above, from the reference measured against pclk. TRIM's range bits force
  // the high range, or hold the range to bit 5 alone.
  task automatic strength_selection(input real ref_mhz, input logic [15:0] trim_bits, input int expected);
    real         lock_us;
    int          injected;
    logic [15:0] status;
    defaults();
    trim_extra = trim_bits;
    start($sformatf("strength_%0.0f_trim_%h", ref_mhz, TRIM_RESET | trim_bits), ref_mhz, 1'b1);
    wait_lock(25.0, lock_us);
    check_lock(lock_us, 1'b1);
    wait_us(1.0);
    injected = strength_edges.sum();
    check(injected > 0 && strength_edges[expected] == injected,
          $sformatf("strength %0d on all %0d injected edges (%0d, %0d, %0d and %0d at strengths 0 to 3)", expected, injected,
                    strength_edges[0], strength_edges[1], strength_edges[2], strength_edges[3]));
    apb_read(STATUS, status);
    check(status[RANGE_BIT] == (ref_mhz > SPLIT_MHZ),
          $sformatf("STATUS reads the reference %s 237 MHz", status[RANGE_BIT] ? "above" : "below"));
    $display("strength at %0.1f MHz, TRIM %h: %0d", ref_mhz, TRIM_RESET | trim_bits, inj_strength);
    check_steady(1'b0);
  endtask

  // Locked at one frequency, the reference stops and returns a little off,
  // inside the calibration limit. The code is searched again before
  // injection starts, so the ring is within 0.1 % there and the phase error
  // that injection holds until tracking catches up stays small.
  task automatic return_error(input real from_mhz, input real to_mhz);
    real lock_us;
    real periods;
    real relock_us;
    real offset;
    real total;
    real error_ps;
    real bound_ps;
    real ring_ps;
    defaults();
    start($sformatf("return_error_%0.2f_to_%0.2f", from_mhz, to_mhz), from_mhz, 1'b1);
    wait_lock(25.0, lock_us);
    check(lock_us >= 0.0, $sformatf("lock ahead of the loss %0.3f us", lock_us));
    wait_us(1.0);

    source.request = STOP_LOW;
    await_lor(periods);
    wait_us(2.0);
    source.period  = 1.0e6 / to_mhz;
    source.request = RUN;
    reset_time = $realtime;
    while (elapsed_us() < 1.0 && inj_en)
      @(posedge ref_clk);
    while (elapsed_us() < 20.0 && !inj_en)
      @(posedge ref_clk);
    // the ring at the code that injection starts on, since the alignment's
    // nudge is still in the ladder filter on that edge
    offset = core.frequency_at(band, real'(dut.control.code) / 32.0) / (2.0 * source.frequency_hz()) - 1.0;
    check(inj_en && offset < 0.001 && offset > -0.001,
          $sformatf("code %0.3f puts the ring %0.4f %% from twice the reference as injection starts %0.3f us after the return",
                    real'(dut.control.code) / 32.0, 100.0 * offset, elapsed_us()));

    // mean error over 64 edges, once the start transient has died out
    repeat (48) @(posedge ref_clk);
    total = 0.0;
    for (int i = 0; i < 64; i++) begin
      @(posedge ref_clk);
      #1;
      total += core.last_error;
    end
    ring_ps  = source.period / 2.0;
    error_ps = total / 64.0 * ring_ps;
    bound_ps = 2.0 * 0.001 / core.beta() * ring_ps;
    check(error_ps < bound_ps && error_ps > -bound_ps,
          $sformatf("phase error %0.2f ps held by injection against %0.2f ps for 0.1 %%", error_ps, bound_ps));

    relock_us = -1.0;
    wait_lock(20.0, relock_us);
    check(relock_us >= 0.0 && core.mode == 1, $sformatf("locked %0.3f us after the return", relock_us));
    check_steady(1'b1);
  endtask

  // The mode changes while locked, inside a monitor window and across its
  // end, and back. Windows that see a change are dropped, so monitor_error
  // stays clear, and later windows read the new ratio.
  task automatic mode_switch();
    real lock_us;
    int  drops;
    defaults();
    start("mode_switch", 250.0, 1'b0);
    wait_lock(25.0, lock_us);
    check_lock(lock_us, 1'b0);
    drops = lock_drops;
    wait_us(1.0);

    wait (dut.output_monitor.cycle == 8'd60);
    apb_write(CTRL, ENABLE | MODE14);
    wait (dut.output_monitor.cycle == 8'd180);
    apb_write(CTRL, ENABLE);
    wait (dut.output_monitor.cycle == 8'd250);
    apb_write(CTRL, ENABLE | MODE14);
    check(!dut.monitor_error, "monitor_error clear after x10 to x14 and back in one window");
    check_monitor(1'b1, 1'b0);

    wait (dut.output_monitor.cycle == 8'd128);
    apb_write(CTRL, ENABLE);
    check_monitor(1'b0, 1'b0);
    check(mux_sel == 2'b01 && locked && lock_drops == drops,
          $sformatf("output in x10 and lock held through the switches (%0d drops)", lock_drops - drops));
    check_steady(1'b0);
  endtask

  // Band 11 is slowed to 170 MHz at mid code, where the ring can run at ss.
  // The band search ends at the first band below the target, so against
  // 280 MHz band 11 is never measured. Against 200 MHz it is, and the sd_clk
  // watchdog must then follow its own slow runs rather than those of the
  // faster bands before. The reference stops in the last band searched.
  task automatic slow_band(input real ref_mhz);
    real saved [128];
    real scale;
    int  last_band;
    saved = core.tuning[3];
    scale = 170.0e6 / core.tuning[3][64];
    foreach (saved[k])
      core.tuning[3][k] = saved[k] * scale;
    last_band   = ref_mhz > 240.0 ? 1 : 3;
    case_prefix = "slow_band_";
    search_loss(BAND_SEARCH, 141 * last_band + 100, ref_mhz);
    check(deepest_band == last_band, $sformatf("band search ended at band %0d against %0d", deepest_band, last_band));
    case_prefix = "";
    core.tuning[3] = saved;
  endtask

  initial begin
    defaults();
    #100000;

    cold_start(200.0, 1'b0);
    cold_start(200.0, 1'b1);
    cold_start(280.0, 1'b0);
    cold_start(280.0, 1'b1);

    foreach (core_modes[i]) begin
      preset_mode(core_modes[i], 200.0);
      preset_mode(core_modes[i], 280.0);
    end

    combiner_fault(-1, 1'b0);
    combiner_fault(1, 1'b1);

    calibration_impossible();
    calibration_boundary(0.004, 1'b1);
    calibration_boundary(0.006, 1'b1);
    calibration_boundary(0.004, 1'b0);
    calibration_boundary(0.006, 1'b0);

    lost_reference(STOP_HIGH);
    lost_reference(STOP_LOW);
    lost_reference(RUNT);
    runt_while_locked(1'b1);
    runt_while_locked(1'b0);

    for (int divider = 0; divider < 2; divider++)
      for (int moving = 0; moving < 2; moving++)
        for (int missing = 1; missing <= 9; missing++)
          reference_gap(missing, 1'(moving), 1'(divider));

    interrupted_search(1'b0);
    interrupted_search(1'b1);

    for (int i = 0; i < 2; i++) begin
      search_loss(BAND_SEARCH, 200, i == 0 ? 200.0 : 280.0);
      search_loss(CODE_SEARCH, 300, i == 0 ? 200.0 : 280.0);
      search_loss(ALIGNMENT, 0, i == 0 ? 200.0 : 280.0);
      search_loss(TRACKING, 40, i == 0 ? 200.0 : 280.0);
      search_loss(RECHECK, 3, i == 0 ? 200.0 : 280.0);
    end

    frequency_return(280.0, 200.0);
    frequency_return(200.0, 280.0);
    frequency_return(250.0, 250.5);
    frequency_return(250.0, 249.5);

    early_loss(0, 1);
    early_loss(1, 1);
    early_loss(2, 1);
    early_loss(3, 1);
    early_loss(1, 7);

    divider_state(1'b0);
    divider_state(1'b1);

    decision_pairing(1'b0);
    decision_pairing(1'b1);

    slipping_ring(0.003);
    slipping_ring(0.01);

    for (int i = 0; i < 8; i++)
      injection_phase(i);

    register_writes();
    lock_status();

    strength_selection(200.0, 16'h0000, 1);
    strength_selection(236.0, 16'h0000, 1);
    strength_selection(238.0, 16'h0000, 0);
    strength_selection(280.0, 16'h0000, 0);
    strength_selection(280.0, RANGE_HELD, 1);
    strength_selection(200.0, REF_HIGH, 0);

    return_error(280.0, 279.44);
    return_error(280.0, 278.88);
    return_error(250.0, 251.0);

    mode_switch();

    slow_band(280.0);
    slow_band(200.0);

    temperature(0.01);
    temperature(-0.01);

    $display("%0d checks, %0d failed", checks, failures);
    $display("failures = %0d", failures);
    if (!lor_missed && worst_lor >= 0.0)
      $display("lor_ref_periods = %0.3f", worst_lor);
    $finish;
  end

endmodule
