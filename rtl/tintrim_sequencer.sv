// Sequencer: owns every control output of the PLL.
// After MODE.enable it calibrates each ratio without a valid stored code (0 to 4 in order), then
// searches and releases the running ratio. A ratio write restarts the search, or waits for the
// end of a calibration; loss of lock does the same when auto-relock is on. While the loop runs,
// the tracking steps move the position 3 FTRIM + fine by one third of a band, all nine bits on one
// edge. Once a loop has run, a search for a ratio with a stored code starts from that code moved
// by as many bands as the running loop had moved from its own calibration.
// Every ratio write outside a calibration starts a search of its own, and SEARCHES counts each.
module tintrim_sequencer #(
  parameter logic [3:0] HOLD_SETTLE = 4'd10,
  parameter int         KVCO_CODES_PER_STEP = 12
) (
  input  logic        clk,
  input  logic        rst_n,

  // registers
  input  logic        enable,
  input  logic        auto_relock,
  input  logic [2:0]  ratio,
  input  logic        ratio_written,
  input  logic [4:0]  valid,
  input  logic [4:0]  failed,
  input  logic [14:0] codes,
  input  logic [34:0] cal_ftrims,
  output logic        search_started,
  output logic        step_applied,
  output logic        cal_store,
  output logic [2:0]  cal_ratio,
  output logic        calibrating,

  // search and gain calibration
  output logic        search_start,
  output logic        gaincal_start,
  output logic        clear,
  output logic        search_calibrate,
  output logic        search_quick,
  output logic [6:0]  search_from,
  input  logic        search_done,
  input  logic [6:0]  search_code,
  input  logic [1:0]  search_fine,
  input  logic [1:0]  search_vtap,
  input  logic        search_run,
  input  logic        gaincal_done,
  input  logic [1:0]  gaincal_vtap,
  input  logic        gaincal_run,

  // lock and tracking
  input  logic        lock,
  input  logic        lol,
  input  logic        step_faster,
  input  logic        step_slower,
  input  logic        gate,
  input  logic        ready,
  output logic        loop_closed,

  // PLL controls
  output logic [6:0]  ftrim,
  output logic [1:0]  fine,
  output logic [2:0]  kvco,
  output logic [2:0]  m,
  output logic        hold,
  output logic [1:0]  vtap,
  output logic        cpen,
  output logic [1:0]  isel,
  output logic        divrstb,
  output logic        clk_en,
  output logic        busy
);

  localparam logic [1:0] TAP_HOLD = 2'b00;

  typedef enum logic [2:0] {IDLE, DISPATCH, SEARCH, CAL, PREPARE, RUN} state_t;
  state_t state;

  logic [2:0] target, first_invalid;
  logic       cal_all, fallback;
  logic [3:0] settle;
  logic [2:0] corrected, run_kvco;
  logic       reopen;
  logic       moved;
  logic signed [8:0] drift, rounded, start_code;

  // KVCO after the search: Kvco goes as 1/C, so each KVCO_CODES_PER_STEP codes below the code the
  // calibration was made at take one KVCO step off, and each as many above add one
  function automatic logic [2:0] corrected_kvco(input logic [2:0] code, input logic [6:0] now,
                                                input logic [6:0] calibrated);
    logic [6:0] offset;
    logic [3:0] steps;
    logic [3:0] sum;
    offset = now >= calibrated ? now - calibrated : calibrated - now;
    steps  = 4'd0;
    for (int i = 1; i <= 7; i++)
      if (offset >= 7'(KVCO_CODES_PER_STEP * i - KVCO_CODES_PER_STEP / 2))
        steps = 4'(i);
    if (now >= calibrated) begin
      sum = {1'b0, code} + steps;
      corrected_kvco = sum > 4'd7 ? 3'd7 : sum[2:0];
    end else
      corrected_kvco = steps > {1'b0, code} ? 3'd0 : code - steps[2:0];
  endfunction

  // Pump current with every segment on, for the KVCO code typical of each ratio (about 4 at
  // N = 16 down to 2 at N = 24): (3 + k)/10 rounded to the nearest of 1, 3/4, 1/2, 1/3
  function automatic logic [1:0] fallback_isel(input logic [2:0] r);
    case (r)
      3'd0, 3'd1: fallback_isel = 2'b01;
      default:    fallback_isel = 2'b10;
    endcase
  endfunction

  // lowest ratio without a stored code
  always_comb begin
    first_invalid = 3'd0;
    for (int r = 4; r >= 0; r--)
      if (!valid[r])
        first_invalid = 3'(r);
  end

  assign fallback  = failed[target];
  assign corrected = corrected_kvco(codes[target * 3 +: 3], search_code, cal_ftrims[target * 7 +: 7]);
  assign run_kvco  = fallback ? 3'd7 : corrected;

  // fast start: the running position rounded to whole bands, less its own calibration's band
  assign rounded    = 9'(ftrim) + 9'(fine >= 2'd2);
  assign start_code = 9'(cal_ftrims[ratio * 7 +: 7]) + drift;
  assign cal_store = state == CAL && gaincal_done;
  assign cal_ratio = target;
  // We also clear on every dispatch. A search that a write restarts may still decide on the
  // dispatch's edge, and its done would then be taken for the new search's.
  assign clear     = state == IDLE || state == DISPATCH;

  // A tracking step due on the edge the loop reopens is dropped, because the search sets FTRIM
  // anyway, and STEPS counts only the steps applied.
  assign reopen       = ratio_written || (lol && auto_relock);
  assign step_applied = enable && state == RUN && !reopen && (step_faster || step_slower);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      target         <= 3'd0;
      cal_all        <= 1'b0;
      calibrating    <= 1'b0;
      settle         <= '0;
      search_start   <= 1'b0;
      search_started <= 1'b0;
      gaincal_start  <= 1'b0;
      search_calibrate <= 1'b0;
      search_quick   <= 1'b0;
      search_from    <= 7'd64;
      moved          <= 1'b0;
      drift          <= '0;
      loop_closed    <= 1'b0;
      ftrim          <= 7'd64;
      fine           <= 2'd0;
      kvco           <= 3'd3;
      m              <= 3'd0;
      vtap           <= TAP_HOLD;
      isel           <= 2'b00;
      divrstb        <= 1'b0;
      clk_en         <= 1'b0;
      busy           <= 1'b0;
    end else begin
      search_start   <= 1'b0;
      search_started <= 1'b0;
      gaincal_start  <= 1'b0;

      if (!enable) begin
        state       <= IDLE;
        cal_all     <= 1'b0;
        calibrating <= 1'b0;
        moved       <= 1'b0;
        loop_closed <= 1'b0;
        vtap        <= TAP_HOLD;
        divrstb     <= 1'b0;
        clk_en      <= 1'b0;
        busy        <= 1'b0;
      end else
        case (state)
          IDLE: begin
            state   <= DISPATCH;
            cal_all <= 1'b1;
            busy    <= 1'b1;
          end

          // pick the next ratio to calibrate, or search the running one
          // A write that arrives here has already set RATIO, so this dispatch serves it. We
          // dispatch once more so that it is counted as a search of its own.
          DISPATCH: begin
            state          <= SEARCH;
            if (ratio_written && !calibrating)
              state <= DISPATCH;
            search_start   <= 1'b1;
            search_started <= 1'b1;
            loop_closed    <= 1'b0;
            divrstb        <= 1'b0;
            vtap           <= TAP_HOLD;
            clk_en         <= 1'b0;
            busy           <= 1'b1;
            search_quick   <= 1'b0;
            if (cal_all && !(&valid)) begin
              target      <= first_invalid;
              m           <= first_invalid;
              calibrating <= 1'b1;
              search_calibrate <= 1'b1;
            end else begin
              target      <= ratio;
              m           <= ratio;
              calibrating <= !valid[ratio];
              search_calibrate <= !valid[ratio];
              search_quick <= moved && valid[ratio];
              search_from  <= start_code < 0 ? 7'd0 : start_code > 127 ? 7'd127 : start_code[6:0];
              cal_all     <= 1'b0;
              isel        <= failed[ratio] ? fallback_isel(ratio) : 2'b00;
            end
          end

          SEARCH: begin
            ftrim   <= search_code;
            fine    <= search_fine;
            vtap    <= search_vtap;
            divrstb <= search_run;
            kvco    <= calibrating ? 3'd7 : run_kvco;
            if (ratio_written && !calibrating)
              state <= DISPATCH;
            else if (search_done) begin
              if (calibrating) begin
                state         <= CAL;
                gaincal_start <= 1'b1;
              end else begin
                state  <= PREPARE;
                settle <= HOLD_SETTLE - 4'd1;
              end
            end
          end

          CAL: begin
            vtap    <= gaincal_vtap;
            divrstb <= gaincal_run;
            if (gaincal_done)
              state <= DISPATCH;
          end

          // hold back at the hold tap, then release on this clock edge; cpen and hold follow on the
          // falling edge
          PREPARE: begin
            vtap <= TAP_HOLD;
            if (ratio_written)
              state <= DISPATCH;
            else if (settle != '0)
              settle <= settle - 4'd1;
            else begin
              state       <= RUN;
              divrstb     <= 1'b1;
              loop_closed <= 1'b1;
              busy        <= 1'b0;
            end
          end

          // A tracking step moves a third faster or slower, carrying into FTRIM at the fine
          // code's ends. The tile clock stops a cycle before the loop opens in DISPATCH.
          RUN: begin
            if (step_applied) begin
              if (step_faster) begin
                if (fine == 2'd0) begin
                  ftrim <= ftrim - 7'd1;
                  fine  <= 2'd2;
                end else
                  fine <= fine - 2'd1;
              end else if (fine >= 2'd2) begin
                ftrim <= ftrim + 7'd1;
                fine  <= 2'd0;
              end else
                fine <= fine + 2'd1;
            end
            if (reopen) begin
              state  <= DISPATCH;
              moved  <= 1'b1;
              drift  <= rounded - 9'(cal_ftrims[target * 7 +: 7]);
              clk_en <= 1'b0;
              busy   <= 1'b1;
            end else
              clk_en <= lock && ready && !gate;
          end

          default:
            state <= IDLE;
        endcase
    end

  // release edge for the pump and hold
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      cpen <= 1'b0;
      hold <= 1'b1;
    end else begin
      cpen <= loop_closed;
      hold <= !loop_closed;
    end

endmodule
