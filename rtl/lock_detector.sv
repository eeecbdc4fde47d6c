module lock_detector #(
  parameter int LOCK_CYCLES = 128
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       tracking,
  input  logic       lost,
  input  logic       thermometer,
  input  logic [3:0] state,
  output logic       locked
);

  localparam logic [15:0] LAST = 16'(LOCK_CYCLES - 1);

  logic [3:0] anchor;
  logic [3:0] lock_state;
  logic [15:0] steady;
  logic [3:0] from_anchor;
  logic [3:0] from_lock;

  phase_distance anchor_distance (.first(state), .second(anchor),     .distance(from_anchor));
  phase_distance lock_distance   (.first(state), .second(lock_state), .distance(from_lock));

  // a slipping ring balances the detector's decisions, so lock is judged
  // from the tap phase alone
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      locked     <= 1'b0;
      anchor     <= 4'd0;
      lock_state <= 4'd0;
      steady     <= 16'd0;
    end else if (!tracking || lost) begin
      locked <= 1'b0;
      anchor <= state;
      steady <= 16'd0;
    end else if (!locked) begin
      if (thermometer && from_anchor <= 4'd1) begin
        if (steady == LAST) begin
          locked     <= 1'b1;
          lock_state <= anchor;
        end else begin
          steady <= steady + 16'd1;
        end
      end else begin
        anchor <= state;
        steady <= 16'd0;
      end
    end else if (!thermometer || from_lock > 4'd2) begin
      locked <= 1'b0;
      anchor <= state;
      steady <= 16'd0;
    end

endmodule
