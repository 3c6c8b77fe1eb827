// tintrim_ctrl in the behavioural loop, with a bus driver replaying ops.mem

// Every port is one vector because vlnggen lists inputs and outputs in its own
// order. The d_cosim shim shifts a plain int, so no vector may exceed 32 bits.
module ctrl_cosim (
    input  wire [3:0]  din,
    output wire [26:0] dout,
    output wire [7:0]  rdata
);
    wire clk = din[3];
    wire div = din[2];
    wire vhi = din[1];
    wire vlo = din[0];

    // bus operation: cycle [63:32], kind [31:24] (1 write, 2 read), addr [23:16], data [15:8]
    localparam DEPTH = 4096;
    reg [63:0] ops [0:DEPTH-1];
    reg [31:0] cycle = 0;
    reg [12:0] next = 0;
    reg        rst_n = 1'b0;
    reg        wr = 1'b0;
    reg [4:0]  addr = 5'd0;
    reg [7:0]  wdata = 8'd0;

    integer i;
    initial begin
        for (i = 0; i < DEPTH; i = i + 1)
            ops[i] = 64'hffffffff_00000000;
        $readmemh("ops.mem", ops);
    end

    // reset released after four reference cycles
    always @(posedge clk) begin
        cycle <= cycle + 1;
        if (cycle == 32'd3)
            rst_n <= 1'b1;
        wr <= 1'b0;
        if (next < DEPTH && ops[next][63:32] == cycle) begin
            wr <= ops[next][31:24] == 8'd1;
            addr <= ops[next][20:16];
            wdata <= ops[next][15:8];
            next <= next + 1;
        end
    end

    wire [6:0] ftrim;
    wire [1:0] fine;
    wire [2:0] kvco, m;
    wire [1:0] vtap, isel;
    wire hold, cpen, divrstb, clk_en, lock, lol, busy, cal_fail;

    tintrim_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .div(div), .vhi(vhi), .vlo(vlo),
        .wr(wr), .addr(addr), .wdata(wdata), .rdata(rdata),
        .ftrim(ftrim), .fine(fine), .kvco(kvco), .m(m), .hold(hold), .vtap(vtap), .cpen(cpen), .isel(isel),
        .divrstb(divrstb), .clk_en(clk_en), .lock(lock), .lol(lol), .busy(busy), .cal_fail(cal_fail)
    );

    assign dout = {ftrim, fine, kvco, m, hold, vtap, cpen, isel, divrstb, clk_en, lock, lol, busy, cal_fail};
endmodule
