// Band search of FTRIM and the fine bank, with the hold on and the pump off.
// A binary search sets the seven bits from the MSB down; each trial releases the divider on a
// reference edge and calls the ring fast when it gives at least W div edges in W cycles. One-band
// steps at W = 32 then walk to the flip, band k fast and k + 1 slow at the hold (tap 00). With a
// start code (quick) the binary search is skipped and the steps walk from there, falling back to
// the binary search when four steps find no flip. Two decisions of 64 cycles at the fine tap (11),
// half a fine step above the hold, then keep the slowest of the positions 3k to 3k + 3 that still
// reads fast there, which is the one nearest the target at the hold. A calibration search stops
// at band k.
module tintrim_search #(
  parameter logic [3:0] FTRIM_SETTLE = 4'd2,
  parameter logic [3:0] HOLD_SETTLE  = 4'd10
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        start,
  input  logic        calibrate,
  input  logic        quick,
  input  logic [6:0]  from,
  input  logic [12:0] total,
  output logic [6:0]  code,
  output logic [1:0]  fine,
  output logic [1:0]  vtap,
  output logic        run,
  output logic        done
);

  localparam logic [1:0]  TAP_HOLD    = 2'b00;
  localparam logic [1:0]  TAP_FINE    = 2'b11;
  localparam logic [11:0] STEP_WINDOW = 12'd32;
  localparam logic [11:0] FINE_WINDOW = 12'd64;
  localparam logic [2:0]  QUICK_STEPS = 3'd4;

  // binary search windows, reference cycles, MSB first
  function automatic logic [11:0] search_window(input logic [2:0] bit_index);
    case (bit_index)
      3'd6:    search_window = 12'd16;
      3'd5:    search_window = 12'd16;
      3'd4:    search_window = 12'd16;
      3'd3:    search_window = 12'd16;
      3'd2:    search_window = 12'd16;
      3'd1:    search_window = 12'd32;
      default: search_window = 12'd32;
    endcase
  endfunction

  typedef enum logic [2:0] {IDLE, BINARY, QUICK, STEP_UP, STEP_DOWN, FINE_FIRST, FINE_SECOND} state_t;
  state_t state;

  logic [6:0]  base;
  logic [2:0]  bit_index;
  logic        neighbour_fast;
  logic        walking;
  logic [2:0]  steps;
  logic        searching_fine;
  logic        window_start;
  logic [3:0]  window_settle;
  logic [11:0] window_length;
  logic        window_done, window_fast;
  logic [12:0] window_count;
  logic [6:0]  base_next;

  tintrim_window window (
    .clk, .rst_n,
    .clear  (clear || start),
    .start  (window_start),
    .settle (window_settle),
    .length (window_length),
    .total,
    .run,
    .done   (window_done),
    .count  (window_count)
  );

  assign window_fast = window_count >= {1'b0, window_length};
  assign base_next   = window_fast ? code : base;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= IDLE;
      code           <= 7'd64;
      fine           <= 2'd0;
      base           <= '0;
      bit_index      <= '0;
      neighbour_fast <= 1'b0;
      walking        <= 1'b0;
      steps          <= '0;
      searching_fine <= 1'b0;
      vtap           <= TAP_HOLD;
      window_start   <= 1'b0;
      window_settle  <= HOLD_SETTLE;
      window_length  <= STEP_WINDOW;
      done           <= 1'b0;
    end else begin
      window_start <= 1'b0;
      done         <= 1'b0;

      if (clear) begin
        state <= IDLE;
        vtap  <= TAP_HOLD;
      end else if (start) begin
        // first trial after the hold has settled: the start code, or mid-scale
        state          <= BINARY;
        if (quick)
          state <= QUICK;
        code           <= quick ? from : 7'd64;
        fine           <= 2'd0;
        base           <= '0;
        bit_index      <= 3'd6;
        walking        <= quick;
        steps          <= '0;
        searching_fine <= !calibrate;
        vtap           <= TAP_HOLD;
        window_start   <= 1'b1;
        window_settle  <= HOLD_SETTLE;
        window_length  <= quick ? STEP_WINDOW : search_window(3'd6);
      end else if (window_done) begin
        window_start  <= 1'b1;
        window_settle <= FTRIM_SETTLE;
        window_length <= STEP_WINDOW;

        case (state)
          // The bit 1 trial is a neighbour of the bit 0 trial, so half the time the flip is
          // already known and no step is needed.
          BINARY:
            if (bit_index != 3'd0) begin
              base          <= base_next;
              code          <= base_next | (7'd1 << (bit_index - 3'd1));
              bit_index     <= bit_index - 3'd1;
              window_length <= search_window(bit_index - 3'd1);
              if (bit_index == 3'd1)
                neighbour_fast <= window_fast;
            end else if (window_fast) begin
              if (!neighbour_fast)
                flip(code);
              else if (code == 7'd127)
                slowest();
              else begin
                state <= STEP_UP;
                code  <= code + 7'd1;
              end
            end else begin
              if (neighbour_fast)
                flip(code - 7'd1);
              else if (code == 7'd0)
                finish();
              else begin
                state <= STEP_DOWN;
                code  <= code - 7'd1;
              end
            end

          QUICK:
            if (window_fast) begin
              if (code == 7'd127)
                slowest();
              else begin
                state <= STEP_UP;
                code  <= code + 7'd1;
                steps <= 3'd1;
              end
            end else if (code == 7'd0)
              finish();
            else begin
              state <= STEP_DOWN;
              code  <= code - 7'd1;
              steps <= 3'd1;
            end

          STEP_UP:
            if (!window_fast)
              flip(code - 7'd1);
            else if (code == 7'd127)
              slowest();
            else if (walking && steps == QUICK_STEPS)
              binary();
            else begin
              code  <= code + 7'd1;
              steps <= steps + 3'd1;
            end

          STEP_DOWN:
            if (window_fast)
              flip(code);
            else if (code == 7'd0)
              finish();
            else if (walking && steps == QUICK_STEPS)
              binary();
            else begin
              code  <= code - 7'd1;
              steps <= steps + 3'd1;
            end

          // (k, 2) read; (k + 1, 0) next when it was fast, else (k, 1)
          FINE_FIRST: begin
            state         <= FINE_SECOND;
            window_length <= FINE_WINDOW;
            if (window_fast) begin
              code <= code + 7'd1;
              fine <= 2'd0;
            end else
              fine <= 2'd1;
          end

          // keep the position read if it was fast, else the one below it
          FINE_SECOND: begin
            if (!window_fast) begin
              if (fine == 2'd0) begin
                code <= code - 7'd1;
                fine <= 2'd2;
              end else
                fine <= 2'd0;
            end
            finish();
          end

          default:
            window_start <= 1'b0;
        endcase
      end
    end

  // band k is fast at the hold and k + 1 slow
  task automatic flip(input logic [6:0] fast_code);
    code <= fast_code;
    if (searching_fine) begin
      state         <= FINE_FIRST;
      fine          <= 2'd2;
      vtap          <= TAP_FINE;
      window_settle <= HOLD_SETTLE;
      window_length <= FINE_WINDOW;
    end else
      finish();
  endtask

  // even the slowest band is fast
  task automatic slowest();
    if (searching_fine)
      fine <= 2'd2;
    finish();
  endtask

  // four steps from the start code found no flip
  task automatic binary();
    state         <= BINARY;
    code          <= 7'd64;
    base          <= '0;
    bit_index     <= 3'd6;
    walking       <= 1'b0;
    window_length <= search_window(3'd6);
  endtask

  task automatic finish();
    state        <= IDLE;
    vtap         <= TAP_HOLD;
    window_start <= 1'b0;
    done         <= 1'b1;
  endtask

endmodule
