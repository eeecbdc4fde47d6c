module gray_count #(
  parameter int WIDTH = 10
) (
  input  logic             src_clk,
  input  logic             src_rst_n,

  input  logic             dst_clk,
  input  logic             dst_rst_n,
  output logic [WIDTH-1:0] dst_count
);

  logic [WIDTH-1:0] count;
  logic [WIDTH-1:0] next_count;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] meta;
  logic [WIDTH-1:0] synced;
  logic [WIDTH-1:0] binary;

  // source side
  assign next_count = count + 1'b1;

  always_ff @(posedge src_clk or negedge src_rst_n)
    if (!src_rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= next_count;
      gray  <= next_count ^ (next_count >> 1);
    end

  // destination side
  always_comb
    for (int k = 0; k < WIDTH; k++)
      binary[k] = ^(synced >> k);

  always_ff @(posedge dst_clk or negedge dst_rst_n)
    if (!dst_rst_n) begin
      meta      <= '0;
      synced    <= '0;
      dst_count <= '0;
    end else begin
      meta      <= gray;
      synced    <= meta;
      dst_count <= binary;
    end

endmodule
