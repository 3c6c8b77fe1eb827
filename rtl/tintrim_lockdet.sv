// Lock detector on the running sum of div edges less reference cycles.
// The sum restarts when the loop is released and is never cleared after that, so a small
// frequency error keeps growing until it shows. Lock is declared after 128 cycles in a row
// within +-1, lost when the sum leaves +-2, and lol is also raised 750 cycles (3 us) after
// release without lock. Nothing runs while the loop is open.
module tintrim_lockdet #(
  parameter logic [7:0] LOCK_CYCLES    = 8'd128,
  parameter logic [9:0] TIMEOUT_CYCLES = 10'd750
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [2:0] delta,
  output logic       lock,
  output logic       lol
);

  // Sum the div edges from the second reference cycle after release on: delta lags the div pin by
  // three cycles and the enable by one more. A locked loop then reads 0 and one of +-1.
  localparam logic [1:0] SKIP_CYCLES = 2'd3;

  logic              armed;
  logic [1:0]        skip;
  logic signed [4:0] sum, sum_next;
  logic [7:0]        steady;
  logic [9:0]        waited;
  logic              within_one, beyond_two;

  // saturate at +-15
  logic signed [5:0] raw, sum_wide;

  assign sum_wide = {sum[4], sum};
  assign raw      = sum_wide + $signed({3'd0, delta}) - 6'sd1;
  assign sum_next = raw > 6'sd15 ? 5'sd15 : raw < -6'sd15 ? -5'sd15 : 5'(raw);

  assign within_one = sum_next >= -5'sd1 && sum_next <= 5'sd1;
  assign beyond_two = sum_next < -5'sd2 || sum_next > 5'sd2;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      armed  <= 1'b0;
      skip   <= '0;
      sum    <= '0;
      steady <= '0;
      waited <= '0;
      lock   <= 1'b0;
      lol    <= 1'b0;
    end else if (!enable) begin
      armed  <= 1'b0;
      sum    <= '0;
      steady <= '0;
      waited <= '0;
      lock   <= 1'b0;
      lol    <= 1'b0;
    end else if (!armed) begin
      armed <= 1'b1;
      skip  <= SKIP_CYCLES;
    end else if (skip != '0)
      skip <= skip - 2'd1;
    else begin
      sum <= sum_next;

      if (lock) begin
        if (beyond_two) begin
          lock <= 1'b0;
          lol  <= 1'b1;
        end
      end else if (!lol) begin
        steady <= within_one ? steady + 8'd1 : 8'd0;
        waited <= waited + 10'd1;
        if (within_one && steady == LOCK_CYCLES - 8'd1)
          lock <= 1'b1;
        else if (waited == TIMEOUT_CYCLES - 10'd1)
          lol <= 1'b1;
      end
    end

endmodule
