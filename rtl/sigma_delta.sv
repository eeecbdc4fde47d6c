module sigma_delta #(
  parameter logic [6:0] RESET_CODE  = 7'd64,
  parameter logic [4:0] RESET_STATE = 5'd0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [11:0] code,
  output logic [6:0]  dac_code
);

  logic [4:0] accumulator;
  logic [5:0] sum;
  logic [7:0] next_code;

  assign sum       = {1'b0, accumulator} + {1'b0, code[4:0]};
  assign next_code = {1'b0, code[11:5]} + {7'd0, sum[5]};

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      accumulator <= RESET_STATE;
      dac_code    <= RESET_CODE;
    end else begin
      accumulator <= sum[4:0];
      dac_code    <= next_code[7] ? 7'd127 : next_code[6:0];
    end

endmodule
