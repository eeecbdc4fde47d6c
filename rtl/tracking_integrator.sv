module tracking_integrator #(
  parameter logic [11:0] RESET_CODE = 12'h800
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [11:0] load_code,
  input  logic        track,
  input  logic        early,
  input  logic [3:0]  gain,
  output logic [11:0] code
);

  // three bits below the code LSB let the step go down to 1/8 of a
  // fractional LSB, because a bang-bang loop overshoots by one step for
  // every cycle of delay in the ladder filter and the handshake
  logic [14:0] total;
  logic [15:0] raised;
  logic [15:0] lowered;
  logic [14:0] stepped;

  // a higher code gives a higher vreg and a faster ring, so early steps down
  assign raised  = {1'b0, total} + {12'd0, gain};
  assign lowered = {1'b0, total} - {12'd0, gain};

  assign stepped = early ? (lowered[15] ? 15'd0 : lowered[14:0])
                         : (raised[15] ? 15'h7fff : raised[14:0]);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      total <= {RESET_CODE, 3'd0};
    else if (load)
      total <= {load_code, 3'd0};
    else if (track)
      total <= stepped;

  assign code = total[14:3];

endmodule
