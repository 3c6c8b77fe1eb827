// Lock detector on the running sum of div edges less reference cycles.
// The edges are counted half a cycle away from the reference edge, so a locked loop sees exactly
// one a cycle and every other count is a slip. The sum starts at the first div edge after release
// and is never cleared after that. Lock is declared after LOCK_CYCLES without a slip, longer than
// the 333 cycles between slips of a ring 0.3 % off, so such a ring is never called locked. Two
// net slips raise lol, before or after lock, which a ring eps off reaches within 2/eps cycles,
// and lol also rises 750 cycles (3 us) after release without lock. Nothing runs while the loop
// is open.
module tintrim_lockdet #(
  parameter logic [8:0] LOCK_CYCLES    = 9'd352,
  parameter logic [9:0] TIMEOUT_CYCLES = 10'd750
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [2:0] delta,
  output logic       lock,
  output logic       lol
);

  logic              started;
  logic signed [3:0] sum;
  logic signed [4:0] sum_next;
  logic [8:0]        steady;
  logic [9:0]        waited;
  logic              slipped, beyond_one;

  assign slipped    = delta != 3'd1;
  assign sum_next   = {sum[3], sum} + $signed({2'd0, delta}) - 5'sd1;
  assign beyond_one = sum_next < -5'sd1 || sum_next > 5'sd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      started <= 1'b0;
      sum     <= '0;
      steady  <= '0;
      waited  <= '0;
      lock    <= 1'b0;
      lol     <= 1'b0;
    end else if (!enable) begin
      started <= 1'b0;
      sum     <= '0;
      steady  <= '0;
      waited  <= '0;
      lock    <= 1'b0;
      lol     <= 1'b0;
    end else if (!lol) begin
      if (!lock)
        waited <= waited + 10'd1;

      // first div edge after release starts the sum
      if (!started)
        started <= delta != 3'd0;
      else begin
        sum    <= beyond_one ? sum : 4'(sum_next);
        steady <= slipped ? 9'd0 : steady == LOCK_CYCLES ? steady : steady + 9'd1;
      end

      if (started && beyond_one) begin
        lock <= 1'b0;
        lol  <= 1'b1;
      end else if (started && !slipped && steady == LOCK_CYCLES - 9'd1)
        lock <= 1'b1;
      else if (!lock && waited == TIMEOUT_CYCLES - 10'd1)
        lol <= 1'b1;
    end

endmodule
