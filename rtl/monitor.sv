module monitor (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       active,
  input  logic       clear,
  input  logic       mode14,
  input  logic       lost,
  input  logic [9:0] ring_count,
  input  logic [9:0] out_count,
  output logic [9:0] last_ring,
  output logic [9:0] last_out,
  output logic       error
);

  logic [7:0]  cycle;
  logic        primed;
  logic        spoiled;
  logic        mode_seen;
  logic [9:0]  ring_start;
  logic [9:0]  out_start;
  logic [9:0]  ring_counted;
  logic [9:0]  out_counted;
  logic [13:0] out_scaled;
  logic [13:0] ring_scaled;
  logic [13:0] difference;
  logic [13:0] tolerance;
  logic        window_off;
  logic        ratio_off;

  assign ring_counted = ring_count - ring_start;
  assign out_counted  = out_count - out_start;

  // The output count must be 7/4 or 5/4 of the ring count. Either count can
  // be one off at each end of the window, so the ratio is flagged only when
  // 4 out - 7 ring (or 5 ring) is further from zero than one count of each.
  assign out_scaled  = {2'b00, out_counted, 2'b00};
  assign ring_scaled = mode14 ? 14'(ring_counted) * 14'd7 : 14'(ring_counted) * 14'd5;
  assign difference  = out_scaled > ring_scaled ? out_scaled - ring_scaled : ring_scaled - out_scaled;
  assign tolerance   = mode14 ? 14'd11 : 14'd9;
  assign ratio_off   = difference > tolerance;

  // a runt or a gap in the reference moves the ring count off its 256, and
  // such a window says nothing of the combiner
  assign window_off = ring_counted > 10'd257 || ring_counted < 10'd255;

  // The first window only sets the start counts, since mon_clk leaves its
  // reset after the output is released. A window that saw lor or a change
  // of mode is dropped.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cycle      <= 8'd0;
      primed     <= 1'b0;
      spoiled    <= 1'b0;
      ring_start <= 10'd0;
      out_start  <= 10'd0;
      last_ring  <= 10'd0;
      last_out   <= 10'd0;
      error      <= 1'b0;
      mode_seen  <= 1'b0;
    end else if (!active) begin
      cycle     <= 8'd0;
      primed    <= 1'b0;
      spoiled   <= 1'b0;
      mode_seen <= mode14;
      if (clear)
        error <= 1'b0;
    end else begin
      mode_seen <= mode14;
      cycle     <= cycle + 8'd1;
      if (cycle == 8'd255) begin
        ring_start <= ring_count;
        out_start  <= out_count;
        primed     <= 1'b1;
        spoiled    <= lost || mode14 != mode_seen;
        if (primed && !spoiled && !lost && mode14 == mode_seen && !window_off) begin
          last_ring <= ring_counted;
          last_out  <= out_counted;
          if (ratio_off)
            error <= 1'b1;
        end
      end else if (lost || mode14 != mode_seen) begin
        spoiled <= 1'b1;
      end
    end

endmodule
