module search_watchdog #(
  parameter int MARGIN = 3
) (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic searching,
  input  logic banding,
  input  logic band_step,

  input  logic sd_clk,
  input  logic sd_rst_n,
  output logic lor,
  output logic trip,
  output logic covered
);

  localparam logic [3:0] EXTRA       = 4'(MARGIN);
  localparam logic [3:0] LONGEST_MAX = 4'(15 - MARGIN);

  logic [1:0] ref_count;
  logic       meta;
  logic       synced;
  logic       seen;
  logic       armed;
  logic       started;
  logic [1:0] runs;
  logic       measured;
  logic       moved;
  logic [3:0] quiet;
  logic [3:0] next_quiet;
  logic [3:0] recent;
  logic [3:0] previous;
  logic [1:0] recent_runs;
  logic [3:0] widest;
  logic [3:0] longest;
  logic [3:0] last;
  logic       quiet_out;
  logic       in_bands;
  logic       step_synced;
  logic       step_seen;
  logic       stepped;

  // reference side
  // The toggle moves on every second reference edge, as in the ring_clk
  // watchdog, so an extra edge from a runt shifts it rather than hiding a move.
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      ref_count <= 2'd0;
    else
      ref_count <= ref_count + 2'd1;

  // sd_clk side
  // During the search ring_clk can run below the reference, but sd_clk runs
  // at twice ring_clk. The limit follows the ring rate as measured here, as
  // the longest quiet run between two moves plus MARGIN for the sampling and
  // for a later code up to a few counts faster. The band search goes from
  // the fastest band to the first one below the target, so each band is
  // watched on its own runs once two are in, and on the faster band before
  // until then. The chosen band is one of the last two searched, so from the
  // code search on the limit covers both.
  // No loss is flagged before two whole runs are in, because the first run
  // after arming can be cut short and a limit set ahead of any measurement
  // either trips on a fast ring or waits too long on a slow one. covered
  // keeps the pclk watchdog up until then.
  bit_sync search_crossing (.clk(sd_clk), .rst_n(sd_rst_n), .d(searching), .q(armed));
  bit_sync band_crossing   (.clk(sd_clk), .rst_n(sd_rst_n), .d(banding),   .q(in_bands));
  bit_sync step_crossing   (.clk(sd_clk), .rst_n(sd_rst_n), .d(band_step), .q(step_synced));

  assign moved      = synced != seen;
  assign stepped    = step_synced != step_seen;
  assign measured   = runs == 2'd2;
  assign widest     = recent > previous ? recent : previous;
  assign longest    = !in_bands ? widest : recent_runs == 2'd2 ? recent : previous;
  assign last       = measured ? longest + EXTRA : 4'd15;
  assign quiet_out  = armed && started && measured && next_quiet == last;
  assign next_quiet = (moved || !started) ? 4'd0 : quiet == last ? last : quiet + 4'd1;

  always_ff @(posedge sd_clk or negedge sd_rst_n)
    if (!sd_rst_n) begin
      meta     <= 1'b0;
      synced   <= 1'b0;
      seen     <= 1'b0;
      started  <= 1'b0;
      runs     <= 2'd0;
      quiet    <= 4'd0;
      recent   <= 4'd0;
      previous <= 4'd0;
      recent_runs <= 2'd0;
      step_seen <= 1'b0;
      lor      <= 1'b0;
      trip     <= 1'b0;
      covered  <= 1'b1;
    end else begin
      meta    <= ref_count[1];
      synced  <= meta;
      seen    <= synced;
      quiet     <= next_quiet;
      covered   <= !armed || measured;
      step_seen <= step_synced;

      // a run that ended in lor is a loss, not a measure of the ring
      if (!armed) begin
        started     <= 1'b0;
        runs        <= 2'd0;
        recent      <= 4'd0;
        previous    <= 4'd0;
        recent_runs <= 2'd0;
      end else if (stepped) begin
        previous    <= recent;
        recent      <= 4'd0;
        recent_runs <= 2'd0;
      end else if (moved) begin
        started <= 1'b1;
        if (started && !lor) begin
          if (!measured)
            runs <= runs + 2'd1;
          if (recent_runs != 2'd2)
            recent_runs <= recent_runs + 2'd1;
          if (quiet > recent)
            recent <= quiet > LONGEST_MAX ? LONGEST_MAX : quiet;
        end
      end

      lor <= quiet_out;
      if (quiet_out && !lor)
        trip <= ~trip;
    end

endmodule
