module toggle_handshake #(
  parameter int WIDTH = 12,
  parameter logic [WIDTH-1:0] RESET_DATA = '0
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic [WIDTH-1:0] src_data,

  input  logic             dst_clk,
  input  logic             dst_rst_n,
  output logic [WIDTH-1:0] dst_data
);

  logic             request;
  logic [WIDTH-1:0] held;
  logic [1:0]       ack_sync;
  logic [1:0]       request_sync;
  logic             seen;

  // source side
  always_ff @(posedge src_clk or negedge src_rst_n)
    if (!src_rst_n) begin
      request  <= 1'b0;
      held     <= RESET_DATA;
      ack_sync <= 2'b00;
    end else begin
      ack_sync <= {ack_sync[0], seen};
      if (request == ack_sync[1]) begin
        held    <= src_data;
        request <= ~request;
      end
    end

  // destination side
  // held is only sampled after the request toggle has crossed, and it is
  // not reloaded until the acknowledge returns, so every bit is stable here
  always_ff @(posedge dst_clk or negedge dst_rst_n)
    if (!dst_rst_n) begin
      request_sync <= 2'b00;
      seen         <= 1'b0;
      dst_data     <= RESET_DATA;
    end else begin
      request_sync <= {request_sync[0], request};
      if (request_sync[1] != seen) begin
        dst_data <= held;
        seen     <= request_sync[1];
      end
    end

endmodule
