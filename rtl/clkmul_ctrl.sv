module clkmul_ctrl #(
  parameter logic [1:0]  DEFAULT_BAND   = 2'd1,
  parameter logic [11:0] DEFAULT_CODE   = 12'h800,
  parameter int          NULL_STATE     = 7,
  // five ladder time constants at 280 MHz, in reference cycles
  parameter int          SETTLE_CYCLES  = 75,
  parameter int          MODE_TRIES     = 16,
  parameter int          LOCK_TIMEOUT   = 2048,
  parameter int          LOCK_CYCLES    = 128,
  parameter int          NULL_WAIT      = 256,
  parameter int          NULL_NUDGE     = 16,
  parameter int          NULL_TRIES     = 4,
  // Frequency limits in tap states over the 64-cycle window, where 0.1 % is
  // 1.79 states. A reading is within one state of the truth, so the search
  // stops at a reading of 0 (under 0.056 %), and 9 accepts every code within
  // 0.5 % and rejects every one beyond 0.56 %.
  parameter int          FINE_LIMIT     = 0,
  parameter int          CAL_LIMIT      = 9,
  parameter int          WATCHDOG_LIMIT = 4,
  parameter int          PCLK_LIMIT     = 10,
  parameter int          PCLK_KHZ       = 100000
) (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,

  input  logic        rst_n,
  output logic        locked,
  output logic        lor,

  output logic [1:0]  band,
  output logic [6:0]  dac_code,
  output logic        inj_en,
  output logic [1:0]  inj_strength,
  output logic        ring_hold,
  output logic [1:0]  mux_sel,
  output logic [2:0]  strobe_trim,

  input  logic        bbpd_early,
  input  logic [6:0]  taps,
  input  logic        vreg_ready,
  input  logic        ref_clk,
  input  logic        ring_clk,
  input  logic        sd_clk,
  input  logic        mon_clk
);

  localparam logic [29:0] RESET_CONFIG = {1'b0, 4'd2, 1'b0, 2'd1, 3'd4, DEFAULT_BAND, DEFAULT_CODE, 5'd0};
  localparam logic [3:0]  BAND_SEARCH  = 4'd4;
  localparam logic [40:0] RESET_REPORT = {DEFAULT_BAND, DEFAULT_CODE, 7'd0, 20'd0};

  logic [4:0]  ctrl;
  logic [13:0] override;
  logic [10:0] trim;
  logic [29:0] config_ref;
  logic [40:0] report_pclk;
  logic [9:0]  status_pclk;
  logic        lor_pclk;
  logic        locked_pclk;

  logic        ref_rst_n;
  logic        pclk_rst_n;
  logic        fast_rst_n;
  logic        ring_rst_n;
  logic        sd_rst_n;
  logic        mon_rst_n;

  logic        enable;
  logic        mode14;
  logic        band_override;
  logic        code_override;
  logic        inj_off;
  logic [1:0]  override_band;
  logic [11:0] override_code;
  logic [2:0]  trim_strobe;
  logic [1:0]  trim_strength;
  logic        ref_high;
  logic        manual_range;
  logic [3:0]  gain;

  logic        range_high_pclk;
  logic        range_valid_pclk;
  logic [1:0]  range_ref;
  logic        range_known;
  logic        high_range;

  logic        vreg_ok;
  logic        thermometer;
  logic [3:0]  tap_state;
  logic        fast_release;
  logic        running;
  logic        released;
  logic        tracking;
  logic [11:0] sequencer_code;
  logic [11:0] code;
  logic [11:0] code_sd;
  logic        mode_error;
  logic        cal_fail;
  logic [3:0]  step;

  logic        measure;
  logic        measuring;
  logic        measured;
  logic signed [15:0] error;
  logic        precise;

  logic [9:0]  ring_count;
  logic [9:0]  out_count;
  logic [9:0]  last_ring;
  logic [9:0]  last_out;
  logic        monitor_error;

  logic        lor_ring;
  logic        lor_start;
  logic        lor_search;
  logic        trip_search;
  logic        trip_search_ref;
  logic        trip_search_seen;
  logic        search_covered;
  logic        banding;
  logic        was_banding;
  logic [1:0]  last_band;
  logic        band_step;
  logic [3:0]  search_tail;
  logic        search_watched;
  logic        search_covered_pclk;
  logic        search_done;
  logic        watching;
  logic        trip_ring;
  logic        trip_ref;
  logic        trip_seen;
  logic [3:0]  arming;
  logic        armed;
  logic        trip;
  logic        lor_ref;
  logic        lock_ref;
  logic        qualified;
  logic [1:0]  lock_ring;

  // registers
  apb_registers #(
    .RESET_BAND (DEFAULT_BAND),
    .RESET_CODE (DEFAULT_CODE)
  ) registers (
    .pclk     (pclk),
    .presetn  (presetn),
    .psel     (psel),
    .penable  (penable),
    .pwrite   (pwrite),
    .paddr    (paddr),
    .pwdata   (pwdata),
    .prdata   (prdata),
    .pready   (pready),
    .ctrl     (ctrl),
    .override (override),
    .trim     (trim),
    .status   (status_pclk),
    .codes    (report_pclk[40:27]),
    .mon_out  ({6'd0, report_pclk[19:10]}),
    .mon_ring ({6'd0, report_pclk[9:0]})
  );

  assign status_pclk = {range_valid_pclk && range_high_pclk, report_pclk[26:20], lor_pclk, locked_pclk && !lor_pclk};

  // resets
  // the ring_clk and sd_clk domains wait for the first passing mode check,
  // because a ring in a higher mode clocks them several times too fast, and
  // mon_clk waits for the output
  assign fast_rst_n = rst_n && fast_release;

  reset_sync ref_reset  (.clk(ref_clk),  .rst_n(rst_n),                   .rst_n_sync(ref_rst_n));
  reset_sync pclk_reset (.clk(pclk),     .rst_n(rst_n),                   .rst_n_sync(pclk_rst_n));
  reset_sync ring_reset (.clk(ring_clk), .rst_n(fast_rst_n),              .rst_n_sync(ring_rst_n));
  reset_sync sd_reset   (.clk(sd_clk),   .rst_n(fast_rst_n),              .rst_n_sync(sd_rst_n));
  reset_sync mon_reset  (.clk(mon_clk),  .rst_n(fast_rst_n && released), .rst_n_sync(mon_rst_n));

  // crossings
  toggle_handshake #(
    .WIDTH      (30),
    .RESET_DATA (RESET_CONFIG)
  ) config_crossing (
    .src_clk   (pclk),
    .src_rst_n (presetn),
    .src_data  ({trim, override, ctrl}),
    .dst_clk   (ref_clk),
    .dst_rst_n (ref_rst_n),
    .dst_data  (config_ref)
  );

  toggle_handshake #(
    .WIDTH      (41),
    .RESET_DATA (RESET_REPORT)
  ) report_crossing (
    .src_clk   (ref_clk),
    .src_rst_n (ref_rst_n),
    .src_data  ({band, code, step, monitor_error, cal_fail, mode_error, last_out, last_ring}),
    .dst_clk   (pclk),
    .dst_rst_n (presetn),
    .dst_data  (report_pclk)
  );

  // lor comes from the ring_clk domain, which keeps running when the reference stops
  bit_sync lor_status  (.clk(pclk),    .rst_n(presetn),   .d(lor),       .q(lor_pclk));
  bit_sync lock_status (.clk(pclk),    .rst_n(presetn),   .d(locked),    .q(locked_pclk));
  bit_sync lor_crossing (.clk(ref_clk), .rst_n(ref_rst_n), .d(lor),       .q(lor_ref));
  bit_sync trip_crossing (.clk(ref_clk), .rst_n(ref_rst_n), .d(trip_ring), .q(trip_ref));
  bit_sync search_trip_crossing (.clk(ref_clk), .rst_n(ref_rst_n), .d(trip_search), .q(trip_search_ref));
  bit_sync vreg_crossing (.clk(ref_clk), .rst_n(ref_rst_n), .d(vreg_ready), .q(vreg_ok));

  toggle_handshake #(
    .WIDTH      (12),
    .RESET_DATA (DEFAULT_CODE)
  ) code_crossing (
    .src_clk   (ref_clk),
    .src_rst_n (ref_rst_n),
    .src_data  (code),
    .dst_clk   (sd_clk),
    .dst_rst_n (sd_rst_n),
    .dst_data  (code_sd)
  );

  // the lock with the trip toggle it has seen, crossed as one word
  toggle_handshake #(
    .WIDTH      (2),
    .RESET_DATA (2'b00)
  ) lock_crossing (
    .src_clk   (ref_clk),
    .src_rst_n (ref_rst_n),
    .src_data  ({trip_seen, qualified}),
    .dst_clk   (ring_clk),
    .dst_rst_n (ring_rst_n),
    .dst_data  (lock_ring)
  );

  gray_count #(.WIDTH(10)) ring_counter (
    .src_clk   (ring_clk),
    .src_rst_n (ring_rst_n),
    .dst_clk   (ref_clk),
    .dst_rst_n (ref_rst_n),
    .dst_count (ring_count)
  );

  gray_count #(.WIDTH(10)) out_counter (
    .src_clk   (mon_clk),
    .src_rst_n (mon_rst_n),
    .dst_clk   (ref_clk),
    .dst_rst_n (ref_rst_n),
    .dst_count (out_count)
  );

  // configuration fields
  assign manual_range  = config_ref[29];
  assign gain          = config_ref[28:25];
  assign ref_high      = config_ref[24];
  assign trim_strength = config_ref[23:22];
  assign trim_strobe   = config_ref[21:19];
  assign override_band = config_ref[18:17];
  assign override_code = config_ref[16:5];
  assign inj_off       = config_ref[4];
  assign code_override = config_ref[3];
  assign band_override = config_ref[2];
  assign mode14        = config_ref[1];
  assign enable        = config_ref[0];

  // tap phase
  tap_phase phase (.taps(taps), .thermometer(thermometer), .state(tap_state));

  // loss of reference, and locked in the domain that outlives the reference
  // locked counts only with the output released, so a lock that the detector
  // declares ahead of the last mode check waits for the release
  assign qualified = lock_ref && running;

  // the strict limit holds once the code search has put the ring on frequency
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      search_done <= 1'b0;
    else
      search_done <= fast_release && !measuring;

  watchdog #(
    .LIMIT (WATCHDOG_LIMIT)
  ) reference_watchdog (
    .ref_clk        (ref_clk),
    .ref_rst_n      (ref_rst_n),
    .search_done    (search_done),
    .ring_clk       (ring_clk),
    .ring_rst_n     (ring_rst_n),
    .qualified      (lock_ring[0]),
    .qualified_trip (lock_ring[1]),
    .qualified_now  (qualified),
    .lor            (lor_ring),
    .trip           (trip_ring),
    .locked         (locked),
    .started        (watching)
  );

  // Until the ring_clk domain leaves its reset after a passing mode check,
  // and again until the sd_clk watchdog has measured the ring in a search,
  // the reference is watched from pclk, which no ring mode can speed up.
  bit_sync search_cover_crossing (.clk(pclk), .rst_n(pclk_rst_n), .d(search_covered), .q(search_covered_pclk));

  pclk_watchdog #(
    .LIMIT (PCLK_LIMIT)
  ) start_watchdog (
    .ref_clk    (ref_clk),
    .ref_rst_n  (ref_rst_n),
    .pclk       (pclk),
    .pclk_rst_n (pclk_rst_n),
    .covered    (watching && search_covered_pclk),
    .lor        (lor_start)
  );

  // While the ring is measured, ring_clk may run below the reference, so the
  // reference is watched from sd_clk as well. That watchdog stays armed for
  // four reference cycles after a search, because the ring_clk watchdog takes
  // its strict limit only once search_done has crossed, and a reference lost
  // in between would wait for the loose one. band_step toggles as the band
  // search moves on to the next band, but not as it starts, where the
  // watchdog is armed afresh anyway.
  assign banding        = step == BAND_SEARCH;
  assign search_watched = measuring || search_tail != 4'd0;

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      was_banding <= 1'b0;
      last_band   <= 2'd0;
      band_step   <= 1'b0;
      search_tail <= 4'd0;
    end else begin
      search_tail <= {search_tail[2:0], measuring};
      was_banding <= banding;
      last_band   <= band;
      if (banding && was_banding && band != last_band)
        band_step <= ~band_step;
    end

  search_watchdog search_watch (
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_rst_n),
    .searching (search_watched),
    .banding   (banding),
    .band_step (band_step),
    .sd_clk    (sd_clk),
    .sd_rst_n  (sd_rst_n),
    .lor       (lor_search),
    .trip      (trip_search),
    .covered   (search_covered)
  );

  assign lor = lor_ring || lor_start || lor_search;

  // trips count only once the ring_clk and sd_clk domains have left their
  // reset, since the reset itself can move a trip toggle
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      arming           <= 4'd0;
      trip_seen        <= 1'b0;
      trip_search_seen <= 1'b0;
    end else begin
      trip_seen        <= trip_ref;
      trip_search_seen <= trip_search_ref;
      if (!fast_release)
        arming <= 4'd0;
      else if (!armed)
        arming <= arming + 4'd1;
    end

  assign armed = arming == 4'd15;
  assign trip  = armed && (trip_ref != trip_seen || trip_search_ref != trip_search_seen);

  // sequencer
  sequencer #(
    .DEFAULT_BAND (DEFAULT_BAND),
    .DEFAULT_CODE (DEFAULT_CODE),
    .NULL_STATE   (NULL_STATE),
    .MODE_TRIES   (MODE_TRIES),
    .LOCK_TIMEOUT (LOCK_TIMEOUT),
    .NULL_WAIT    (NULL_WAIT),
    .NULL_NUDGE   (NULL_NUDGE),
    .NULL_TRIES   (NULL_TRIES),
    .FINE_LIMIT   (FINE_LIMIT),
    .CAL_LIMIT    (CAL_LIMIT)
  ) control (
    .range_known   (range_known),
    .clk           (ref_clk),
    .rst_n         (ref_rst_n),
    .enable        (enable),
    .mode14        (mode14),
    .band_override (band_override),
    .code_override (code_override),
    .inj_off       (inj_off),
    .override_band (override_band),
    .override_code (override_code),
    .vreg_ok       (vreg_ok),
    .thermometer   (thermometer),
    .tap_state     (tap_state),
    .trip          (trip),
    .tracked_code  (code),
    .locked        (lock_ref),
    .measure       (measure),
    .measuring     (measuring),
    .measured      (measured),
    .error         (error),
    .precise       (precise),
    .band          (band),
    .code          (sequencer_code),
    .tracking      (tracking),
    .inj_en        (inj_en),
    .ring_hold     (ring_hold),
    .mux_sel       (mux_sel),
    .fast_release  (fast_release),
    .running       (running),
    .mode_error    (mode_error),
    .cal_fail      (cal_fail),
    .step          (step)
  );

  // a flop of its own, since it resets the mon_clk domain
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      released <= 1'b0;
    else
      released <= mux_sel != 2'b00;

  frequency_meter #(
    .SETTLE_CYCLES (SETTLE_CYCLES)
  ) meter (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .start       (measure),
    .abort       (!measuring),
    .ring_count  (ring_count),
    .thermometer (thermometer),
    .state       (tap_state),
    .done        (measured),
    .error       (error),
    .precise     (precise)
  );

  lock_detector #(
    .LOCK_CYCLES (LOCK_CYCLES)
  ) lock (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .tracking    (tracking),
    .lost        (lor_ref || trip),
    .thermometer (thermometer),
    .state       (tap_state),
    .locked      (lock_ref)
  );

  monitor output_monitor (
    .clk        (ref_clk),
    .rst_n      (ref_rst_n),
    .active     (released),
    .clear      (!enable),
    .mode14     (mode14),
    .lost       (lor_ref || trip),
    .ring_count (ring_count),
    .out_count  (out_count),
    .last_ring  (last_ring),
    .last_out   (last_out),
    .error      (monitor_error)
  );

  // tracking loop
  tracking_integrator #(
    .RESET_CODE (DEFAULT_CODE)
  ) integrator (
    .clk       (ref_clk),
    .rst_n     (ref_rst_n),
    .load      (!tracking),
    .load_code (sequencer_code),
    .track     (tracking),
    .early     (bbpd_early),
    .gain      (gain),
    .code      (code)
  );

  sigma_delta #(
    .RESET_CODE (DEFAULT_CODE[11:5])
  ) modulator (
    .clk      (sd_clk),
    .rst_n    (sd_rst_n),
    .code     (code_sd),
    .dac_code (dac_code)
  );

  // reference range
  // The strength steps down one setting above 237 MHz, judged against pclk.
  // The range is held while injection is on, so a reference that sits at the
  // split cannot move the strength under a running loop. TRIM can force the
  // high range, or take the range from its own bit alone.
  reference_range #(
    .PCLK_KHZ (PCLK_KHZ)
  ) range_meter (
    .ref_clk    (ref_clk),
    .ref_rst_n  (ref_rst_n),
    .pclk       (pclk),
    .pclk_rst_n (pclk_rst_n),
    .lost       (lor_pclk),
    .high       (range_high_pclk),
    .valid      (range_valid_pclk)
  );

  toggle_handshake #(
    .WIDTH      (2),
    .RESET_DATA (2'b00)
  ) range_crossing (
    .src_clk   (pclk),
    .src_rst_n (pclk_rst_n),
    .src_data  ({range_valid_pclk, range_high_pclk}),
    .dst_clk   (ref_clk),
    .dst_rst_n (ref_rst_n),
    .dst_data  (range_ref)
  );

  assign range_known = manual_range || range_ref[1];

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      high_range <= 1'b0;
    else if (!inj_en)
      high_range <= manual_range ? ref_high : ref_high || (range_ref[1] && range_ref[0]);

  // trims
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      inj_strength <= 2'd1;
      strobe_trim  <= 3'd4;
    end else begin
      inj_strength <= (high_range && trim_strength != 2'd0) ? trim_strength - 2'd1 : trim_strength;
      strobe_trim  <= trim_strobe;
    end

endmodule
