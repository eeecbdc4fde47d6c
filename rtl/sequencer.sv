module sequencer #(
  parameter logic [1:0]  DEFAULT_BAND = 2'd1,
  parameter logic [11:0] DEFAULT_CODE = 12'h800,
  parameter int          NULL_STATE   = 7,
  parameter int          MODE_TRIES   = 16,
  parameter int          LOCK_TIMEOUT = 2048,
  parameter int          NULL_WAIT    = 256,
  parameter int          NULL_NUDGE   = 16,
  parameter int          NULL_TRIES   = 4,
  parameter int          FINE_LIMIT   = 0,
  parameter int          CAL_LIMIT    = 9
) (
  input  logic               clk,
  input  logic               rst_n,

  input  logic               enable,
  input  logic               mode14,
  input  logic               band_override,
  input  logic               code_override,
  input  logic               inj_off,
  input  logic [1:0]         override_band,
  input  logic [11:0]        override_code,

  input  logic               vreg_ok,
  input  logic               range_known,
  input  logic               thermometer,
  input  logic [3:0]         tap_state,
  input  logic               trip,
  input  logic [11:0]        tracked_code,
  input  logic               locked,

  output logic               measure,
  output logic               measuring,
  input  logic               measured,
  input  logic signed [15:0] error,
  input  logic               precise,

  output logic [1:0]         band,
  output logic [11:0]        code,
  output logic               tracking,
  output logic               inj_en,
  output logic               ring_hold,
  output logic [1:0]         mux_sel,
  output logic               fast_release,
  output logic               running,
  output logic               mode_error,
  output logic               cal_fail,
  output logic [3:0]         step
);

  localparam logic [3:0] OFF     = 4'd0;
  localparam logic [3:0] VREG    = 4'd1;
  localparam logic [3:0] CHECK   = 4'd2;
  localparam logic [3:0] HOLD    = 4'd3;
  localparam logic [3:0] BAND    = 4'd4;
  localparam logic [3:0] CODE    = 4'd5;
  localparam logic [3:0] ALIGN   = 4'd6;
  localparam logic [3:0] TRACK   = 4'd7;
  localparam logic [3:0] RECHECK = 4'd8;
  localparam logic [3:0] RUN     = 4'd9;
  localparam logic [3:0] FAIL    = 4'd10;
  localparam logic [3:0] VERIFY  = 4'd11;

  localparam logic [11:0] BAND_CODE   = 12'h800;
  localparam logic [15:0] HOLD_SETTLE = 16'd4;
  localparam logic [7:0]  LAST_TRY    = 8'(MODE_TRIES - 1);
  localparam logic [3:0]  LAST_NUDGE  = 4'(NULL_TRIES);
  localparam logic [3:0]  NULL_AT     = 4'(NULL_STATE);
  localparam logic [12:0] NUDGE       = 13'(NULL_NUDGE);
  localparam logic [15:0] FINE        = 16'(FINE_LIMIT);
  localparam logic [15:0] CAL         = 16'(CAL_LIMIT);

  logic [7:0]  tries;
  logic [2:0]  snapshot;
  logic        all_thermometer;
  logic [15:0] timer;
  logic [1:0]  band_index;
  logic [1:0]  best_band;
  logic [15:0] best_band_error;
  logic [3:0]  search_bit;
  logic [11:0] search_code;
  logic [11:0] best_code;
  logic [15:0] best_error;
  logic        best_found;
  logic [11:0] null_code;
  logic [3:0]  nudges;
  logic        injecting;

  logic        restart;
  logic        snapshots_pass;
  logic [15:0] magnitude;
  logic        better;
  logic [11:0] kept_code;
  logic [11:0] final_code;
  logic [15:0] final_error;
  logic        final_found;
  logic [12:0] raised;
  logic [12:0] lowered;
  logic [12:0] next_code;
  logic [3:0]  near_bit;
  logic [12:0] near_low;
  logic [11:0] near_base;
  logic [12:0] near_code;
  logic [3:0]  past_null;
  logic [3:0]  from_null;

  phase_distance null_distance (.first(tap_state), .second(NULL_AT), .distance(from_null));

  assign measuring = step == BAND || step == CODE || step == VERIFY;

  // a supply drop, a watchdog trip before release, or a returned reference
  // that the frozen codes no longer fit starts over
  assign restart = (!vreg_ok && step != OFF && step != VREG && step != FAIL)
                || (trip && (step == BAND || step == CODE || step == ALIGN || step == TRACK || step == RECHECK
                             || step == VERIFY))
                || (step == VERIFY && measured && !(precise && magnitude <= CAL));

  assign snapshots_pass = all_thermometer && thermometer;

  // search bookkeeping
  assign magnitude   = error < 16'sd0 ? 16'(-error) : 16'(error);
  assign better      = precise && (!best_found || magnitude < best_error);
  assign kept_code   = error < 16'sd0 ? code : search_code;
  assign final_code  = better ? code : best_code;
  assign final_error = better ? magnitude : best_error;
  assign final_found = best_found || better;
  assign next_code   = {1'b0, kept_code} + (13'd1 << (search_bit - 4'd1));
  assign raised      = {1'b0, null_code} + NUDGE;
  assign lowered     = {1'b0, null_code} - NUDGE;
  assign past_null   = tap_state >= NULL_AT ? tap_state - NULL_AT : tap_state + 4'd14 - NULL_AT;

  // Search after a returned reference, over at least eight fractional LSBs
  // a tap state of the reading on either side of the frozen code. A state is
  // 1.4 to 4.6 LSBs on the ladder slopes of the ring at tt, ss and ff, so the
  // error lies in the range.
  assign near_bit  = magnitude <= 16'd1 ? 4'd3
                   : magnitude <= 16'd2 ? 4'd4
                   : magnitude <= 16'd4 ? 4'd5
                   : magnitude <= 16'd8 ? 4'd6 : 4'd7;
  assign near_low  = {1'b0, code} - (13'd1 << near_bit);
  assign near_base = near_low[12] ? 12'h000 : near_low[11:0];
  assign near_code = {1'b0, error < 16'sd0 ? code : near_base} + (13'd1 << (near_bit - 4'd1));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      step            <= OFF;
      tries           <= 8'd0;
      snapshot        <= 3'd0;
      all_thermometer <= 1'b0;
      timer           <= 16'd0;
      band_index      <= 2'd0;
      best_band       <= 2'd0;
      best_band_error <= 16'd0;
      search_bit      <= 4'd0;
      search_code     <= 12'd0;
      best_code       <= 12'd0;
      best_error      <= 16'd0;
      best_found      <= 1'b0;
      null_code       <= 12'd0;
      nudges          <= 4'd0;
      injecting       <= 1'b0;
      measure         <= 1'b0;
      band            <= DEFAULT_BAND;
      code            <= DEFAULT_CODE;
      tracking        <= 1'b0;
      inj_en          <= 1'b0;
      ring_hold       <= 1'b0;
      mux_sel         <= 2'b00;
      fast_release    <= 1'b0;
      running         <= 1'b0;
      mode_error      <= 1'b0;
      cal_fail        <= 1'b0;
    end else begin
      measure   <= 1'b0;
      ring_hold <= 1'b0;
      running   <= 1'b0;

      if (!enable) begin
        step         <= OFF;
        band         <= DEFAULT_BAND;
        code         <= DEFAULT_CODE;
        tracking     <= 1'b0;
        inj_en       <= 1'b0;
        injecting    <= 1'b0;
        mux_sel      <= 2'b00;
        fast_release <= 1'b0;
        mode_error   <= 1'b0;
        cal_fail     <= 1'b0;
        tries        <= 8'd0;
      end else if (restart) begin
        step         <= VREG;
        tracking     <= 1'b0;
        inj_en       <= 1'b0;
        injecting    <= 1'b0;
        mux_sel      <= 2'b00;
        fast_release <= 1'b0;
      end else begin
        case (step)
          OFF: begin
            step <= VREG;
            band <= band_override ? override_band : DEFAULT_BAND;
            code <= code_override ? override_code : DEFAULT_CODE;
          end

          VREG:
            if (vreg_ok) begin
              step            <= CHECK;
              snapshot        <= 3'd0;
              all_thermometer <= 1'b1;
            end

          // eight snapshots, every one a thermometer code
          CHECK, RECHECK: begin
            if (inj_off && injecting) begin
              injecting <= 1'b0;
              inj_en    <= 1'b0;
              tracking  <= 1'b0;
              code      <= tracked_code;
            end
            snapshot        <= snapshot + 3'd1;
            all_thermometer <= all_thermometer && thermometer;
            if (snapshot == 3'd7) begin
              if (snapshots_pass && step == RECHECK) begin
                step    <= RUN;
                running <= 1'b1;
                mux_sel <= mode14 ? 2'b10 : 2'b01;
              end else if (snapshots_pass) begin
                fast_release <= 1'b1;
                if (band_override) begin
                  band <= override_band;
                  step <= CODE;
                  if (code_override) begin
                    code <= override_code;
                  end else begin
                    search_bit  <= 4'd11;
                    search_code <= 12'd0;
                    best_found  <= 1'b0;
                    code        <= 12'h800;
                    measure     <= 1'b1;
                  end
                end else begin
                  step       <= BAND;
                  band_index <= 2'd0;
                  band       <= 2'd0;
                  code       <= BAND_CODE;
                  measure    <= 1'b1;
                end
              end else if (tries == LAST_TRY) begin
                step         <= FAIL;
                mode_error   <= 1'b1;
                fast_release <= 1'b0;
                tracking     <= 1'b0;
                inj_en       <= 1'b0;
                injecting    <= 1'b0;
              end else begin
                step         <= HOLD;
                tries        <= tries + 8'd1;
                ring_hold    <= 1'b1;
                timer        <= HOLD_SETTLE;
                fast_release <= 1'b0;
                tracking     <= 1'b0;
                inj_en       <= 1'b0;
                injecting    <= 1'b0;
              end
            end
          end

          // ring_hold for one reference period, then a few for the sampler
          HOLD:
            if (timer == 16'd0) begin
              step            <= CHECK;
              snapshot        <= 3'd0;
              all_thermometer <= 1'b1;
            end else begin
              timer <= timer - 16'd1;
            end

          // From the fastest band down at mid code, keeping the one nearest
          // the target. The search ends at the first band below the target,
          // since a slower one is further off and would run the ring far
          // below a fast reference.
          BAND:
            if (measured) begin
              if (band_index == 2'd0 || magnitude < best_band_error) begin
                best_band       <= band_index;
                best_band_error <= magnitude;
              end
              if (band_index == 2'd3 || error < 16'sd0) begin
                step <= CODE;
                band <= (magnitude < best_band_error) ? band_index : best_band;
                if (code_override) begin
                  code <= override_code;
                end else begin
                  search_bit  <= 4'd11;
                  search_code <= 12'd0;
                  best_found  <= 1'b0;
                  code        <= 12'h800;
                  measure     <= 1'b1;
                end
              end else begin
                band_index <= band_index + 2'd1;
                band       <= band_index + 2'd1;
                measure    <= 1'b1;
              end
            end

          // binary search through the ladder bits and on through the fraction
          CODE:
            if (code_override) begin
              if (!inj_off) begin
                step      <= ALIGN;
                null_code <= code;
                nudges    <= 4'd0;
                timer     <= 16'd0;
              end else begin
                step            <= RECHECK;
                snapshot        <= 3'd0;
                all_thermometer <= 1'b1;
              end
            end else if (measured) begin
              if (better) begin
                best_code  <= code;
                best_error <= magnitude;
                best_found <= 1'b1;
              end
              if (search_bit == 4'd0 || (precise && magnitude <= FINE)) begin
                if (!final_found || final_error > CAL) begin
                  step         <= FAIL;
                  cal_fail     <= 1'b1;
                  fast_release <= 1'b0;
                end else if (!inj_off) begin
                  step      <= ALIGN;
                  code      <= final_code;
                  null_code <= final_code;
                  nudges    <= 4'd0;
                  timer     <= 16'd0;
                end else begin
                  step            <= RECHECK;
                  code            <= final_code;
                  snapshot        <= 3'd0;
                  all_thermometer <= 1'b1;
                end
              end else begin
                search_bit  <= search_bit - 4'd1;
                search_code <= kept_code;
                code        <= next_code[12] ? 12'hfff : next_code[11:0];
                measure     <= 1'b1;
              end
            end

          // Injection starts only near the null, so it cannot cut a pulse
          // that starts a higher mode. A ring on frequency would never drift
          // there, so the code is offset by NULL_NUDGE fractional steps to
          // take the short way round, and the offset goes as injection starts.
          ALIGN:
            if (inj_off) begin
              step            <= RECHECK;
              code            <= null_code;
              snapshot        <= 3'd0;
              all_thermometer <= 1'b1;
            end else if (!range_known) begin
              // no injection until the reference range has set the strength
              timer <= 16'd0;
            end else if (thermometer && from_null <= 4'd2) begin
              step      <= TRACK;
              code      <= null_code;
              inj_en    <= 1'b1;
              injecting <= 1'b1;
              timer     <= 16'(LOCK_TIMEOUT - 1);
            end else if (timer == 16'd0) begin
              if (nudges == LAST_NUDGE) begin
                step         <= FAIL;
                cal_fail     <= 1'b1;
                fast_release <= 1'b0;
              end else begin
                nudges <= nudges + 4'd1;
                timer  <= 16'(NULL_WAIT - 1);
                if (past_null <= 4'd7)
                  code <= lowered[12] ? 12'h000 : lowered[11:0];
                else
                  code <= raised[12] ? 12'hfff : raised[11:0];
              end
            end else begin
              timer <= timer - 16'd1;
            end

          TRACK: begin
            tracking <= !inj_off;
            if (inj_off) begin
              step            <= RECHECK;
              inj_en          <= 1'b0;
              injecting       <= 1'b0;
              code            <= tracked_code;
              snapshot        <= 3'd0;
              all_thermometer <= 1'b1;
            end else if (locked) begin
              step            <= RECHECK;
              snapshot        <= 3'd0;
              all_thermometer <= 1'b1;
            end else if (timer == 16'd0) begin
              step         <= FAIL;
              cal_fail     <= 1'b1;
              fast_release <= 1'b0;
            end else begin
              timer <= timer - 16'd1;
            end
          end

          // The reference may come back at another frequency, so a trip
          // holds the output and measures the ring on its frozen codes.
          RUN: begin
            mux_sel <= mode14 ? 2'b10 : 2'b01;
            running <= 1'b1;
            if (trip) begin
              step      <= VERIFY;
              mux_sel   <= 2'b00;
              running   <= 1'b0;
              tracking  <= 1'b0;
              inj_en    <= 1'b0;
              injecting <= 1'b0;
              measure   <= 1'b1;
              if (injecting)
                code <= tracked_code;
            end else if (injecting && inj_off) begin
              injecting <= 1'b0;
              inj_en    <= 1'b0;
              tracking  <= 1'b0;
              code      <= tracked_code;
            end else if (!injecting && !inj_off) begin
              step      <= ALIGN;
              mux_sel   <= 2'b00;
              running   <= 1'b0;
              null_code <= code;
              nudges    <= 4'd0;
              timer     <= 16'd0;
            end else if (!injecting && code_override) begin
              code <= override_code;
            end
          end

          // Within the calibration limit, injection would have to hold up to
          // 0.5 % of frequency error until tracking caught up, so a code that
          // does not read on target is searched again close by first.
          VERIFY:
            if (measured) begin
              if (magnitude <= FINE || code_override) begin
                step      <= ALIGN;
                null_code <= code;
                nudges    <= 4'd0;
                timer     <= 16'd0;
              end else begin
                step        <= CODE;
                search_bit  <= near_bit - 4'd1;
                search_code <= error < 16'sd0 ? code : near_base;
                code        <= near_code[12] ? 12'hfff : near_code[11:0];
                best_code   <= code;
                best_error  <= magnitude;
                best_found  <= 1'b1;
                measure     <= 1'b1;
              end
            end

          FAIL: begin
            tracking  <= 1'b0;
            inj_en    <= 1'b0;
            injecting <= 1'b0;
            mux_sel   <= 2'b00;
          end

          default: step <= OFF;
        endcase
      end
    end

endmodule
