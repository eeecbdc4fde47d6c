module tap_phase (
  input  logic [6:0] taps,
  output logic       thermometer,
  output logic [3:0] state
);

  logic [6:0] levels;
  logic [2:0] ones;
  logic [2:0] transitions;

  // odd taps come from inverting stages
  assign levels = taps ^ 7'b0101010;

  always_comb begin
    ones        = 3'd0;
    transitions = 3'd0;
    for (int k = 0; k < 7; k++)
      ones = ones + {2'd0, levels[k]};
    for (int k = 1; k < 7; k++)
      transitions = transitions + {2'd0, levels[k] ^ levels[k-1]};
  end

  // fundamental mode shows at most one transition along the taps
  assign thermometer = transitions <= 3'd1;

  // a run of ones from b0 covers states 0 to 6, a run of zeros states 7 to 13
  assign state = levels[0] ? {1'b0, ones} - 4'd1 : 4'd13 - {1'b0, ones};

endmodule
