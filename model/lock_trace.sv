`timescale 1ps / 1fs

// lock from reset with one line a reference edge, for the lock transient plot
module lock_trace;

  lock_time_bench bench ();

  int    trace;
  string path;

  initial begin
    if (!$value$plusargs("trace=%s", path))
      path = "trace.txt";
    trace = $fopen(path, "w");
    $fwrite(trace, "time_us band dac_code filtered_code free_mhz error_cycles vreg_ready locked mux_sel\n");
  end

  always @(posedge bench.ref_clk)
    $fwrite(trace, "%0.6f %0d %0d %0.4f %0.4f %0.5f %0d %0d %0d\n", ($realtime - bench.reset_time) / 1.0e6,
            bench.band, bench.dac_code, bench.core.filtered_code, bench.core.free_frequency() / 1.0e6,
            bench.core.last_error, bench.vreg_ready, bench.locked, bench.mux_sel);

endmodule
