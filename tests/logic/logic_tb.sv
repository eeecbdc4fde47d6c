`timescale 1ps / 1ps

module logic_tb;

  localparam logic [5:0] CTRL     = 6'h00;
  localparam logic [5:0] OVERRIDE = 6'h04;
  localparam logic [5:0] TRIM     = 6'h08;
  localparam logic [5:0] STATUS   = 6'h0c;
  localparam logic [5:0] CODES    = 6'h10;
  localparam logic [5:0] MON_OUT  = 6'h14;
  localparam logic [5:0] MON_RING = 6'h18;

  localparam logic [15:0] ENABLE        = 16'h0001;
  localparam logic [15:0] MODE14        = 16'h0002;
  localparam logic [15:0] BAND_OVERRIDE = 16'h0004;
  localparam logic [15:0] CODE_OVERRIDE = 16'h0008;
  localparam logic [15:0] INJ_OFF       = 16'h0010;

  localparam logic [3:0] RUN = 4'd9;

  int passed = 0;
  int failed = 0;

  logic        pclk = 0;
  logic        presetn = 0;
  logic        psel = 0;
  logic        penable = 0;
  logic        pwrite = 0;
  logic [5:0]  paddr = 0;
  logic [15:0] pwdata = 0;
  logic [15:0] prdata;
  logic        pready;

  logic        rst_n = 0;
  logic        locked;
  logic        lor;
  logic [1:0]  band;
  logic [6:0]  dac_code;
  logic        inj_en;
  logic [1:0]  inj_strength;
  logic        ring_hold;
  logic [1:0]  mux_sel;
  logic [2:0]  strobe_trim;

  logic        ref_clk = 0;
  logic        sd_clk = 0;
  logic        ring_clk = 0;
  logic        mon_clk = 0;
  logic        forced_early = 0;
  logic        model_early = 0;
  logic        closed_loop = 0;
  logic        bbpd_early;

  logic        preset = 1;
  logic [17:0] wrapper_out;

  longint      phase = 0;
  logic        injected = 0;
  int          target = 0;

  // taps held at the injection null, so the tap phase is steady
  logic [6:0]  taps = 7'b1010100;

  // clocks
  always #1786 ref_clk = ~ref_clk;
  always #890  sd_clk  = ~sd_clk;
  always #5000 pclk    = ~pclk;

  initial begin
    #700;
    forever #1786 ring_clk = ~ring_clk;
  end

  // output divided by 8: 5/4 or 7/4 of the reference, low while the output is off
  always begin
    if (mux_sel == 2'b01)
      #1429 mon_clk = ~mon_clk;
    else if (mux_sel == 2'b10)
      #1021 mon_clk = ~mon_clk;
    else begin
      mon_clk = 0;
      #500;
    end
  end

  assign bbpd_early = closed_loop ? model_early : forced_early;

  clkmul_ctrl dut (
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .rst_n, .locked, .lor,
    .band, .dac_code, .inj_en, .inj_strength, .ring_hold, .mux_sel, .strobe_trim,
    .bbpd_early, .taps, .vreg_ready(1'b1),
    .ref_clk, .ring_clk, .sd_clk, .mon_clk
  );

  loop_logic #(
    .BAND     (2),
    .CODE     (1699),
    .SD_STATE (30),
    .GAIN     (0)
  ) wrapper (
    .in  ({ref_clk, sd_clk, 1'b0, preset}),
    .out (wrapper_out)
  );

  // behavioural ring
  // phase is in fractional code units and gains (32 dac_code - target) every
  // ring cycle. Every second cycle the injection removes 30 % of it, so its
  // sign follows the frequency error as in the locked ring.
  always @(posedge sd_clk)
    if (closed_loop) begin
      injected <= !injected;
      if (injected)
        phase <= phase + 32 * longint'(dac_code) - longint'(target)
                 - (3 * (phase + 32 * longint'(dac_code) - longint'(target))) / 10;
      else
        phase <= phase + 32 * longint'(dac_code) - longint'(target);
    end

  always @(posedge ref_clk)
    model_early <= phase > 0;

  task automatic check(input bit condition, input string name);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL %s", name);
    end
  endtask

  task automatic apb_write(input logic [5:0] address, input logic [15:0] data);
    @(posedge pclk);
    #1;
    psel   = 1;
    pwrite = 1;
    paddr  = address;
    pwdata = data;
    @(posedge pclk);
    #1;
    penable = 1;
    @(posedge pclk);
    #1;
    psel    = 0;
    penable = 0;
    pwrite  = 0;
  endtask

  task automatic apb_read(input logic [5:0] address, output logic [15:0] data);
    @(posedge pclk);
    #1;
    psel   = 1;
    pwrite = 0;
    paddr  = address;
    @(posedge pclk);
    #1;
    penable = 1;
    @(posedge pclk);
    data = prdata;
    #1;
    psel    = 0;
    penable = 0;
  endtask

  task automatic wait_ref(input int cycles);
    repeat (cycles) @(posedge ref_clk);
    #1;
  endtask

  task automatic wait_run(input int limit, input string name);
    int cycles;
    cycles = 0;
    while (dut.step != RUN && cycles < limit) begin
      wait_ref(1);
      cycles++;
    end
    check(dut.step == RUN, name);
  endtask

  // 1024 outputs sum to 32 times the 12-bit code, give or take the dither's
  // own wander of a few steps
  task automatic dac_sum(output int sum, output int low, output int high);
    sum  = 0;
    low  = 127;
    high = 0;
    repeat (1024) begin
      @(posedge sd_clk);
      #1;
      sum += int'(dac_code);
      if (int'(dac_code) < low)  low  = int'(dac_code);
      if (int'(dac_code) > high) high = int'(dac_code);
    end
  endtask

  task automatic run_loop(input logic [3:0] gain, output real mean, output int low, output int high);
    longint total;
    apb_write(CTRL, ENABLE | CODE_OVERRIDE | INJ_OFF);
    apb_write(OVERRIDE, 16'h0900);
    apb_write(TRIM, {6'd0, gain, 6'h0c});
    wait_ref(20);
    target      = 2000;
    phase       = 0;
    closed_loop = 1;
    apb_write(CTRL, ENABLE | CODE_OVERRIDE);
    wait_ref(3000);
    total = 0;
    low   = 4095;
    high  = 0;
    repeat (1000) begin
      wait_ref(1);
      total += longint'(dut.code);
      if (int'(dut.code) < low)  low  = int'(dut.code);
      if (int'(dut.code) > high) high = int'(dut.code);
    end
    closed_loop = 0;
    mean = real'(total) / 1000.0;
    $display("closed loop with gain %0d: target %0d, mean %0.2f, range %0d to %0d",
             gain, target, mean, low, high);
  endtask

  logic [15:0] value;
  logic [14:0] previous;
  int          sum;
  int          low;
  int          high;
  real         mean_coarse;
  real         mean_fine;
  int          range_coarse;
  int          range_fine;
  bit          exact;

  initial begin
    // wrapper preset
    #1;
    check(wrapper_out[17:16] == 2'd2 && wrapper_out[15:9] == 7'd53, "wrapper preset at start");
    #20000;
    preset = 0;
    repeat (3) @(posedge sd_clk);
    #1;
    check(wrapper_out[15:9] == 7'd54, "wrapper first dithered code from sd state");
    sum = int'(wrapper_out[15:9]);
    repeat (1023) begin
      @(posedge sd_clk);
      #1;
      sum += int'(wrapper_out[15:9]);
    end
    check(sum >= 32 * 1699 - 8 && sum <= 32 * 1699 + 8, "wrapper dither sum");
    check(wrapper_out[8:0] == {1'b1, 2'd1, 1'b0, 2'b10, 3'd4}, "wrapper static outputs");

    // reset state
    #30000;
    presetn = 1;
    rst_n   = 1;
    wait_ref(8);
    apb_read(CTRL, value);
    check(value == 16'h0000, "CTRL reset");
    apb_read(OVERRIDE, value);
    check(value == 16'h1800, "OVERRIDE reset");
    apb_read(TRIM, value);
    check(value == 16'h008c, "TRIM reset");
    apb_read(STATUS, value);
    check(value == 16'h0000, "STATUS reset");
    apb_read(CODES, value);
    check(value == 16'h1800, "CODES reset");
    apb_read(MON_OUT, value);
    check(value == 16'h0000, "MON_OUT reads zero");
    apb_read(MON_RING, value);
    check(value == 16'h0000, "MON_RING reads zero");
    check(pready == 1'b1, "pready");
    check(band == 2'd1 && dac_code == 7'd64, "default band and code");
    check(mux_sel == 2'b00 && !inj_en && !locked && !lor && !ring_hold, "output held after reset");
    check(strobe_trim == 3'd4 && inj_strength == 2'd1, "trim defaults");

    // register access
    apb_write(OVERRIDE, 16'h36a3);
    apb_read(OVERRIDE, value);
    check(value == 16'h36a3, "OVERRIDE write");
    apb_write(TRIM, 16'h0093);
    apb_read(TRIM, value);
    check(value == 16'h0093, "TRIM write");
    apb_write(STATUS, 16'hffff);
    apb_read(STATUS, value);
    check(value == 16'h0000, "STATUS read only");

    // override with tracking off
    apb_write(CTRL, ENABLE | BAND_OVERRIDE | CODE_OVERRIDE | INJ_OFF);
    wait_run(100, "released with both overrides");
    check(band == 2'd3, "band from OVERRIDE");
    check(dut.code == 12'h6a3, "integrator loaded from OVERRIDE");
    check(!inj_en, "injection off");
    check(mux_sel == 2'b01, "x10 selects the x5 combiner");
    check(!locked, "no lock without tracking");
    check(strobe_trim == 3'd3 && inj_strength == 2'd2, "trim outputs");
    dac_sum(sum, low, high);
    check(sum >= 32 * 'h6a3 - 8 && sum <= 32 * 'h6a3 + 8, "dither sum over 1024 sd_clk cycles");
    check(low >= 52 && high <= 55, "dither within two steps of the code");
    apb_read(CODES, value);
    check(value == 16'h36a3, "CODES live value");
    apb_read(STATUS, value);
    check(value[8:0] == {RUN, 5'd0}, "STATUS running without lock");
    wait_ref(600);
    apb_read(MON_OUT, value);
    check(value >= 16'd319 && value <= 16'd321, "MON_OUT near 320 for x10");
    apb_read(MON_RING, value);
    check(value >= 16'd255 && value <= 16'd257, "MON_RING near 256");

    // tracking, fixed decisions
    // alignment waits for the reference range, two pclk windows from reset
    for (int i = 0; i < 3000 && !dut.range_known; i++)
      wait_ref(1);
    check(dut.range_known, "reference range measured");
    apb_write(TRIM, 16'h00f3);
    apb_write(CTRL, ENABLE | MODE14 | BAND_OVERRIDE | CODE_OVERRIDE);
    forced_early = 1;
    wait_ref(20);
    check(inj_en && mux_sel == 2'b00, "injection at the null, output held while tracking settles");
    wait_run(400, "released after tracking");
    check(inj_en && mux_sel == 2'b10, "x14 with injection");
    check(!locked, "locked follows the release");
    wait_ref(20);
    check(locked, "locked from a steady tap phase");
    apb_read(STATUS, value);
    check(value == {6'd0, 1'b1, RUN, 5'd1}, "STATUS locked, reference above 237 MHz");
    check(inj_strength == 2'd1, "strength lowered above 237 MHz");
    exact = 1;
    repeat (40) begin
      previous = dut.integrator.total;
      wait_ref(1);
      if (dut.integrator.total != previous - 15'd3) exact = 0;
    end
    check(exact, "early steps down by the gain");
    forced_early = 0;
    wait_ref(1);
    exact = 1;
    repeat (40) begin
      previous = dut.integrator.total;
      wait_ref(1);
      if (dut.integrator.total != previous + 15'd3) exact = 0;
    end
    check(exact, "late steps up by the gain");

    // saturation
    apb_write(TRIM, 16'h03c3);
    apb_write(CTRL, 16'h0000);
    wait_ref(10);
    apb_write(CTRL, ENABLE | CODE_OVERRIDE | INJ_OFF);
    apb_write(OVERRIDE, 16'h0003);
    wait_run(1000, "released after the band search");
    wait_ref(10);
    check(dut.code == 12'h003, "reload while injection is off");
    check(band == 2'd0, "band search keeps the first of equal bands");
    forced_early = 1;
    apb_write(CTRL, ENABLE | CODE_OVERRIDE);
    wait_ref(30);
    check(dut.code == 12'h000, "saturates at zero");
    dac_sum(sum, low, high);
    check(low == 0 && high <= 1, "dac code held at the bottom without wrapping");
    apb_write(CTRL, ENABLE | CODE_OVERRIDE | INJ_OFF);
    apb_write(OVERRIDE, 16'h0ffa);
    wait_ref(20);
    forced_early = 0;
    apb_write(CTRL, ENABLE | CODE_OVERRIDE);
    wait_ref(30);
    check(dut.code == 12'hfff, "saturates at full scale");
    dac_sum(sum, low, high);
    check(low >= 126 && high == 127, "dac code clamps at 127");

    // closed loop around the behavioural ring
    run_loop(4'd8, mean_coarse, low, high);
    range_coarse = high - low;
    check(mean_coarse > 1996.0 && mean_coarse < 2004.0, "loop settles with gain 8");
    run_loop(4'd2, mean_fine, low, high);
    range_fine = high - low;
    check(mean_fine > 1998.0 && mean_fine < 2002.0, "loop settles with gain 2");
    check(range_fine <= 12, "limit cycle with gain 2");
    check(range_fine < range_coarse, "limit cycle shrinks with the gain");

    // disable and reset
    apb_write(CTRL, 16'h0000);
    wait_ref(20);
    check(mux_sel == 2'b00 && !inj_en && !locked, "disable holds the output");
    rst_n = 0;
    #1;
    check(dac_code == 7'd64 && band == 2'd1 && mux_sel == 2'b00, "asynchronous reset");
    rst_n = 1;
    wait_ref(4);

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
