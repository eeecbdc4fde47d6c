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

  logic [7:0] cycle;
  logic       primed;
  logic       spoiled;
  logic       mode_seen;
  logic [9:0] ring_start;
  logic [9:0] out_start;
  logic [9:0] ring_counted;
  logic [9:0] out_counted;
  logic [9:0] out_expected;
  logic       ring_off;
  logic       out_off;

  assign ring_counted = ring_count - ring_start;
  assign out_counted  = out_count - out_start;
  assign out_expected = mode14 ? 10'd448 : 10'd320;

  // more than one count from the expected value
  assign ring_off = ring_counted > 10'd257 || ring_counted < 10'd255;
  assign out_off  = out_counted > out_expected + 10'd1 || out_counted < out_expected - 10'd1;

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
        if (primed && !spoiled && !lost && mode14 == mode_seen) begin
          last_ring <= ring_counted;
          last_out  <= out_counted;
          if (ring_off || out_off)
            error <= 1'b1;
        end
      end else if (lost || mode14 != mode_seen) begin
        spoiled <= 1'b1;
      end
    end

endmodule
