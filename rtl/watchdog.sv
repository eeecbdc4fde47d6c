module watchdog #(
  parameter int LIMIT        = 4,
  parameter int SEARCH_LIMIT = 7
) (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic search_done,

  input  logic ring_clk,
  input  logic ring_rst_n,
  input  logic qualified,
  input  logic qualified_trip,
  input  logic qualified_now,
  output logic lor,
  output logic trip,
  output logic locked,
  output logic started
);

  localparam logic [2:0] LAST        = 3'(LIMIT);
  localparam logic [2:0] SEARCH_LAST = 3'(SEARCH_LIMIT);

  logic [1:0] ref_count;
  logic       meta;
  logic       synced;
  logic       seen;
  logic       still_qualified;
  logic [2:0] quiet;
  logic [2:0] next_quiet;
  logic       strict;
  logic [2:0] last;

  // reference side
  // The toggle moves on every second reference edge. Before calibration
  // ring_clk can run at half the reference, and a toggle on every edge would
  // then alias into long quiet runs and false trips.
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      ref_count <= 2'd0;
    else
      ref_count <= ref_count + 2'd1;

  // ring side
  // Quiet ring_clk cycles since the toggle last moved. Once the code search
  // has put the ring within 0.5 % of its target, ring_clk runs at the
  // reference, and one period without a move, two synchroniser flops and
  // LIMIT quiet cycles keep lor within eight periods of the last edge. During
  // the search ring_clk can run at 2.5 times the reference, so the longer
  // SEARCH_LIMIT applies, and the sd_clk watchdog flags a loss in time.
  // Counting starts at the first move after reset, because the toggle can
  // sit still for two periods as the domain leaves reset.
  bit_sync search_crossing (.clk(ring_clk), .rst_n(ring_rst_n), .d(search_done),   .q(strict));
  bit_sync lock_crossing   (.clk(ring_clk), .rst_n(ring_rst_n), .d(qualified_now), .q(still_qualified));

  assign last       = strict ? LAST : SEARCH_LAST;
  assign next_quiet = (synced != seen || !started) ? 3'd0 : quiet == last ? last : quiet + 3'd1;

  always_ff @(posedge ring_clk or negedge ring_rst_n)
    if (!ring_rst_n) begin
      meta    <= 1'b0;
      synced  <= 1'b0;
      seen    <= 1'b0;
      started <= 1'b0;
      quiet   <= 3'd0;
      lor     <= 1'b0;
      trip    <= 1'b0;
      locked  <= 1'b0;
    end else begin
      meta    <= ref_count[1];
      synced  <= meta;
      seen    <= synced;
      started <= started || synced != seen;
      quiet   <= next_quiet;
      lor     <= next_quiet == last;
      if (next_quiet == last && !lor)
        trip <= ~trip;

      // locked falls on the edge that raises lor. A lock counts only once the
      // reference domain's copy of the trip toggle has caught up, because the
      // lock detector drops its lock on the edge that takes in a trip. The
      // handshake is slow to pass a drop, so the same level also comes
      // through a plain synchroniser, which clears locked within three edges.
      locked  <= qualified && still_qualified && qualified_trip == trip && next_quiet != last;
    end

endmodule
