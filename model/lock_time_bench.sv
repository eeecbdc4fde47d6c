`timescale 1ps / 1fs

module lock_time_bench;

  localparam logic [5:0] CTRL = 6'h00;
  localparam logic [5:0] TRIM = 6'h08;

  localparam logic [15:0] ENABLE   = 16'h0001;
  localparam logic [15:0] MODE14   = 16'h0002;
  localparam logic [2:0]  STROBE   = 3'd4;

  localparam real US = 1.0e6;

  // after the output is released, the lock must hold this long with the ring's
  // true phase never further than HOLD_ERROR ring cycles from the null
  localparam real HOLD_US    = 2.0;
  localparam real HOLD_ERROR = 0.1;

  logic        pclk = 1'b0;
  logic        presetn = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = 6'd0;
  logic [15:0] pwdata = 16'd0;
  logic [15:0] prdata;
  logic        pready;

  logic        rst_n = 1'b0;
  logic        locked;
  logic        lor;
  logic [1:0]  band;
  logic [6:0]  dac_code;
  logic        inj_en;
  logic [1:0]  inj_strength;
  logic        ring_hold;
  logic [1:0]  mux_sel;
  logic [2:0]  strobe_trim;

  logic        ref_in = 1'b0;
  logic        ref_clk;
  logic        bbpd_early;
  logic [6:0]  taps;
  logic        vreg_ready;
  logic        ring_clk;
  logic        sd_clk;
  logic        mon_clk;

  real reference_mhz;
  int  ratio;
  int  strength;
  int  gain;
  real limit_us;
  real half_period;

  real reset_time;
  real ready_us = -1.0;
  real lock_us = -1.0;
  real release_us = -1.0;
  real locked_us = -1.0;
  int  lock_rises = 0;
  int  early_rises = 0;
  int  lock_drops = 0;
  int  wrong_strength = 0;
  int  lor_rises = 0;
  real error_peak = 0.0;
  bit  holding = 1'b0;

  always #5000 pclk = ~pclk;

  initial begin
    wait (half_period > 0.0);
    forever #(half_period) ref_in = ~ref_in;
  end

  core_model core (
    .ref_in, .band, .dac_code, .inj_en, .inj_strength, .ring_hold, .mux_sel, .strobe_trim,
    .ref_clk, .bbpd_early, .taps, .vreg_ready, .ring_clk, .sd_clk, .mon_clk
  );

  clkmul_ctrl dut (
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .rst_n, .locked, .lor,
    .band, .dac_code, .inj_en, .inj_strength, .ring_hold, .mux_sel, .strobe_trim,
    .bbpd_early, .taps, .vreg_ready, .ref_clk, .ring_clk, .sd_clk, .mon_clk
  );

  function automatic real elapsed_us();
    return ($realtime - reset_time) / US;
  endfunction

  // observers
  always @(posedge vreg_ready) if (ready_us < 0.0) ready_us = elapsed_us();
  // Lock is the lock detector's qualification that the release follows, and
  // one that drops before the output is released does not count. The locked
  // output comes after the last mode check and the release.
  always @(posedge dut.lock_ref)
    if (mux_sel == 2'b00)
      lock_us = elapsed_us();
  always @(posedge locked) begin
    lock_rises++;
    if (mux_sel == 2'b00)
      early_rises++;
    if (locked_us < 0.0)
      locked_us = elapsed_us();
  end
  always @(mux_sel) if (mux_sel != 2'b00 && release_us < 0.0) release_us = elapsed_us();
  always @(negedge locked)     if (holding) lock_drops++;
  always @(posedge lor)        lor_rises++;
  always @(posedge ref_clk) begin
    #1;
    if (inj_en && inj_strength != 2'(strength))
      wrong_strength++;
    if (holding && (core.last_error > error_peak || -core.last_error > error_peak))
      error_peak = core.last_error < 0.0 ? -core.last_error : core.last_error;
  end

  task automatic apb_write(input logic [5:0] address, input logic [15:0] data);
    @(posedge pclk);
    #1;
    psel   = 1'b1;
    pwrite = 1'b1;
    paddr  = address;
    pwdata = data;
    @(posedge pclk);
    #1;
    penable = 1'b1;
    @(posedge pclk);
    #1;
    psel    = 1'b0;
    penable = 1'b0;
    pwrite  = 1'b0;
  endtask

  task automatic fail(input string what);
    $display("FAIL %s", what);
    $fatal(1, "lock time run failed");
  endtask

  initial begin
    logic        ref_high;
    logic [15:0] trim;

    if (!$value$plusargs("reference_mhz=%f", reference_mhz) || !$value$plusargs("ratio=%d", ratio)
        || !$value$plusargs("strength=%d", strength) || !$value$plusargs("gain=%d", gain)
        || !$value$plusargs("limit_us=%f", limit_us) || !$test$plusargs("core="))
      fail("needs +core= +reference_mhz= +ratio= +strength= +gain= +limit_us=");
    if (reference_mhz < 150.0 || reference_mhz > 350.0 || (ratio != 10 && ratio != 14)
        || strength < 0 || strength > 3 || gain < 1 || gain > 15 || limit_us <= 0.0)
      fail($sformatf("settings out of range: %g MHz, x%0d, strength %0d, gain %0d, limit %g us",
                     reference_mhz, ratio, strength, gain, limit_us));

    // the TRIM field that leaves the logic at the asked strength, since a
    // reference above 237 MHz lowers the field by one step
    ref_high = reference_mhz > 237.0;
    trim = {6'd0, 4'(gain), ref_high, 2'(ref_high && strength > 0 ? strength + 1 : strength), STROBE};
    if (ref_high && strength == 3)
      fail("strength 3 cannot be set above 237 MHz");

    half_period = 0.5e6 / reference_mhz;
    #100000;

    // The core powers up as reset is released, so the whole regulator
    // start-up counts toward the lock time.
    core.power_up(real'(dac_code));
    presetn    = 1'b1;
    rst_n      = 1'b1;
    reset_time = $realtime;
    apb_write(TRIM, trim);
    apb_write(CTRL, ratio == 14 ? ENABLE | MODE14 : ENABLE);

    while (!locked && elapsed_us() < limit_us)
      #1000;
    if (!locked)
      fail($sformatf("never locked within %g us of reset (vreg_ready at %0.3f us, band %0d, code %0d, ring mode %0d)",
                     limit_us, ready_us, band, dac_code, core.mode));
    if (mux_sel != (ratio == 14 ? 2'b10 : 2'b01))
      fail($sformatf("locked without the output released for x%0d (mux_sel %b)", ratio, mux_sel));

    holding = 1'b1;
    #(HOLD_US * US);
    if (lock_drops != 0 || !locked)
      fail($sformatf("lock dropped %0d times in %g us after the output was released", lock_drops, HOLD_US));
    if (core.mode != 1)
      fail($sformatf("locked with the ring in mode %0d", core.mode));
    if (error_peak > HOLD_ERROR)
      fail($sformatf("ring phase up to %0.3f cycles from the null while locked", error_peak));
    if (lor_rises != 0)
      fail($sformatf("lor rose %0d times", lor_rises));
    if (wrong_strength != 0)
      fail($sformatf("injection at strength %0d, not %0d, in %0d cycles", inj_strength, strength, wrong_strength));
    if (early_rises != 0 || locked_us < release_us)
      fail($sformatf("locked rose %0d times with the output off, first at %0.4f us against the release at %0.4f us",
                     early_rises, locked_us, release_us));

    $display("vreg_ready_us = %0.4f", ready_us);
    $display("lock_us = %0.4f", lock_us);
    $display("lock_rises = %0d", lock_rises);
    $display("release_us = %0.4f", release_us);
    $display("locked_us = %0.4f", locked_us);
    $display("band = %0d", band);
    $display("code = %0.3f", core.filtered_code);
    $display("ring_error_pct = %0.4f", 100.0 * (core.free_frequency() / (2.0e6 * reference_mhz) - 1.0));
    $display("error_peak_cycles = %0.4f", error_peak);
    $display("lock time run done");
    $finish;
  end

endmodule
