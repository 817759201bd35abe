`timescale 1ps/1fs

module ctrl_reset_tb;

    localparam int OUTPUT_BITS = 6 + 5 + 1 + 1 + 1 + 1 + 1 + 1 + 16 + 1;

    logic clk_div = 1'b0;
    logic clk_hk = 1'b0;
    logic div_running = 1'b0;
    logic rst_n;
    logic reg_rst_n;
    logic pd_q = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic reg_we = 1'b0;
    integer seed = 11;

    wire [OUTPUT_BITS-1:0] outputs;

    itadel_ctrl dut (
        .clk_div(clk_div), .clk_hk(clk_hk), .rst_n(rst_n), .reg_rst_n(reg_rst_n), .pd_q(pd_q),
        .coarse(outputs[5:0]), .fine(outputs[10:6]), .search(outputs[11]), .load(outputs[12]),
        .lock(outputs[13]), .lol(outputs[14]), .stuck(outputs[15]), .lor(outputs[16]),
        .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we), .reg_rdata(outputs[32:17]),
        .par(outputs[33])
    );

    // 400 MHz divided clock when running, free-running housekeeping clock
    always #1250 if (div_running) clk_div = ~clk_div;
    always #5000 clk_hk = ~clk_hk;

    always @(negedge clk_div) pd_q = $random(seed);

    function automatic int unknown_bits(input logic [OUTPUT_BITS-1:0] value);
        int count = 0;
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        return count;
    endfunction

    // every 700 ps while counting, with the register address stepped through
    // all sixteen values so that each read path is seen
    int unknown_total = 0;
    int samples = 0;
    logic counting = 1'b0;
    string phase = "";

    always #700 if (counting && !reg_we) begin
        reg_addr = reg_addr + 4'd1;
        #1;
        if (unknown_bits(outputs) != 0 && unknown_total < 1000)
            $display("unknown output bits %b in %s at %0.3f ns", outputs, phase, $realtime / 1000.0);
        unknown_total += unknown_bits(outputs);
        samples++;
    end

    task automatic reg_write(input logic [3:0] addr, input logic [15:0] data);
        @(negedge clk_hk);
        reg_addr = addr;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge clk_hk);
        reg_we = 1'b0;
    endtask

    initial begin
        // power-up with both resets low and no divided clock
        rst_n = 1'bx;
        reg_rst_n = 1'bx;
        #100;
        rst_n = 1'b0;
        reg_rst_n = 1'b0;
        #10;
        phase = "both resets, no clk_div";
        counting = 1'b1;
        #60000;

        // register side released, preset written, loop held and clk_div still stopped
        phase = "reg_rst_n released, no clk_div";
        reg_rst_n = 1'b1;
        #40000;
        reg_write(4'd3, 16'h1e05);
        reg_write(4'd0, 16'h0011);
        #20000;

        // loop released before clk_div starts
        phase = "rst_n released, no clk_div";
        rst_n = 1'b1;
        #30000;

        phase = "clk_div running";
        div_running = 1'b1;
        repeat (400) @(posedge clk_div);

        // short loop reset pulse between clock edges
        phase = "short rst_n pulse";
        #300;
        rst_n = 1'b0;
        #500;
        rst_n = 1'b1;
        repeat (400) @(posedge clk_div);

        // loop reset held across clock edges, searching from reset
        phase = "rst_n held";
        @(negedge clk_div);
        rst_n = 1'b0;
        reg_write(4'd0, 16'h0001);
        repeat (5) @(posedge clk_div);
        rst_n = 1'b1;
        phase = "searching after rst_n";
        repeat (400) @(posedge clk_div);

        // both resets while running, register side released last
        phase = "both resets while running";
        rst_n = 1'b0;
        reg_rst_n = 1'b0;
        repeat (5) @(posedge clk_div);
        rst_n = 1'b1;
        repeat (5) @(posedge clk_div);
        reg_rst_n = 1'b1;
        phase = "after both resets";
        repeat (400) @(posedge clk_div);

        // clk_div stopped while the loop runs, then reset
        phase = "clk_div stopped";
        div_running = 1'b0;
        #100000;
        rst_n = 1'b0;
        #20000;
        rst_n = 1'b1;
        #20000;
        div_running = 1'b1;
        phase = "clk_div restarted";
        repeat (400) @(posedge clk_div);
        counting = 1'b0;

        $display("reset_samples = %0d", samples);
        $display("reset_unknown_bits = %0d", unknown_total);
        $finish;
    end

endmodule
