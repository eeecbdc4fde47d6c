module sigma_delta #(
  parameter logic [6:0] RESET_CODE  = 7'd64,
  parameter logic [4:0] RESET_STATE = 5'd0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [11:0] code,
  output logic [6:0]  dac_code
);

  // Second-order MASH 1-1 with a dither of plus or minus one fractional LSB
  // into the first stage. Without the dither some fractions leave tones at
  // 20 to 25 MHz only 32 dB under one ladder step, and with it every fraction
  // stays more than 50 dB under. Within two steps of either end of the
  // ladder the output would swing past the end and be clipped, which moves
  // its mean, so there the modulator runs first order without dither.
  // RESET_STATE presets the first stage only. The second stage and the
  // 15-bit LFSR start from zero, which the XNOR feedback allows.
  logic [4:0]  first;
  logic [4:0]  second;
  logic        held_carry;
  logic [14:0] lfsr;

  logic [14:0] next_lfsr;
  logic [6:0]  first_sum;
  logic [5:0]  second_sum;
  logic [1:0]  first_carry;
  logic [8:0]  next_code;
  logic        plain;

  assign next_lfsr = {lfsr[13:0], ~(lfsr[14] ^ lfsr[13])};
  assign plain     = code[11:5] <= 7'd1 || code[11:5] >= 7'd126;

  // first stage from -1 to 63, so its carry is -1, 0 or +1
  assign first_sum   = {2'b00, first} + {2'b00, code[4:0]} + (plain ? 7'd0 : next_lfsr[0] ? 7'd1 : 7'h7f);
  assign first_carry = first_sum[6] ? 2'b11 : {1'b0, first_sum[5]};

  // second stage on the first stage's residue
  assign second_sum = {1'b0, second} + {1'b0, first_sum[4:0]};

  // integer code, the first carry and the difference of the second
  assign next_code = {2'b00, code[11:5]} + {{7{first_carry[1]}}, first_carry}
                   + (plain ? 9'd0 : {8'd0, second_sum[5]} - {8'd0, held_carry});

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first      <= RESET_STATE;
      second     <= 5'd0;
      held_carry <= 1'b0;
      lfsr       <= 15'd0;
      dac_code   <= RESET_CODE;
    end else begin
      first      <= first_sum[4:0];
      second     <= second_sum[4:0];
      held_carry <= second_sum[5];
      lfsr       <= next_lfsr;
      dac_code   <= next_code[8] ? 7'd0 : next_code[7] ? 7'd127 : next_code[6:0];
    end

endmodule
