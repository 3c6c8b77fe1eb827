// Band search of FTRIM, with the hold on and the pump off.
// A binary search sets the seven bits from the MSB down; each trial releases the divider on a
// reference edge and calls the ring fast when it gives at least W div edges in W cycles. One-band
// steps at W = 32 then walk to the code where that decision flips. Of the two bands there we keep
// the slower if it reaches the target at the high tap, else the faster. When the faster is still
// fast at the low tap too, it will lock below that tap, where the ring's gain is highest, so we
// ask for one varactor segment fewer (fewer).
module tintrim_search #(
  parameter logic [3:0] FTRIM_SETTLE = 4'd2,
  parameter logic [3:0] HOLD_SETTLE  = 4'd10
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        start,
  input  logic [12:0] total,
  output logic [6:0]  code,
  output logic [1:0]  vtap,
  output logic        run,
  output logic        done,
  output logic        fewer
);

  localparam logic [1:0]  TAP_MID     = 2'b00;
  localparam logic [1:0]  TAP_LOW     = 2'b01;
  localparam logic [1:0]  TAP_HIGH    = 2'b10;
  localparam logic [11:0] STEP_WINDOW = 12'd32;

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

  typedef enum logic [2:0] {IDLE, BINARY, STEP_UP, STEP_DOWN, CHECK_HIGH, CHECK_LOW} state_t;
  state_t state;

  logic [6:0]  base;
  logic [2:0]  bit_index;
  logic        neighbour_fast;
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
      base           <= '0;
      bit_index      <= '0;
      neighbour_fast <= 1'b0;
      vtap           <= TAP_MID;
      window_start   <= 1'b0;
      window_settle  <= HOLD_SETTLE;
      window_length  <= STEP_WINDOW;
      done           <= 1'b0;
      fewer          <= 1'b0;
    end else begin
      window_start <= 1'b0;
      done         <= 1'b0;

      if (clear) begin
        state <= IDLE;
        vtap  <= TAP_MID;
        fewer <= 1'b0;
      end else if (start) begin
        // first trial at mid-scale, after the hold has settled
        state         <= BINARY;
        code          <= 7'd64;
        base          <= '0;
        bit_index     <= 3'd6;
        vtap          <= TAP_MID;
        fewer         <= 1'b0;
        window_start  <= 1'b1;
        window_settle <= HOLD_SETTLE;
        window_length <= search_window(3'd6);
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
              if (!neighbour_fast) begin
                state         <= CHECK_HIGH;
                code          <= code + 7'd1;
                vtap          <= TAP_HIGH;
                window_settle <= HOLD_SETTLE;
              end else if (code == 7'd127)
                finish();
              else begin
                state <= STEP_UP;
                code  <= code + 7'd1;
              end
            end else begin
              if (neighbour_fast) begin
                state         <= CHECK_HIGH;
                vtap          <= TAP_HIGH;
                window_settle <= HOLD_SETTLE;
              end else if (code == 7'd0)
                finish();
              else begin
                state <= STEP_DOWN;
                code  <= code - 7'd1;
              end
            end

          STEP_UP:
            if (!window_fast) begin
              state         <= CHECK_HIGH;
              vtap          <= TAP_HIGH;
              window_settle <= HOLD_SETTLE;
            end else if (code == 7'd127)
              finish();
            else
              code <= code + 7'd1;

          STEP_DOWN:
            if (window_fast) begin
              state         <= CHECK_HIGH;
              code          <= code + 7'd1;
              vtap          <= TAP_HIGH;
              window_settle <= HOLD_SETTLE;
            end else if (code == 7'd0)
              finish();
            else
              code <= code - 7'd1;

          // slower band at the high tap
          CHECK_HIGH:
            if (window_fast)
              finish();
            else begin
              state         <= CHECK_LOW;
              code          <= code - 7'd1;
              vtap          <= TAP_LOW;
              window_settle <= HOLD_SETTLE;
            end

          // The faster band is kept either way. Above the high tap the ring barely tunes, and at
          // KVCO 0 the slower band may never reach the target at all.
          default: begin
            fewer <= window_fast;
            finish();
          end
        endcase
      end
    end

  task automatic finish();
    state        <= IDLE;
    vtap         <= TAP_MID;
    window_start <= 1'b0;
    done         <= 1'b1;
  endtask

endmodule
