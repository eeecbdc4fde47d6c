`timescale 1ps / 1ps

module reset_test;

  logic        pclk = 1'b0;
  logic        presetn = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = 6'd0;
  logic [15:0] pwdata = 16'd0;
  logic [15:0] prdata;
  logic        pready;

  logic        rst_n = 1'b1;
  logic        locked;
  logic        lor;
  logic [1:0]  band;
  logic [6:0]  dac_code;
  logic        inj_en;
  logic [1:0]  inj_strength;
  logic        ring_hold;
  logic [1:0]  mux_sel;
  logic [2:0]  strobe_trim;

  logic        ref_clk = 1'b0;
  logic        ring_clk = 1'b0;
  logic        sd_clk = 1'b0;
  logic        mon_clk = 1'b0;
  logic        running = 1'b0;

  clkmul_ctrl dut (
    .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .rst_n, .locked, .lor,
    .band, .dac_code, .inj_en, .inj_strength, .ring_hold, .mux_sel, .strobe_trim,
    .bbpd_early(1'b0), .taps(7'b0101010), .vreg_ready(1'b1),
    .ref_clk, .ring_clk, .sd_clk, .mon_clk
  );

  // unrelated periods, started only once the resets are asserted
  always #5000 if (running) pclk     = ~pclk;
  always #2000 if (running) ref_clk  = ~ref_clk;
  always #1013 if (running) ring_clk = ~ring_clk;
  always #997  if (running) sd_clk   = ~sd_clk;
  always #577  if (running) mon_clk  = ~mon_clk;

  int unknown = 0;

  function automatic int unknown_bits(input logic [15:0] value, input int width);
    int count;
    count = 0;
    for (int i = 0; i < width; i++)
      if (value[i] === 1'bx || value[i] === 1'bz)
        count++;
    return count;
  endfunction

  task automatic count_outputs(input string when);
    int count;
    count = unknown_bits({15'd0, pready}, 1) + unknown_bits({15'd0, locked}, 1) + unknown_bits({15'd0, lor}, 1)
          + unknown_bits({14'd0, band}, 2) + unknown_bits({9'd0, dac_code}, 7) + unknown_bits({15'd0, inj_en}, 1)
          + unknown_bits({14'd0, inj_strength}, 2) + unknown_bits({15'd0, ring_hold}, 1)
          + unknown_bits({14'd0, mux_sel}, 2) + unknown_bits({13'd0, strobe_trim}, 3)
          + unknown_bits(prdata, 16);
    if (count != 0)
      $display("%0d unknown output bits %s", count, when);
    unknown += count;
  endtask

  task automatic apb_read(input logic [5:0] address);
    @(posedge pclk);
    #1;
    psel   = 1'b1;
    pwrite = 1'b0;
    paddr  = address;
    @(posedge pclk);
    #1;
    penable = 1'b1;
    @(posedge pclk);
    count_outputs($sformatf("reading 0x%02h", address));
    #1;
    psel    = 1'b0;
    penable = 1'b0;
  endtask

  initial begin
    #1000;
    rst_n   = 1'b0;
    presetn = 1'b0;
    #1000;
    count_outputs("in reset with the clocks stopped");
    running = 1'b1;
    #200000;
    count_outputs("in reset with every clock running");

    rst_n   = 1'b1;
    presetn = 1'b1;
    #400000;
    count_outputs("after reset");
    for (int word = 0; word < 16; word++)
      apb_read(6'(4 * word));

    $display("unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
