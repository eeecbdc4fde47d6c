// plain integer parameters, so -G can set them without width warnings
module loop_logic #(
  parameter int BAND         = 1,
  parameter int CODE         = 2048,
  parameter int SD_STATE     = 0,
  parameter int GAIN         = 2,
  parameter int INJ_EN       = 1,
  parameter int INJ_STRENGTH = 1,
  parameter int MUX_SEL      = 2,
  parameter int STROBE_TRIM  = 4
) (
  input  logic [3:0]  in,
  output logic [17:0] out,
  output logic [16:0] probe
);

  localparam logic [11:0] PRESET_CODE = 12'(CODE);
  localparam logic [6:0]  PRESET_DAC  = PRESET_CODE[11:5];

  logic        ref_clk;
  logic        sd_clk;
  logic        bbpd_early;
  logic        preset;
  logic        ref_rst_n;
  logic        sd_rst_n;
  logic [11:0] code;
  logic [11:0] code_sd;
  logic [6:0]  dac_code;

  assign {ref_clk, sd_clk, bbpd_early, preset} = in;

  // preset must be high when the deck starts, because the model only sees
  // the reset edge at its first evaluation when built with --x-initial-edge
  reset_sync ref_reset (.clk(ref_clk), .rst_n(!preset), .rst_n_sync(ref_rst_n));
  reset_sync sd_reset  (.clk(sd_clk),  .rst_n(!preset), .rst_n_sync(sd_rst_n));

  tracking_integrator #(
    .RESET_CODE (PRESET_CODE)
  ) integrator (
    .clk       (ref_clk),
    .rst_n     (ref_rst_n),
    .load      (1'b0),
    .load_code (PRESET_CODE),
    .track     (1'b1),
    .early     (bbpd_early),
    .gain      (4'(GAIN)),
    .code      (code)
  );

  toggle_handshake #(
    .WIDTH      (12),
    .RESET_DATA (PRESET_CODE)
  ) code_crossing (
    .src_clk   (ref_clk),
    .src_rst_n (ref_rst_n),
    .src_data  (code),
    .dst_clk   (sd_clk),
    .dst_rst_n (sd_rst_n),
    .dst_data  (code_sd)
  );

  sigma_delta #(
    .RESET_CODE  (PRESET_DAC),
    .RESET_STATE (5'(SD_STATE))
  ) modulator (
    .clk      (sd_clk),
    .rst_n    (sd_rst_n),
    .code     (code_sd),
    .dac_code (dac_code)
  );

  assign out = {2'(BAND), dac_code, 1'(INJ_EN), 2'(INJ_STRENGTH), 1'b0, 2'(MUX_SEL), 3'(STROBE_TRIM)};

  // reset state and integrator total, observed by decks that check the steps
  // The vlnggen shim tests each bit with an int mask and misreads bits above 30,
  // so the probe has a port of its own. vlnggen orders ports by width class before
  // declaration, and at 17 bits the probe shares the class of out and follows it.
  assign probe = {ref_rst_n, sd_rst_n, integrator.total};

endmodule
