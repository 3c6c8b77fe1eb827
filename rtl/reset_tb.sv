// Reset test: every output, and rdata at every address, must be 0 or 1 after reset
// synthesis translate_off
`timescale 1ns / 1ps

module reset_tb;

  logic       clk, rst_n, div, vhi, vlo, wr, toggling;
  logic [4:0] addr;
  logic [7:0] wdata;

  logic [7:0] rdata;
  logic [6:0] ftrim;
  logic [1:0] fine;
  logic [2:0] kvco, m;
  logic [1:0] vtap, isel;
  logic       hold, cpen, divrstb, clk_en, lock, lol, busy, cal_fail;

  int unknown = 0;

  tintrim_ctrl dut (.*);

  always #2 clk = !clk;

  // div, vhi and vlo on their own, unrelated periods
  always #0.73 if (toggling) div = !div;
  always #5.3  if (toggling) vhi = !vhi;
  always #7.9  if (toggling) vlo = !vlo;

  function automatic int unknown_bits(input logic [26:0] bits);
    int count = 0;
    for (int i = 0; i < 27; i++)
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
        count++;
    return count;
  endfunction

  task automatic check(input string label);
    int earlier = unknown;
    for (int a = 0; a < 32; a++) begin
      addr = 5'(a);
      #0.1;
      unknown += unknown_bits({19'd0, rdata});
    end
    addr = 5'd0;
    unknown += unknown_bits({ftrim, fine, kvco, m, hold, vtap, cpen, isel, divrstb, clk_en,
                             lock, lol, busy, cal_fail});
    if (unknown != earlier)
      $display("%s: %0d unknown bits", label, unknown - earlier);
  endtask

  task automatic reset_and_check(input string label);
    rst_n = 1'b0;
    #1;
    check({label, ", in reset"});
    repeat (4) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (8) @(posedge clk);
    #1;
    check({label, ", after reset"});
  endtask

  initial begin
    {clk, div, vhi, vlo, wr, toggling, addr, wdata} = '0;
    reset_and_check("inputs held");
    toggling = 1'b1;
    reset_and_check("div, vhi and vlo toggling");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
// synthesis translate_on
