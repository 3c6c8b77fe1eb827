// Gain calibration of one ratio, run in the band the search has just found.
// With every varactor segment on (KVCO 7) we count W = 2048 cycles with the hold at the high tap
// and again at the low tap. The count difference dC is Kvco7/N in units that do not move with the
// supply, because the tap span follows vdd. The code k is the one whose dC (3 + k)/10 is nearest
// the target of 36.04 counts (44 MHz/V at 0.7 V), found by stepping k from 0 to 7.
module tintrim_gaincal #(
  parameter logic [3:0] HOLD_SETTLE = 4'd10
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        start,
  input  logic [12:0] total,
  output logic [1:0]  vtap,
  output logic        run,
  output logic        done,
  output logic [2:0]  code,
  output logic        fail,
  output logic        high
);

  localparam logic [1:0]  TAP_MID  = 2'b00;
  localparam logic [1:0]  TAP_LOW  = 2'b01;
  localparam logic [1:0]  TAP_HIGH = 2'b10;
  localparam logic [11:0] CAL_WINDOW = 12'd2048;

  // 100 times the target: 2048 * 44 MHz/V * 0.1 V / 250 MHz = 36.04 counts
  localparam logic [14:0] TARGET_X100 = 15'd3604;

  // Sane range of dC. Below 18 even KVCO 7 gives under half the target gain; above 140 KVCO 0
  // is already 17 % over it.
  localparam logic signed [13:0] DC_LOW  = 14'sd18;
  localparam logic signed [13:0] DC_HIGH = 14'sd140;

  typedef enum logic [2:0] {IDLE, COUNT_HIGH, COUNT_LOW, CHECK, CHOOSE} state_t;
  state_t state;

  logic        window_start, window_done;
  logic [12:0] count_high, window_count;
  logic [13:0] difference;
  logic [14:0] product, tenfold, error, best_error;
  logic [2:0]  trial;

  tintrim_window window (
    .clk, .rst_n,
    .clear  (clear || start),
    .start  (window_start),
    .settle (HOLD_SETTLE),
    .length (CAL_WINDOW),
    .total,
    .run,
    .done   (window_done),
    .count  (window_count)
  );

  // 10 dC and |10 dC (3 + k) - 3604|, by shifts and adds
  assign tenfold = {difference[11:0], 3'd0} + {1'b0, difference[12:0], 1'b0};
  assign error   = product >= TARGET_X100 ? product - TARGET_X100 : TARGET_X100 - product;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      vtap         <= TAP_MID;
      window_start <= 1'b0;
      count_high   <= '0;
      difference   <= '0;
      product      <= '0;
      best_error   <= '0;
      trial        <= '0;
      code         <= 3'd3;
      fail         <= 1'b0;
      high         <= 1'b0;
      done         <= 1'b0;
    end else begin
      window_start <= 1'b0;
      done         <= 1'b0;

      if (clear) begin
        state <= IDLE;
        vtap  <= TAP_MID;
      end else if (start) begin
        state        <= COUNT_HIGH;
        vtap         <= TAP_HIGH;
        window_start <= 1'b1;
      end else
        case (state)
          COUNT_HIGH:
            if (window_done) begin
              state        <= COUNT_LOW;
              count_high   <= window_count;
              vtap         <= TAP_LOW;
              window_start <= 1'b1;
            end

          COUNT_LOW:
            if (window_done) begin
              state      <= CHECK;
              vtap       <= TAP_MID;
              difference <= {1'b0, count_high} - {1'b0, window_count};
            end

          CHECK:
            if ($signed(difference) < DC_LOW || $signed(difference) > DC_HIGH) begin
              state <= IDLE;
              code  <= 3'd7;
              fail  <= 1'b1;
              high  <= $signed(difference) > DC_HIGH;
              done  <= 1'b1;
            end else begin
              state      <= CHOOSE;
              trial      <= 3'd0;
              product    <= {tenfold[12:0], 2'd0} - tenfold;
              best_error <= 15'h7fff;
            end

          // product = 10 dC (3 + trial)
          CHOOSE: begin
            if (error < best_error) begin
              best_error <= error;
              code       <= trial;
            end
            product <= product + tenfold;
            trial   <= trial + 3'd1;
            if (trial == 3'd7) begin
              state <= IDLE;
              fail  <= 1'b0;
              high  <= 1'b0;
              done  <= 1'b1;
            end
          end

          default: ;
        endcase
    end

endmodule
