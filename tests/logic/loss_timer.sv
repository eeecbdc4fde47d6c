`timescale 1ps / 1fs

module loss_timer (
  input logic reference,
  input logic flag
);

  real last_edge = -1.0;
  real flag_rise = -1.0;

  always @(posedge reference) last_edge = $realtime;
  always @(posedge flag)      flag_rise = $realtime;

  // delay from the reference's last rising edge (a runt counts) to the
  // flag's rise, in periods; -1 when the flag has not risen since that edge
  function automatic real delay_periods(input real period);
    if (last_edge < 0.0 || flag_rise < last_edge)
      return -1.0;
    return (flag_rise - last_edge) / period;
  endfunction

endmodule
