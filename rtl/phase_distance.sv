module phase_distance (
  input  logic [3:0] first,
  input  logic [3:0] second,
  output logic [3:0] distance
);

  logic [3:0] forward;

  // states wrap at 14
  assign forward  = first >= second ? first - second : first + 4'd14 - second;
  assign distance = forward > 4'd7 ? 4'd14 - forward : forward;

endmodule
