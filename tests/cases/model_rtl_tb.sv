`timescale 1ps/1fs

// setup.svh is written by tests/test_model_rtl.py
module model_rtl_tb;
    `include "setup.svh"

    // both resets start high so that their fall at 0.5 ps resets every flop
    reg clk_div = 1'b0, clk_hk = 1'b0, reg_rst_n = 1'b1, rst_n = 1'b1, pd_q = 1'b0;
    wire [5:0] coarse;
    wire [4:0] fine;
    wire search, load, lock, lol, stuck, lor;

    cosim_ctrl #(.PRESET_COARSE(PRESET_COARSE), .PRESET_FINE(PRESET_FINE), .PRESET_RATIO(PRESET_RATIO),
                 .START_TRACK(START_TRACK), .WRITE_RATIO(WRITE_RATIO)) dut (
        .clk_div(clk_div), .clk_hk(clk_hk), .reg_rst_n(reg_rst_n), .rst_n(rst_n), .pd_q(pd_q),
        .coarse(coarse), .fine(fine), .search(search), .load(load), .lock(lock), .lol(lol),
        .stuck(stuck), .lor(lor));

    real offset = OFFSET;
    bit moved = 1'b0;
    int line_coarse = 32, line_fine = 16;

    function automatic real path(input int c, input int f);
        return coarse_ps[c > 47 ? 47 : c] + fine_ps[f];
    endfunction

    initial begin
        #(0.5) reg_rst_n = 1'b0;
        #(BASE + REGISTER_RELEASE - $realtime) reg_rst_n = 1'b1;
    end

    initial begin
        #(0.5) rst_n = 1'b0;
        #(BASE - $realtime) rst_n = 1'b1;
    end

    initial begin
        for (int k = 0; k < HK_COUNT; k++) begin
            #(BASE + hk_times[k] - $realtime) clk_hk = 1'b1;
            #(1.0) clk_hk = 1'b0;
        end
        #(BASE + HK_REGULAR - $realtime);
        forever begin
            clk_hk = 1'b1;
            #(1.0) clk_hk = 1'b0;
            #(HK_PERIOD - 1.0);
        end
    end

    initial
        for (int k = 0; k < DIV_COUNT; k++) begin
            #(BASE + div_times[k] - $realtime) clk_div = 1'b1;
            #(1.0) clk_div = 1'b0;
        end

    // reference edges, clk_div on every eighth, the line and the detector
    initial begin
        real t, leaf, launch_leaf, launch_edge, x, span;
        int position;
        bit launched;
        launched = 1'b0;
        t = (FIRST - 1 - 1.0 / 3.0) * PERIOD;
        for (int n = FIRST; n <= LAST; n++) begin
            t = t + (n > CHANGE_AT ? NEW_PERIOD : PERIOD);
            #(BASE + t - $realtime);
            position = ((n - START_CYCLE) % 8 + 8) % 8;
            if (position == 0) begin
                clk_div = 1'b1;
                #(1.0) clk_div = 1'b0;
                #(1.0);
                $display("edge %0d %0d %0d %0d %0d %0d %0d %0d", n, coarse, fine, search, load, lock,
                         dut.ctrl.ratio_even, dut.ctrl.ratio_odd);
            end

            leaf = t + path(line_coarse, line_fine) + offset;
            if (position == 4 && load) begin
                line_coarse = coarse;
                line_fine = fine;
            end
            if (position == 6) begin
                launch_leaf = leaf;
                launch_edge = t;
                launched = 1'b1;
            end else if (position == 7 && launched) begin
                span = t - launch_edge;
                x = launch_leaf - t - OFFSET_PS;
                if (search) begin
                    x = x + span;
                    pd_q = x - 8.0 * span * $floor(x / (8.0 * span)) < span;
                end else begin
                    x = x + 0.5 * span;
                    pd_q = x - span * $floor(x / span) - 0.5 * span < 0.0;
                end
            end

            // stimulus after the edge, as the model applies it
            if (position == 0 && n > 0) offset = offset + DRIFT;
            if (!moved && MOVE != 0.0 && dut.ctrl.phase == 3'd1) begin
                offset = offset + MOVE;
                moved = 1'b1;
            end
            if (n == OVERRIDE_AT) begin
                force dut.ctrl.cfg_override = 1'b1;
                force dut.ctrl.cfg_coarse = 6'(OVERRIDE_COARSE);
                force dut.ctrl.cfg_fine = 5'(OVERRIDE_FINE);
            end
            if (n == OVERRIDE_END) force dut.ctrl.cfg_override = 1'b0;
            if (n == FREEZE_AT) force dut.ctrl.cfg_freeze = 1'b1;
            if (n == FREEZE_END) force dut.ctrl.cfg_freeze = 1'b0;
        end
        $finish;
    end
endmodule
