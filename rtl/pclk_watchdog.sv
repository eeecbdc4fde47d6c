module pclk_watchdog #(
  parameter int LIMIT = 10
) (
  input  logic ref_clk,
  input  logic ref_rst_n,

  input  logic pclk,
  input  logic pclk_rst_n,
  input  logic covered,
  output logic lor
);

  localparam logic [3:0] LAST = 4'(LIMIT);

  logic [2:0] ref_count;
  logic       toggle;
  logic       synced;
  logic       seen;
  logic       ring_watch;
  logic [3:0] quiet;
  logic [3:0] next_quiet;

  // reference side
  // The toggle moves on the first edge after reset and then on every eighth,
  // so each level lasts 28.6 ns at 280 MHz and a pclk down to 50 MHz sees it.
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ref_count <= 3'd0;
      toggle    <= 1'b0;
    end else begin
      ref_count <= ref_count + 3'd1;
      if (ref_count == 3'd0)
        toggle <= ~toggle;
    end

  // pclk side
  // Quiet pclk cycles since the toggle last moved, counted from reset, so a
  // reference that never starts is flagged too. LIMIT covers eight periods
  // of a 200 MHz reference at a 200 MHz pclk. The flag stands down while the
  // ring_clk watchdog counts, since that one is faster.
  bit_sync toggle_crossing (.clk(pclk), .rst_n(pclk_rst_n), .d(toggle),  .q(synced));
  bit_sync watch_crossing  (.clk(pclk), .rst_n(pclk_rst_n), .d(covered), .q(ring_watch));

  assign next_quiet = synced != seen ? 4'd0 : quiet == LAST ? LAST : quiet + 4'd1;

  always_ff @(posedge pclk or negedge pclk_rst_n)
    if (!pclk_rst_n) begin
      seen  <= 1'b0;
      quiet <= 4'd0;
      lor   <= 1'b0;
    end else begin
      seen  <= synced;
      quiet <= next_quiet;
      lor   <= next_quiet == LAST && !ring_watch;
    end

endmodule
