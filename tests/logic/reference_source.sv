`timescale 1ps / 1fs

module reference_source (
  output logic clock
);

  localparam int RUN       = 0;
  localparam int STOP_HIGH = 1;
  localparam int STOP_LOW  = 2;
  localparam int RUNT      = 3;
  localparam int GAP       = 4;
  localparam int EXTRA     = 5;

  real period     = 4000.0;
  real runt_width = 30.0;
  real step       = 0.0;
  int  missing     = 0;
  int  request    = STOP_LOW;
  real last_rise  = 0.0;
  int  rises      = 0;

  initial clock = 1'b0;

  // one period a pass, so a request takes effect at the next rising edge
  always begin
    case (request)
      RUN: begin
        clock     = 1'b1;
        last_rise = $realtime;
        rises++;
        #(period / 2.0);
        clock = 1'b0;
        #(period / 2.0 + step);
        step = 0.0;
      end

      STOP_HIGH: begin
        clock     = 1'b1;
        last_rise = $realtime;
        rises++;
        wait (request == RUN);
        #(period / 2.0);
        clock = 1'b0;
        #(period / 2.0);
      end

      RUNT: begin
        clock     = 1'b1;
        last_rise = $realtime;
        rises++;
        #(runt_width);
        clock   = 1'b0;
        request = STOP_LOW;
      end

      // one narrow extra pulse in the middle of the low half, then the reference runs on
      EXTRA: begin
        clock     = 1'b1;
        last_rise = $realtime;
        rises++;
        #(period / 2.0);
        clock = 1'b0;
        #(period / 4.0 - runt_width / 2.0);
        clock     = 1'b1;
        last_rise = $realtime;
        #(runt_width);
        clock = 1'b0;
        #(period / 4.0 - runt_width / 2.0);
        request = RUN;
      end

      // the missing edges keep the period grid, so the reference returns in phase
      GAP: begin
        #(real'(missing) * period);
        request = RUN;
      end

      default: wait (request != STOP_LOW);
    endcase
  end

  function automatic real frequency_hz();
    return 1.0e12 / period;
  endfunction

endmodule
