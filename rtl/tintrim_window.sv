// One counting window: settle, release the divider for length reference cycles, count its edges
module tintrim_window (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clear,
  input  logic        start,
  input  logic [3:0]  settle,   // cycles from start to the divider release at the pin, at least 2
  input  logic [11:0] length,
  input  logic [12:0] total,
  output logic        run,
  output logic        done,
  output logic [12:0] count
);

  // run reaches divrstb through one more register, and total lags the div pin by three
  // cycles, so the count is read four cycles after run falls
  localparam logic [11:0] DRAIN_CYCLES = 12'd3;

  typedef enum logic [1:0] {IDLE, SETTLE, RUN, DRAIN} state_t;
  state_t state;
  logic [11:0] cycles;
  logic [12:0] base;

  assign count = total - base;
  assign done  = state == DRAIN && cycles == '0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state  <= IDLE;
      cycles <= '0;
      base   <= '0;
      run    <= 1'b0;
    end else if (clear) begin
      state  <= IDLE;
      cycles <= '0;
      run    <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            state  <= SETTLE;
            cycles <= {8'd0, settle} - 12'd2;
          end
        SETTLE:
          if (cycles == '0) begin
            state  <= RUN;
            cycles <= length - 12'd1;
            run    <= 1'b1;
            // the divider is still held, so total is steady here
            base   <= total;
          end else
            cycles <= cycles - 12'd1;
        RUN:
          if (cycles == '0) begin
            state  <= DRAIN;
            cycles <= DRAIN_CYCLES;
            run    <= 1'b0;
          end else
            cycles <= cycles - 12'd1;
        default:
          if (cycles == '0)
            state <= IDLE;
          else
            cycles <= cycles - 12'd1;
      endcase
    end

endmodule
