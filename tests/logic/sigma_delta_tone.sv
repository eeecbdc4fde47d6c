`timescale 1ps / 1ps

module sigma_delta_tone;

  int          code_value = 2049;
  int          samples = 16384;
  logic        clk = 0;
  logic        rst_n = 0;
  logic [11:0] code;
  logic [6:0]  dac_code;

  // sd_clk at 400 MHz, the slowest ring
  always #1250 clk = ~clk;

  sigma_delta modulator (.clk, .rst_n, .code, .dac_code);

  initial begin
    void'($value$plusargs("code=%d", code_value));
    void'($value$plusargs("samples=%d", samples));
    code = 12'(code_value);
    #3000;
    rst_n = 1;

    // start-up transient
    repeat (1024) @(posedge clk);

    repeat (samples) begin
      @(posedge clk);
      #1;
      $display("%0d", dac_code);
    end
    $finish;
  end

endmodule
