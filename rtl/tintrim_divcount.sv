// Divider edge counter, carried into the reference domain in Gray code
module tintrim_divcount (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        div,
  output logic [12:0] total,
  output logic [2:0]  delta
);

  // div domain
  // The counter only has to outrun three div edges a reference cycle (725 MHz at N = 16 on the
  // fastest band), so four Gray bits are enough; the reference side keeps the wide sum.
  logic [3:0] div_count, div_next, div_gray;

  assign div_next = div_count + 4'd1;

  always_ff @(posedge div or negedge rst_n)
    if (!rst_n) begin
      div_count <= '0;
      div_gray  <= '0;
    end else begin
      div_count <= div_next;
      div_gray  <= div_next ^ (div_next >> 1);
    end

  // reference domain, rising-edge samples for the search and calibration counts
  // Only one Gray bit moves per div edge, so a sample caught during a change reads either the
  // old or the new count and never a third value.
  logic [3:0] gray_meta, gray_sync, count_now, count_prev, step;

  assign count_now = gray_sync ^ (gray_sync >> 1) ^ (gray_sync >> 2) ^ (gray_sync >> 3);

  assign step = count_now - count_prev;

  // total after edge X holds the div edges before edge X - 2
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta  <= '0;
      gray_sync  <= '0;
      count_prev <= '0;
      total      <= '0;
    end else begin
      gray_meta  <= div_gray;
      gray_sync  <= gray_meta;
      count_prev <= count_now;
      total      <= total + {9'd0, step};
    end

  // falling-edge samples for the lock detector
  // In lock the div edges sit on the rising reference edges, where a sample reads either count.
  // Taken half a cycle away, a locked loop reads exactly one edge a cycle, so any other count is
  // a real slip.
  logic [3:0] gray_fall, gray_fall_sync, half_now, half_prev;
  logic [2:0] half_step;

  assign half_now  = gray_fall_sync ^ (gray_fall_sync >> 1) ^ (gray_fall_sync >> 2) ^ (gray_fall_sync >> 3);
  assign half_step = 3'(half_now - half_prev);

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      gray_fall <= '0;
    else
      gray_fall <= div_gray;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gray_fall_sync <= '0;
      half_prev      <= '0;
      delta          <= '0;
    end else begin
      gray_fall_sync <= gray_fall;
      half_prev      <= half_now;
      delta          <= half_step;
    end

endmodule
