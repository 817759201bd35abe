`timescale 1ps/1fs

module ctrl_reset_tb;

    localparam int OUTPUT_BITS = 6 + 5 + 1 + 1 + 1 + 1 + 1 + 16;

    logic clk_div = 1'b0;
    logic clk_hk = 1'b0;
    logic div_running = 1'b0;
    logic rst_n;
    logic pd_q = 1'b0;
    integer seed = 11;

    wire [OUTPUT_BITS-1:0] outputs_search, outputs_preset;

    itadel_ctrl dut (
        .clk_div(clk_div), .clk_hk(clk_hk), .rst_n(rst_n), .pd_q(pd_q),
        .coarse(outputs_search[5:0]), .fine(outputs_search[10:6]),
        .search(outputs_search[11]), .lock(outputs_search[12]),
        .lol(outputs_search[13]), .stuck(outputs_search[14]), .lor(outputs_search[15]),
        .reg_addr(4'd0), .reg_wdata(16'd0), .reg_we(1'b0),
        .reg_rdata(outputs_search[31:16])
    );

    itadel_ctrl #(.PRESET_TRACK(1), .PRESET_COARSE(30), .PRESET_FINE(5)) dut_preset (
        .clk_div(clk_div), .clk_hk(clk_hk), .rst_n(rst_n), .pd_q(pd_q),
        .coarse(outputs_preset[5:0]), .fine(outputs_preset[10:6]),
        .search(outputs_preset[11]), .lock(outputs_preset[12]),
        .lol(outputs_preset[13]), .stuck(outputs_preset[14]), .lor(outputs_preset[15]),
        .reg_addr(4'd0), .reg_wdata(16'd0), .reg_we(1'b0),
        .reg_rdata(outputs_preset[31:16])
    );

    // 400 MHz divided clock and a free-running housekeeping clock
    always #1250 if (div_running) clk_div = ~clk_div;
    always #5000 clk_hk = ~clk_hk;

    always @(negedge clk_div) pd_q = $random(seed);

    function automatic int unknown_bits(input logic [OUTPUT_BITS-1:0] value);
        int count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        return count;
    endfunction

    // outputs are counted at both clock edges, starting two clk_div cycles
    // after each release, for as long as reset stays high.
    int unknown_total = 0;
    int samples = 0;
    logic counting = 1'b0;

    always @(clk_div) if (counting) begin
        #1;
        unknown_total += unknown_bits(outputs_search) + unknown_bits(outputs_preset);
        samples++;
    end

    task automatic release_and_count(input int cycles);
        rst_n = 1'b1;
        repeat (2) @(posedge clk_div);
        counting = 1'b1;
        repeat (cycles) @(posedge clk_div);
        counting = 1'b0;
    endtask

    initial begin
        // power-up with reset low and no divided clock yet
        rst_n = 1'bx;
        #100;
        rst_n = 1'b0;
        #20000;
        rst_n = 1'b1;
        #7000;
        div_running = 1'b1;
        repeat (2) @(posedge clk_div);
        counting = 1'b1;
        repeat (400) @(posedge clk_div);
        counting = 1'b0;

        // short reset pulse between clock edges
        #300;
        rst_n = 1'b0;
        #500;
        release_and_count(400);

        // reset held across clock edges, released on a rising edge
        @(negedge clk_div);
        rst_n = 1'b0;
        repeat (5) @(posedge clk_div);
        release_and_count(400);

        $display("reset_samples = %0d", samples);
        $display("reset_unknown_bits = %0d", unknown_total);
        $finish;
    end

endmodule
