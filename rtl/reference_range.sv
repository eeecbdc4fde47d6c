module reference_range #(
  parameter int PCLK_KHZ  = 100000,
  parameter int SPLIT_KHZ = 237000
) (
  input  logic ref_clk,
  input  logic ref_rst_n,

  input  logic pclk,
  input  logic pclk_rst_n,
  input  logic lost,
  output logic high,
  output logic valid
);

  // A 2.56 us window holds 607 edges at the split, so one edge is 0.17 %.
  // The count is rounded up.
  localparam int          WINDOW      = PCLK_KHZ * 256 / 100000;
  localparam int          SPLIT_COUNT = (SPLIT_KHZ * WINDOW + PCLK_KHZ - 1) / PCLK_KHZ;
  localparam logic [11:0] SPLIT       = 12'(SPLIT_COUNT);
  localparam logic [9:0]  LAST        = 10'(WINDOW - 1);

  logic [11:0] ref_count;
  logic [11:0] start;
  logic [11:0] counted;
  logic [9:0]  timer;
  logic        primed;
  logic        spoiled;

  gray_count #(.WIDTH(12)) reference_counter (
    .src_clk   (ref_clk),
    .src_rst_n (ref_rst_n),
    .dst_clk   (pclk),
    .dst_rst_n (pclk_rst_n),
    .dst_count (ref_count)
  );

  assign counted = ref_count - start;

  // The first window only sets the start count, since the two domains leave
  // reset a few cycles apart. A window that saw lor says nothing of the rate.
  always_ff @(posedge pclk or negedge pclk_rst_n)
    if (!pclk_rst_n) begin
      timer   <= 10'd0;
      start   <= 12'd0;
      primed  <= 1'b0;
      spoiled <= 1'b0;
      high    <= 1'b0;
      valid   <= 1'b0;
    end else begin
      timer <= timer == LAST ? 10'd0 : timer + 10'd1;
      if (timer == LAST) begin
        start   <= ref_count;
        primed  <= 1'b1;
        spoiled <= lost;
        if (primed && !spoiled && !lost) begin
          high  <= counted >= SPLIT;
          valid <= 1'b1;
        end
      end else if (lost) begin
        spoiled <= 1'b1;
      end
    end

endmodule
