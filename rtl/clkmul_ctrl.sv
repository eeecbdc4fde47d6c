module clkmul_ctrl #(
  parameter logic [1:0]  DEFAULT_BAND = 2'd1,
  parameter logic [11:0] DEFAULT_CODE = 12'h800
) (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  output logic        pready,

  input  logic        rst_n,
  output logic        locked,
  output logic        lor,

  output logic [1:0]  band,
  output logic [6:0]  dac_code,
  output logic        inj_en,
  output logic [1:0]  inj_strength,
  output logic        ring_hold,
  output logic [1:0]  mux_sel,
  output logic [2:0]  strobe_trim,

  input  logic        bbpd_early,
  input  logic [6:0]  taps,
  input  logic        vreg_ready,
  input  logic        ref_clk,
  input  logic        ring_clk,
  input  logic        sd_clk,
  input  logic        mon_clk
);

  localparam logic [28:0] RESET_CONFIG = {4'd2, 1'b0, 2'd1, 3'd4, DEFAULT_BAND, DEFAULT_CODE, 5'd0};

  logic [4:0]  ctrl;
  logic [13:0] override;
  logic [9:0]  trim;
  logic [28:0] config_ref;
  logic [13:0] codes_pclk;
  logic        locked_pclk;

  logic        ref_rst_n;
  logic        sd_rst_n;

  logic        enable;
  logic        mode14;
  logic        band_override;
  logic        code_override;
  logic        inj_off;
  logic [1:0]  override_band;
  logic [11:0] override_code;
  logic [2:0]  trim_strobe;
  logic [1:0]  trim_strength;
  logic        ref_high;
  logic [3:0]  gain;

  logic        tracking;
  logic [11:0] code;
  logic [11:0] code_sd;

  // registers
  apb_registers #(
    .RESET_BAND (DEFAULT_BAND),
    .RESET_CODE (DEFAULT_CODE)
  ) registers (
    .pclk     (pclk),
    .presetn  (presetn),
    .psel     (psel),
    .penable  (penable),
    .pwrite   (pwrite),
    .paddr    (paddr),
    .pwdata   (pwdata),
    .prdata   (prdata),
    .pready   (pready),
    .ctrl     (ctrl),
    .override (override),
    .trim     (trim),
    .status   ({4'd0, 1'b0, 1'b0, 1'b0, 1'b0, locked_pclk}),
    .codes    (codes_pclk),
    .mon_out  (16'd0),
    .mon_ring (16'd0)
  );

  // resets
  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(ref_rst_n));
  reset_sync sd_reset  (.clk(sd_clk),  .rst_n(rst_n), .rst_n_sync(sd_rst_n));

  // crossings
  toggle_handshake #(
    .WIDTH      (29),
    .RESET_DATA (RESET_CONFIG)
  ) config_crossing (
    .src_clk   (pclk),
    .src_rst_n (presetn),
    .src_data  ({trim, override, ctrl}),
    .dst_clk   (ref_clk),
    .dst_rst_n (ref_rst_n),
    .dst_data  (config_ref)
  );

  toggle_handshake #(
    .WIDTH      (14),
    .RESET_DATA ({DEFAULT_BAND, DEFAULT_CODE})
  ) codes_crossing (
    .src_clk   (ref_clk),
    .src_rst_n (ref_rst_n),
    .src_data  ({band, code}),
    .dst_clk   (pclk),
    .dst_rst_n (presetn),
    .dst_data  (codes_pclk)
  );

  bit_sync locked_sync (.clk(pclk), .rst_n(presetn), .d(locked), .q(locked_pclk));

  toggle_handshake #(
    .WIDTH      (12),
    .RESET_DATA (DEFAULT_CODE)
  ) code_crossing (
    .src_clk   (ref_clk),
    .src_rst_n (ref_rst_n),
    .src_data  (code),
    .dst_clk   (sd_clk),
    .dst_rst_n (sd_rst_n),
    .dst_data  (code_sd)
  );

  // configuration fields
  assign gain          = config_ref[28:25];
  assign ref_high      = config_ref[24];
  assign trim_strength = config_ref[23:22];
  assign trim_strobe   = config_ref[21:19];
  assign override_band = config_ref[18:17];
  assign override_code = config_ref[16:5];
  assign inj_off       = config_ref[4];
  assign code_override = config_ref[3];
  assign band_override = config_ref[2];
  assign mode14        = config_ref[1];
  assign enable        = config_ref[0];

  // tracking loop
  assign tracking = enable && !inj_off;

  tracking_integrator #(
    .RESET_CODE (DEFAULT_CODE)
  ) integrator (
    .clk       (ref_clk),
    .rst_n     (ref_rst_n),
    .load      (!tracking),
    .load_code (code_override ? override_code : DEFAULT_CODE),
    .track     (tracking),
    .early     (bbpd_early),
    .gain      (gain),
    .code      (code)
  );

  sigma_delta #(
    .RESET_CODE (DEFAULT_CODE[11:5])
  ) modulator (
    .clk      (sd_clk),
    .rst_n    (sd_rst_n),
    .code     (code_sd),
    .dac_code (dac_code)
  );

  // core controls
  // the sequencer, mode check and calibration are not in this build, so the
  // output release and locked follow the enable bit directly
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      band         <= DEFAULT_BAND;
      inj_en       <= 1'b0;
      inj_strength <= 2'd1;
      mux_sel      <= 2'b00;
      strobe_trim  <= 3'd4;
      locked       <= 1'b0;
    end else begin
      band         <= band_override ? override_band : DEFAULT_BAND;
      inj_en       <= tracking;
      inj_strength <= (ref_high && trim_strength != 2'd0) ? trim_strength - 2'd1 : trim_strength;
      mux_sel      <= !enable ? 2'b00 : mode14 ? 2'b10 : 2'b01;
      strobe_trim  <= trim_strobe;
      locked       <= enable;
    end

  assign ring_hold = 1'b0;
  assign lor       = 1'b0;

endmodule
