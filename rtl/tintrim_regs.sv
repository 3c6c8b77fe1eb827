// Register block
module tintrim_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        wr,
  input  logic [4:0]  addr,
  input  logic [7:0]  wdata,
  output logic [7:0]  rdata,

  // status and read-back
  input  logic        lock,
  input  logic        lol,
  input  logic        busy,
  input  logic        calibrating,
  input  logic        clk_en,
  input  logic [6:0]  ftrim,
  input  logic [1:0]  fine,
  input  logic [2:0]  kvco,
  input  logic        search_started,
  input  logic        step_taken,

  // calibration result of one ratio
  input  logic        cal_store,
  input  logic [2:0]  cal_ratio,
  input  logic [2:0]  cal_code,
  input  logic        cal_fail,
  input  logic        cal_high,
  input  logic [6:0]  cal_ftrim,

  output logic [2:0]  ratio,
  output logic        ratio_written,
  output logic        enable,
  output logic        auto_relock,
  output logic        tracking,
  output logic [4:0]  valid,
  output logic [4:0]  failed,
  output logic [14:0] codes,
  output logic [34:0] cal_ftrims,
  output logic        any_fail
);

  localparam logic [4:0] ADDR_RATIO    = 5'h00;
  localparam logic [4:0] ADDR_MODE     = 5'h01;
  localparam logic [4:0] ADDR_STATUS   = 5'h02;
  localparam logic [4:0] ADDR_FTRIM    = 5'h03;
  localparam logic [4:0] ADDR_KVCO     = 5'h04;
  localparam logic [4:0] ADDR_SEARCHES = 5'h05;
  localparam logic [4:0] ADDR_STEPS    = 5'h06;
  localparam logic [4:0] ADDR_FINE     = 5'h07;

  logic       error;
  logic [7:0] searches, steps;
  logic       ratio_ok, calk_write, calf_write;
  logic [2:0] index;
  logic [1:0] bank;
  logic [4:0] failed_high;
  logic       any_high;

  assign index      = addr[2:0];
  assign bank       = addr[4:3];
  assign ratio_ok   = wdata[2:0] <= 3'd4;
  assign calk_write = wr && bank == 2'b01 && index <= 3'd4;
  assign calf_write = wr && bank == 2'b10 && index <= 3'd4;
  assign any_fail   = |failed;
  assign any_high   = |(failed & failed_high);

  // control and counters
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ratio         <= 3'd0;
      ratio_written <= 1'b0;
      error         <= 1'b0;
      enable        <= 1'b0;
      auto_relock   <= 1'b0;
      tracking      <= 1'b0;
      searches      <= '0;
      steps         <= '0;
    end else begin
      ratio_written <= 1'b0;

      if (wr && addr == ADDR_RATIO) begin
        if (ratio_ok) begin
          ratio         <= wdata[2:0];
          ratio_written <= 1'b1;
          error         <= 1'b0;
        end else
          error <= 1'b1;
      end

      if (wr && addr == ADDR_MODE) begin
        enable      <= wdata[0];
        auto_relock <= wdata[1];
        tracking    <= wdata[2];
      end

      if (search_started)
        searches <= searches + 8'd1;
      if (step_taken)
        steps <= steps + 8'd1;
    end

  // stored calibration, one slot a ratio; a finished calibration wins over a bus write
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      valid       <= '0;
      failed      <= '0;
      failed_high <= '0;
      codes       <= {5{3'd3}};
      cal_ftrims  <= {5{7'd64}};
    end else begin
      if (calk_write) begin
        valid[index]         <= wdata[7];
        failed[index]        <= wdata[6];
        failed_high[index]   <= wdata[5];
        codes[index * 3 +: 3] <= wdata[2:0];
      end
      if (calf_write)
        cal_ftrims[index * 7 +: 7] <= wdata[6:0];

      if (cal_store) begin
        valid[cal_ratio]              <= 1'b1;
        failed[cal_ratio]             <= cal_fail;
        failed_high[cal_ratio]        <= cal_high;
        codes[cal_ratio * 3 +: 3]     <= cal_code;
        cal_ftrims[cal_ratio * 7 +: 7] <= cal_ftrim;
      end
    end

  // read
  always_comb begin
    rdata = 8'd0;
    case (addr)
      ADDR_RATIO:    rdata = {5'd0, ratio};
      ADDR_MODE:     rdata = {5'd0, tracking, auto_relock, enable};
      ADDR_STATUS:   rdata = {clk_en, calibrating, error, any_high, any_fail, busy, lol, lock};
      ADDR_FTRIM:    rdata = {1'b0, ftrim};
      ADDR_KVCO:     rdata = {5'd0, kvco};
      ADDR_SEARCHES: rdata = searches;
      ADDR_STEPS:    rdata = steps;
      ADDR_FINE:     rdata = {6'd0, fine};
      default:
        if (bank == 2'b01 && index <= 3'd4)
          rdata = {valid[index], failed[index], failed_high[index], 2'd0, codes[index * 3 +: 3]};
        else if (bank == 2'b10 && index <= 3'd4)
          rdata = {1'b0, cal_ftrims[index * 7 +: 7]};
    endcase
  end

endmodule
