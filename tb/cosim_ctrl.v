`timescale 1ps/1ps

// d_cosim flattens the top-level ports into one input and one output vector,
// so the ports stay scalar or packed vectors in this fixed order.
module cosim_ctrl #(
    parameter PRESET_COARSE = 10,
    parameter PRESET_FINE = 16,
    parameter PRESET_RATIO = 4,
    parameter START_TRACK = 1,
    parameter WRITE_RATIO = 1
) (
    input  wire       clk_div,
    input  wire       clk_hk,
    input  wire       reg_rst_n,
    input  wire       rst_n,
    input  wire       pd_q,
    output wire [5:0] coarse,
    output wire [4:0] fine,
    output wire       search,
    output wire       load,
    output wire       par,
    output wire       lock,
    output wire       lol,
    output wire       stuck,
    output wire       lor
);

    reg  [3:0]  reg_addr;
    reg  [15:0] reg_wdata;
    reg         reg_we;
    reg  [2:0]  step;
    wire [15:0] reg_rdata;

    itadel_ctrl ctrl (
        .clk_div(clk_div),
        .clk_hk(clk_hk),
        .rst_n(rst_n),
        .reg_rst_n(reg_rst_n),
        .pd_q(pd_q),
        .coarse(coarse),
        .fine(fine),
        .search(search),
        .load(load),
        .par(par),
        .lock(lock),
        .lol(lol),
        .stuck(stuck),
        .lor(lor),
        .reg_addr(reg_addr),
        .reg_wdata(reg_wdata),
        .reg_we(reg_we),
        .reg_rdata(reg_rdata)
    );

    // preset through the register port while rst_n holds the loop: OVERRIDE, RATIO
    // unless WRITE_RATIO is 0, then CONTROL with enable and start_track (or enable
    // alone, for a search from reset), from the third clk_hk edge
    // after reg_rst_n, once the register block has left its reset
    always @(posedge clk_hk or negedge reg_rst_n)
        if (!reg_rst_n) begin
            step <= 3'd0;
            reg_we <= 1'b0;
            reg_addr <= 4'd0;
            reg_wdata <= 16'd0;
        end else begin
            if (step != 3'd5) step <= step + 3'd1;
            reg_we <= step >= 3'd1 && step <= (WRITE_RATIO ? 3'd3 : 3'd2);
            reg_addr <= step == 3'd1 ? 4'd3 : step == 3'd2 && WRITE_RATIO ? 4'd4 : 4'd0;
            reg_wdata <= step == 3'd1 ? {2'd0, PRESET_COARSE[5:0], 3'd0, PRESET_FINE[4:0]} :
                         step == 3'd2 && WRITE_RATIO ? {11'd0, PRESET_RATIO[4:0]} :
                         START_TRACK ? 16'h0011 : 16'h0001;
        end

endmodule
