module frequency_meter #(
  parameter int SETTLE_CYCLES = 75
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               start,
  input  logic               abort,
  input  logic [9:0]         ring_count,
  input  logic               thermometer,
  input  logic [3:0]         state,
  output logic               done,
  output logic signed [15:0] error,
  output logic               precise
);

  // 64 reference cycles hold 64 ring_clk counts, and one count is 28 tap states
  localparam logic [15:0] WINDOW = 16'd64;
  localparam logic [15:0] SETTLE = 16'(SETTLE_CYCLES);

  localparam logic [1:0] IDLE     = 2'd0;
  localparam logic [1:0] SETTLING = 2'd1;
  localparam logic [1:0] COUNTING = 2'd2;

  logic [1:0]         step;
  logic [15:0]        timer;
  logic [9:0]         ring_start;
  logic [3:0]         previous;
  logic signed [10:0] phase_sum;
  logic               all_thermometer;

  logic [3:0]         forward;
  logic signed [10:0] delta;
  logic signed [10:0] next_sum;
  logic [9:0]         counted;
  logic signed [11:0] count_error;
  logic               within_count;

  // phase step of one reference cycle, unwrapped to -7..6 states
  assign forward  = state >= previous ? state - previous : state + 4'd14 - previous;
  assign delta    = forward >= 4'd7 ? 11'(forward) - 11'sd14 : 11'(forward);
  assign next_sum = phase_sum + delta;

  assign counted      = ring_count - ring_start;
  assign count_error  = $signed({2'b00, counted}) - 12'sd64;
  assign within_count = count_error >= -12'sd1 && count_error <= 12'sd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step            <= IDLE;
      timer           <= 16'd0;
      ring_start      <= 10'd0;
      previous        <= 4'd0;
      phase_sum       <= 11'sd0;
      all_thermometer <= 1'b0;
      done            <= 1'b0;
      error           <= 16'sd0;
      precise         <= 1'b0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        step <= IDLE;
      end else begin
        case (step)
          IDLE:
            if (start) begin
              step  <= SETTLING;
              timer <= SETTLE;
            end

          // ladder filter settling after a code or band change
          SETTLING:
            if (timer == 16'd0) begin
              step            <= COUNTING;
              timer           <= WINDOW - 16'd1;
              ring_start      <= ring_count;
              previous        <= state;
              phase_sum       <= 11'sd0;
              all_thermometer <= thermometer;
            end else begin
              timer <= timer - 16'd1;
            end

          COUNTING: begin
            previous        <= state;
            phase_sum       <= next_sum;
            all_thermometer <= all_thermometer && thermometer;
            if (timer == 16'd0) begin
              // the tap phase is unambiguous only once the count is within one
              step    <= IDLE;
              done    <= 1'b1;
              precise <= within_count && all_thermometer && thermometer;
              error   <= (within_count && all_thermometer && thermometer) ? 16'(next_sum)
                                                                         : 16'(count_error) * 16'sd28;
            end else begin
              timer <= timer - 16'd1;
            end
          end

          default: step <= IDLE;
        endcase
      end
    end

endmodule
