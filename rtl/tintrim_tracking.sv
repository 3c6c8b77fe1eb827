// Tracking in lock, driven by vwin on C1's top plate.
// vhi (vlo) held for 64 cycles asks for one third of a band faster (slower), at most one step every 250
// cycles (1 us). The gate closes one cycle before either step and opens again GATE_CYCLES after
// it: a faster step overclocks the tile while the loop pulls in, and after either step the loop
// runs fast for a while to win back the phase the pull-in cost. The first check is made when lock
// is first declared after a release, whatever MODE.tracking says, and clk_en waits for it.
module tintrim_tracking #(
  parameter logic [6:0] HOLD_CYCLES    = 7'd64,
  // At ff_cold the ring drifts a third of a band in about 1.4 us on the model's 1.45 C/us ramp,
  // so one step in 2 us fell behind until lock was lost.
  parameter logic [8:0] SPACING_CYCLES = 9'd250,
  // The catch-up after a step shortens the tile period below its floor in steady tracking for
  // up to 450 ns (ss_hot, slower step), so the gate opens 504 ns after the step.
  parameter logic [6:0] GATE_CYCLES    = 7'd125
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       lock,
  input  logic       tracking,
  input  logic       vhi,
  input  logic       vlo,
  input  logic [6:0] ftrim,
  input  logic [1:0] fine,
  output logic       step_faster,
  output logic       step_slower,
  output logic       gate,
  output logic       ready
);

  logic [6:0] high_cycles, low_cycles, gate_cycles;
  logic [8:0] spacing;
  logic       pending, pending_faster, want_faster, want_slower, allowed;

  // the ends are (0, 0) and (127, 2)
  assign want_faster = high_cycles == HOLD_CYCLES && (ftrim != 7'd0 || fine != 2'd0);
  assign want_slower = low_cycles == HOLD_CYCLES && !(ftrim == 7'd127 && fine >= 2'd2);
  assign allowed     = lock && !gate && (!ready || (tracking && spacing == SPACING_CYCLES));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      high_cycles <= '0;
      low_cycles  <= '0;
      gate_cycles <= '0;
      spacing     <= '0;
      pending        <= 1'b0;
      pending_faster <= 1'b0;
      step_faster <= 1'b0;
      step_slower <= 1'b0;
      gate        <= 1'b0;
      ready       <= 1'b0;
    end else if (!enable) begin
      high_cycles <= '0;
      low_cycles  <= '0;
      gate_cycles <= '0;
      spacing     <= SPACING_CYCLES;
      pending        <= 1'b0;
      pending_faster <= 1'b0;
      step_faster <= 1'b0;
      step_slower <= 1'b0;
      gate        <= 1'b0;
      ready       <= 1'b0;
    end else begin
      step_faster <= 1'b0;
      step_slower <= 1'b0;

      // vwin hold counts
      high_cycles <= !vhi ? 7'd0 : high_cycles == HOLD_CYCLES ? high_cycles : high_cycles + 7'd1;
      low_cycles  <= !vlo ? 7'd0 : low_cycles == HOLD_CYCLES ? low_cycles : low_cycles + 7'd1;
      if (spacing != SPACING_CYCLES)
        spacing <= spacing + 9'd1;

      // step one cycle after the gate closes
      if (pending) begin
        pending     <= 1'b0;
        step_faster <= pending_faster;
        step_slower <= !pending_faster;
        gate_cycles <= GATE_CYCLES;
      end else if (gate) begin
        if (gate_cycles == '0)
          gate <= 1'b0;
        else
          gate_cycles <= gate_cycles - 7'd1;
      end

      if (allowed) begin
        ready <= 1'b1;
        if (want_faster) begin
          gate           <= 1'b1;
          pending        <= 1'b1;
          pending_faster <= 1'b1;
          high_cycles    <= '0;
          spacing        <= '0;
        end else if (want_slower) begin
          gate           <= 1'b1;
          pending        <= 1'b1;
          pending_faster <= 1'b0;
          low_cycles     <= '0;
          spacing        <= '0;
        end
      end
    end

endmodule
