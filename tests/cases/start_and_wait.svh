// Start pulse, then wait up to limit cycles for done; dones counts the done pulses from the first
// to 16 cycles after it, so a held or repeated done shows.
task automatic start_and_wait(input int limit, output bit finished, output int dones);
  int waited;

  @(negedge clk) start = 1'b1;
  @(negedge clk) start = 1'b0;

  waited = 0;
  while (!done && waited < limit) begin
    @(negedge clk);
    waited++;
  end
  finished = done;

  dones = finished;
  if (finished)
    repeat (16) begin
      @(negedge clk);
      if (done) dones++;
    end
endtask
