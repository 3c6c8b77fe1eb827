// tintrim controller: band search, gain calibration, lock, tracking and registers.
// Everything runs on the 250 MHz reference except the first stage of the divider edge counter.
// The sequencer holds the loop at the hold tap with the pump off while it searches and calibrates, and
// releases the divider, pump and hold in a fixed order on reference edges.
module tintrim_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       div,
  input  logic       vhi,
  input  logic       vlo,
  input  logic       wr,
  input  logic [4:0] addr,
  input  logic [7:0] wdata,
  output logic [7:0] rdata,
  output logic [6:0] ftrim,
  output logic [1:0] fine,
  output logic [2:0] kvco,
  output logic [2:0] m,
  output logic       hold,
  output logic [1:0] vtap,
  output logic       cpen,
  output logic [1:0] isel,
  output logic       divrstb,
  output logic       clk_en,
  output logic       lock,
  output logic       lol,
  output logic       busy,
  output logic       cal_fail
);

  localparam logic [3:0] FTRIM_SETTLE = 4'd2;
  localparam logic [3:0] HOLD_SETTLE  = 4'd10;

  // reset, asserted asynchronously and released on the reference clock
  logic reset_meta, reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reset_meta <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_meta <= 1'b1;
      reset_n    <= reset_meta;
    end

  // vwin levels
  logic vhi_sync, vlo_sync;

  tintrim_sync vhi_sync_flops (.clk, .rst_n(reset_n), .in(vhi), .out(vhi_sync));
  tintrim_sync vlo_sync_flops (.clk, .rst_n(reset_n), .in(vlo), .out(vlo_sync));

  // divider edges
  // The div-domain flops take the same reset. Its release is not timed to div, but divrstb holds
  // the divider for many cycles after reset, so no div edge comes near it.
  logic [12:0] total;
  logic [2:0]  delta;

  tintrim_divcount divcount (.clk, .rst_n(reset_n), .div, .total, .delta);

  // registers
  logic        ratio_written, enable, auto_relock, tracking;
  logic [2:0]  ratio;
  logic [4:0]  valid, failed;
  logic [14:0] codes;
  logic [34:0] cal_ftrims;
  logic        search_started, step_applied, cal_store, calibrating;
  logic [2:0]  cal_ratio;
  logic [2:0]  gaincal_code;
  logic        gaincal_fail, gaincal_high;
  logic        step_faster, step_slower;

  tintrim_regs regs (
    .clk, .rst_n(reset_n), .wr, .addr, .wdata, .rdata,
    .lock, .lol, .busy, .calibrating, .clk_en, .ftrim, .fine, .kvco,
    .search_started,
    .step_taken  (step_applied),
    .cal_store, .cal_ratio,
    .cal_code    (gaincal_code),
    .cal_fail    (gaincal_fail),
    .cal_high    (gaincal_high),
    .cal_ftrim   (ftrim),
    .ratio, .ratio_written, .enable, .auto_relock, .tracking,
    .valid, .failed, .codes, .cal_ftrims,
    .any_fail    (cal_fail)
  );

  // band search and gain calibration
  logic       search_start, gaincal_start, clear;
  logic       search_done, search_run, search_calibrate, search_quick;
  logic [6:0] search_code, search_from;
  logic [1:0] search_fine, search_vtap;
  logic       gaincal_done, gaincal_run;
  logic [1:0] gaincal_vtap;

  tintrim_search #(.FTRIM_SETTLE(FTRIM_SETTLE), .HOLD_SETTLE(HOLD_SETTLE)) search (
    .clk, .rst_n(reset_n), .clear,
    .start     (search_start),
    .calibrate (search_calibrate),
    .quick     (search_quick),
    .from      (search_from),
    .total,
    .code      (search_code),
    .fine      (search_fine),
    .vtap      (search_vtap),
    .run       (search_run),
    .done      (search_done)
  );

  tintrim_gaincal #(.HOLD_SETTLE(HOLD_SETTLE)) gaincal (
    .clk, .rst_n(reset_n), .clear,
    .start (gaincal_start),
    .total,
    .vtap  (gaincal_vtap),
    .run   (gaincal_run),
    .done  (gaincal_done),
    .code  (gaincal_code),
    .fail  (gaincal_fail),
    .high  (gaincal_high)
  );

  // lock and tracking
  logic loop_closed, gate, ready;

  tintrim_lockdet lockdet (.clk, .rst_n(reset_n), .enable(loop_closed), .delta, .lock, .lol);

  tintrim_tracking track (
    .clk, .rst_n(reset_n),
    .enable (loop_closed),
    .lock, .tracking,
    .vhi    (vhi_sync),
    .vlo    (vlo_sync),
    .ftrim, .fine, .step_faster, .step_slower, .gate, .ready
  );

  // sequencer
  tintrim_sequencer #(.HOLD_SETTLE(HOLD_SETTLE)) sequencer (
    .clk, .rst_n(reset_n),
    .enable, .auto_relock, .ratio, .ratio_written, .valid, .failed, .codes, .cal_ftrims,
    .search_started, .step_applied, .cal_store, .cal_ratio, .calibrating,
    .search_start, .gaincal_start, .clear, .search_calibrate, .search_quick, .search_from,
    .search_done, .search_code, .search_fine, .search_vtap, .search_run,
    .gaincal_done, .gaincal_vtap, .gaincal_run,
    .lock, .lol, .step_faster, .step_slower, .gate, .ready, .loop_closed,
    .ftrim, .fine, .kvco, .m, .hold, .vtap, .cpen, .isel, .divrstb, .clk_en, .busy
  );

endmodule
