`timescale 1ps/1ps

// d_cosim flattens the top-level ports into one input and one output vector,
// so the ports stay scalar or packed vectors in this fixed order.
module cosim_ctrl #(
    parameter PRESET_COARSE = 20,
    parameter PRESET_FINE = 16,
    parameter STEP_RATIO = 12
) (
    input  wire       clk_div,
    input  wire       rst_n,
    input  wire       pd_q,
    output wire [5:0] coarse,
    output wire [4:0] fine,
    output wire       search,
    output wire       lock
);

    itadel_ctrl #(
        .PRESET_TRACK(1),
        .PRESET_COARSE(PRESET_COARSE),
        .PRESET_FINE(PRESET_FINE),
        .STEP_RATIO(STEP_RATIO)
    ) ctrl (
        .clk_div(clk_div),
        .clk_hk(1'b0),
        .rst_n(rst_n),
        .pd_q(pd_q),
        .coarse(coarse),
        .fine(fine),
        .search(search),
        .lock(lock),
        .lol(),
        .stuck(),
        .lor(),
        .reg_addr(4'd0),
        .reg_wdata(16'd0),
        .reg_we(1'b0),
        .reg_rdata()
    );

endmodule
