module apb_registers #(
  parameter logic [1:0]  RESET_BAND = 2'd1,
  parameter logic [11:0] RESET_CODE = 12'h800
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

  output logic [4:0]  ctrl,
  output logic [13:0] override,
  output logic [10:0] trim,

  input  logic [9:0]  status,
  input  logic [13:0] codes,
  input  logic [15:0] mon_out,
  input  logic [15:0] mon_ring
);

  localparam logic [3:0] CTRL     = 4'h0;
  localparam logic [3:0] OVERRIDE = 4'h1;
  localparam logic [3:0] TRIM     = 4'h2;
  localparam logic [3:0] STATUS   = 4'h3;
  localparam logic [3:0] CODES    = 4'h4;
  localparam logic [3:0] MON_OUT  = 4'h5;
  localparam logic [3:0] MON_RING = 4'h6;

  logic [3:0] word;
  logic       write;

  assign word   = paddr[5:2];
  assign write  = psel && penable && pwrite;
  assign pready = 1'b1;

  // writes
  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      ctrl     <= 5'd0;
      override <= {RESET_BAND, RESET_CODE};
      trim     <= {1'b0, 4'd2, 1'b0, 2'd1, 3'd4};
    end else if (write) begin
      case (word)
        CTRL:     ctrl     <= pwdata[4:0];
        OVERRIDE: override <= pwdata[13:0];
        TRIM:     trim     <= pwdata[10:0];
        default:  ;
      endcase
    end

  // reads
  always_comb begin
    prdata = 16'd0;
    if (psel && !pwrite)
      case (word)
        CTRL:     prdata = {11'd0, ctrl};
        OVERRIDE: prdata = {2'd0, override};
        TRIM:     prdata = {5'd0, trim};
        STATUS:   prdata = {6'd0, status};
        CODES:    prdata = {2'd0, codes};
        MON_OUT:  prdata = mon_out;
        MON_RING: prdata = mon_ring;
        default:  prdata = 16'd0;
      endcase
  end

endmodule
