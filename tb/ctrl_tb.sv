`timescale 1ps/1fs

module ctrl_tb;

`include "path_tables.svh"

    localparam int COARSE_MAX = 47;
    localparam int FINE_MAX = 31;
    localparam int HANDOVER_HIGH = 23;
    localparam int HANDOVER_LOW = 8;
    localparam int LOCK_LIMIT = 640;
    localparam int RELOCK_LIMIT = 256;
    localparam int WINDOW = 32;
    localparam int RATIO_RESET = 4;

    localparam logic [3:0] REG_CONTROL = 4'd0;
    localparam logic [3:0] REG_STATUS = 4'd1;
    localparam logic [3:0] REG_CODES = 4'd2;
    localparam logic [3:0] REG_OVERRIDE = 4'd3;
    localparam logic [3:0] REG_RATIO = 4'd4;
    localparam logic [3:0] REG_LOCK_COUNT = 4'd5;
    localparam logic [3:0] REG_LOL_COUNT = 4'd6;
    localparam logic [3:0] REG_RATE = 4'd7;
    localparam logic [3:0] REG_RATE_LOCKED = 4'd8;

    localparam logic [15:0] CTL_ENABLE = 16'h0001;
    localparam logic [15:0] CTL_RESTART = 16'h0002;
    localparam logic [15:0] CTL_FREEZE = 16'h0004;
    localparam logic [15:0] CTL_OVERRIDE = 16'h0008;
    localparam logic [15:0] CTL_START_TRACK = 16'h0010;

    // controller ports
    logic clk_div = 1'b0;
    logic clk_hk = 1'b0;
    logic rst_n = 1'b0;
    logic reg_rst_n = 1'b0;
    logic pd_q = 1'b0;
    logic [3:0] reg_addr = 4'd0;
    logic [15:0] reg_wdata = 16'd0;
    logic reg_we = 1'b0;
    wire [5:0] coarse;
    wire [4:0] fine;
    wire search, load, par, lock, lol, stuck, lor;
    wire [15:0] reg_rdata;

    itadel_ctrl dut (
        .clk_div(clk_div), .clk_hk(clk_hk), .rst_n(rst_n), .reg_rst_n(reg_rst_n), .pd_q(pd_q),
        .coarse(coarse), .fine(fine), .search(search), .load(load), .par(par), .lock(lock), .lol(lol),
        .stuck(stuck), .lor(lor), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_we(reg_we),
        .reg_rdata(reg_rdata)
    );

    // reference, divider and detector
    real ref_period = 250.0;
    real hk_period = 10000.0;
    bit ref_running = 1'b1;
    longint ref_count = 0;
    longint hk_count = 0;
    longint div_edges = 0;
    realtime div_rise_time = -1.0;
    int frame_position = 7;
    realtime last_ref_time = 0.0;
    event ref_edge;

    int table_index = 0;
    real path_offset = 0.0;
    real drift_per_frame = 0.0;
    real jitter_rms = 0.0;
    integer seed = 1;
    logic [5:0] loaded_coarse = 6'd32;
    logic [4:0] loaded_fine = 5'd16;
    logic sample = 1'b0;
    longint corrupt_first = -10;
    logic [2:0] corrupt_pattern = 3'b000;

    function automatic real fine_step(input int t);
        return table_fine[t * 32 + 31] / 31.0;
    endfunction

    function automatic real coarse_step(input int t, input int c);
        return table_path[t * 48 + c + 1] - table_path[t * 48 + c];
    endfunction

    function automatic real table_delay(input int t, input int c, input int f);
        int used = c > COARSE_MAX ? COARSE_MAX : c;
        return table_path[t * 48 + used] + table_fine[t * 32 + f];
    endfunction

    // fine codes at coarse c that span the delay from (c, 0) up to (c+1, f), interpolated
    function automatic real code_span(input int t, input int c, input int f);
        real target = table_delay(t, c + 1, f);
        for (int k = 0; k < FINE_MAX; k++)
            if (table_delay(t, c, k + 1) >= target)
                return k + (target - table_delay(t, c, k)) / (table_delay(t, c, k + 1) - table_delay(t, c, k));
        return -1.0;
    endfunction

    // fine codes that one coarse step spans at coarse c, read from code f at c + 1, or from code f at c
    // for a calibration made at the code below
    function automatic real table_ratio(input int t, input int c, input int f, input bit below);
        real target;
        if (!below)
            return code_span(t, c, f) - real'(f);
        target = table_delay(t, c, f);
        for (int k = 0; k < FINE_MAX; k++)
            if (table_delay(t, c + 1, k + 1) >= target)
                return real'(f) - k - (target - table_delay(t, c + 1, k)) /
                       (table_delay(t, c + 1, k + 1) - table_delay(t, c + 1, k));
        return -1.0;
    endfunction

    // delay at a fractional fine code
    function automatic real delay_at(input int t, input int c, input real f);
        int k = int'($floor(f));
        if (k >= FINE_MAX) return table_delay(t, c, FINE_MAX);
        if (k < 0) return table_delay(t, c, 0);
        return table_delay(t, c, k) + (f - k) * (table_delay(t, c, k + 1) - table_delay(t, c, k));
    endfunction

    function automatic real path_of(input int c, input int f);
        return table_delay(table_index, c, f) + path_offset;
    endfunction

    function automatic real wrap(input real value, input real period);
        return value - period * $floor(value / period);
    endfunction

    function automatic real abs_real(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // the gated pulse is at least one period wide and comes once a frame, so in
    // search the sample is high for a path within (0, T) modulo eight periods.
    // in tracking it is high when the leaf rose within half a period before the
    // reference edge it is compared with.
    function automatic logic detect(input real delay, input logic searching);
        if (searching)
            return wrap(delay, 8.0 * ref_period) < ref_period;
        return wrap(-delay, ref_period) < ref_period / 2.0;
    endfunction

    // each scenario and table draws its own noise, so a change of one table moves no other result
    function automatic integer name_seed(input string name, input int t);
        integer value = 17;
        for (int i = 0; i < name.len(); i++)
            value = (value * 31 + name[i]) % 1000003;
        return value * 8 + t + 1;
    endfunction

    function automatic real jitter();
        if (jitter_rms == 0.0)
            return 0.0;
        return jitter_rms * $dist_normal(seed, 0, 1000) / 1000.0;
    endfunction

    // codes change after the clk_div edge, are loaded at cycle 4 when load is
    // high, the gated pulse leaves at 6, and the sample is held from 7
    initial forever begin
        longint read_index;
        #(ref_period);
        if (!ref_running) wait (ref_running);
        ref_count++;
        last_ref_time = $realtime;
        frame_position = (frame_position + 1) % 8;
        if (frame_position == 0) begin
            div_edges++;
            div_rise_time = $realtime;
            clk_div = 1'b1;
        end else if (frame_position == 4) begin
            clk_div = 1'b0;
            if (load === 1'b1) begin
                loaded_coarse = coarse;
                loaded_fine = fine;
            end
        end else if (frame_position == 6) begin
            sample = detect(path_of(loaded_coarse, loaded_fine) + jitter(), search);
        end else if (frame_position == 7) begin
            read_index = div_edges + 1 - corrupt_first;
            if (read_index >= 0 && read_index < 3 && corrupt_pattern[read_index])
                pd_q = ~sample;
            else
                pd_q = sample;
        end
        -> ref_edge;
    end

    always @(posedge clk_div) path_offset += drift_per_frame;

    // housekeeping clock, phase kept away from the reference edges
    initial begin
        #3100.0;
        forever begin
            clk_hk = 1'b1;
            hk_count++;
            #(hk_period / 2.0);
            clk_hk = 1'b0;
            #(hk_period / 2.0);
        end
    end

    // check bookkeeping
    int failed_checks = 0;
    int checks_run = 0;
    int scenarios_run = 0;
    string scenario = "";
    string selection = "";
    string activity_file;
    int activity_frames;

    task automatic check(input string name, input bit ok, input string detail);
        checks_run++;
        if (!ok) begin
            failed_checks++;
            $display("FAIL %s %s: %s", scenario, name, detail);
        end else begin
            $display("pass %s %s: %s", scenario, name, detail);
        end
    endtask

    task automatic begin_scenario(input string name);
        scenario = name;
        scenarios_run++;
        $display("scenario %s at %0.3f us", name, $realtime / 1.0e6);
    endtask

    function automatic bit selected(input string group);
        string list;
        string item;
        if (selection.len() == 0)
            return 1'b1;
        list = {",", selection, ","};
        item = {",", group, ","};
        for (int i = 0; i + item.len() <= list.len(); i++)
            if (list.substr(i, i + item.len() - 1) == item)
                return 1'b1;
        return 1'b0;
    endfunction

    // bench view of the loop, set by the scenarios
    bit in_reset = 1'b1;
    bit hold = 1'b1;
    bit hold_release = 1'b0;
    longint hold_until = 0;
    bit walk = 1'b0;
    bit allow_lor = 1'b0, allow_stuck = 1'b0, allow_lol = 1'b0;
    longint release_ref = 0;
    longint hk_release = 0;

    // monitors over the whole run
    localparam int MONITORS = 11;
    localparam int M_EDGE = 0, M_RANGE = 1, M_STEP = 2, M_RATIO = 3, M_SPACING = 4, M_LOAD = 5;
    localparam int M_LOCK = 6, M_LOR = 7, M_STUCK = 8, M_LOL = 9, M_WALK = 10;
    string monitor_name [0:MONITORS-1] = '{"codes_on_clk_div_edge", "coarse_range", "tracking_steps",
        "handover_ratio", "three_frames", "load", "lock_not_in_search_or_lor", "lor",
        "stuck", "lol", "override_walk"};
    int monitor_count [0:MONITORS-1];
    string monitor_first [0:MONITORS-1];

    task automatic violation(input int which, input string detail);
        if (monitor_count[which] < 5)
            $display("monitor %s in %s at %0.4f us: %s", monitor_name[which], scenario,
                     $realtime / 1.0e6, detail);
        if (monitor_count[which] == 0)
            monitor_first[which] = $sformatf("%s at %0.4f us: %s", scenario, $realtime / 1.0e6, detail);
        monitor_count[which]++;
    endtask

    // per-scenario counts
    int search_rises = 0, lock_rises = 0, lock_falls = 0, lol_rises = 0, lor_rises = 0, stuck_rises = 0;
    int lock_rises_after_stuck = 0;
    int stuck_falls = 0;
    int handovers_up = 0, handovers_down = 0, handover_misses = 0;
    real handover_worst = 0.0;
    int handovers_of_parity [0:1];
    int later_misses = 0;
    real first_worst = 0.0, later_worst = 0.0;
    int walk_frames = 0;
    real walk_pulse_worst = 100.0;
    real handover_limit = 0.0;
    int run_length = 0, last_direction = 0, max_run = 0;
    int episode_ratio = -1;
    longint last_change_edge = -100;
    logic [5:0] search_end_coarse = 6'd0;
    logic [4:0] search_end_fine = 5'd0;

    task automatic clear_parity_counts();
        handovers_of_parity[0] = 0;
        handovers_of_parity[1] = 0;
        later_misses = 0;
        first_worst = 0.0;
        later_worst = 0.0;
    endtask

    task automatic clear_counts();
        search_rises = 0;
        lock_rises = 0;
        lock_rises_after_stuck = 0;
        lock_falls = 0;
        lol_rises = 0;
        lor_rises = 0;
        stuck_rises = 0;
        stuck_falls = 0;
        handovers_up = 0;
        handovers_down = 0;
        handover_misses = 0;
        handover_worst = 0.0;
        clear_parity_counts();
        walk_frames = 0;
        walk_pulse_worst = 100.0;
        run_length = 0;
        last_direction = 0;
        max_run = 0;
    endtask

    always @(posedge search) if (!hold) begin
        search_rises++;
        episode_ratio = -1;
        run_length = 0;
        last_direction = 0;
    end

    bit search_end_below = 1'b0;

    always @(negedge search) begin
        #1;
        search_end_coarse = coarse;
        search_end_fine = fine;
`ifndef GATE_NETLIST
        search_end_below = dut.cal_below;
`endif
        episode_ratio = -1;
    end

    longint last_lock_rise = 0;

    always @(posedge lock) begin
        lock_rises++;
        if (stuck_rises > 0) lock_rises_after_stuck++;
        last_lock_rise = ref_count;
        #1;
        if (lol === 1'b1) violation(M_LOL, "lol still high after lock rose");
    end

    always @(negedge lock) lock_falls++;

    always @(negedge stuck) if (!hold) stuck_falls++;

    logic lock_before_edge = 1'b0;

    always @(posedge clk_div) lock_before_edge = lock;

    always @(posedge lol) begin
        lol_rises++;
        if (!allow_lol) violation(M_LOL, "lol rose where no loss of lock was expected");
        if (lock_before_edge !== 1'b1) violation(M_LOL, "lol rose without lock before it");
        #1;
        if (search !== 1'b1) violation(M_LOL, "lol rose without a restart of the search");
    end

    realtime last_lor_rise = 0.0;

    always @(posedge lor) begin
        lor_rises++;
        last_lor_rise = $realtime;
        if (!allow_lor) violation(M_LOR, "lor rose with the reference running");
    end

    always @(posedge stuck) begin
        stuck_rises++;
        if (!allow_stuck) violation(M_STUCK, "stuck rose where it was not expected");
    end

    always @(lor or stuck) begin
        #1;
        if (lor === 1'b1 && stuck === 1'b1) violation(M_LOR, "lor high while stuck");
    end

    always @(lock or search or lor) begin
        #1;
        if (lock === 1'b1 && (search === 1'b1 || lor === 1'b1))
            violation(M_LOCK, $sformatf("lock high with search %b lor %b", search, lor));
    end

    always @(coarse) if (coarse > COARSE_MAX) violation(M_RANGE, $sformatf("coarse %0d", coarse));

    // only a preset written before clk_div runs after the register reset (two edges) may move the
    // outputs away from a clk_div edge
    bit div_seen = 1'b0;
    int edges_since_reset = 0;

    always @(negedge reg_rst_n) begin
        div_seen = 1'b0;
        edges_since_reset = 0;
    end

    always @(posedge clk_div) if (reg_rst_n === 1'b1) begin
        edges_since_reset++;
        if (edges_since_reset >= 2) div_seen = 1'b1;
    end

    always @(coarse or fine or search or load)
        if (reg_rst_n === 1'b1 && div_seen && $realtime - div_rise_time > 0.5)
            violation(M_EDGE, $sformatf("codes %0d/%0d search %b load %b changed %0.1f ps after the edge",
                                        coarse, fine, search, load, $realtime - div_rise_time));

    always @(posedge clk_div) begin
        #2;
        if (hold && hold_release && !in_reset && div_edges >= hold_until) begin
            hold = 1'b0;
            hold_release = 1'b0;
        end
    end

    // per-edge monitor: load, spacing, tracking steps, handovers, parking
    logic [5:0] edge_coarse;
    logic [4:0] edge_fine;
    logic edge_search = 1'b0, edge_stuck;
    logic [4:0] edge_ratio_even, edge_ratio_odd;

    always @(posedge clk_div) begin
        edge_coarse = coarse;
        edge_fine = fine;
        edge_search = search;
        edge_stuck = stuck;
`ifndef GATE_NETLIST
        edge_ratio_even = dut.ratio_even;
        edge_ratio_odd = dut.ratio_odd;
`endif
        #1;
        edge_monitor();
    end

    // a walk frame moves coarse by one, fine by up to four, or both in opposite directions. The
    // narrowest pulse at 4.0 GHz is worked out from the table, taking either part or both on one edge
    task automatic walk_rule(input bit search_jump_allowed);
        int dc, df;
        real coarse_move, fine_move, move, pulse;
        if (search === 1'b1) begin
            if (!search_jump_allowed && edge_search !== 1'b1)
                violation(M_WALK, $sformatf("walk %0d/%0d -> %0d/%0d raised search", edge_coarse, edge_fine,
                                            coarse, fine));
            return;
        end
        dc = int'(coarse) - int'(edge_coarse);
        df = int'(fine) - int'(edge_fine);
        if (dc == 0 && df == 0)
            return;
        if (edge_search === 1'b1)
            violation(M_WALK, $sformatf("search fell with the codes moved %0d/%0d -> %0d/%0d", edge_coarse,
                                        edge_fine, coarse, fine));
        else if (dc > 1 || dc < -1 || df > 4 || df < -4 || dc * df > 0)
            violation(M_WALK, $sformatf("walk %0d/%0d -> %0d/%0d", edge_coarse, edge_fine, coarse, fine));
        coarse_move = table_delay(table_index, coarse, edge_fine) - table_delay(table_index, edge_coarse, edge_fine);
        fine_move = table_delay(table_index, edge_coarse, fine) - table_delay(table_index, edge_coarse, edge_fine);
        move = abs_real(coarse_move);
        if (abs_real(fine_move) > move) move = abs_real(fine_move);
        if (abs_real(coarse_move + fine_move) > move) move = abs_real(coarse_move + fine_move);
        pulse = 50.0 - 100.0 * move / 250.0;
        walk_frames++;
        if (pulse < walk_pulse_worst) walk_pulse_worst = pulse;
    endtask

    task automatic edge_monitor();
        bit changed;
        int dc, df, direction, ratio_used, ratio_held, parity;
        real error;
        changed = coarse != edge_coarse || fine != edge_fine;
        if (in_reset) begin
            if (load !== 1'b1) violation(M_LOAD, "load low while the loop is held in reset");
            if (changed || search !== edge_search) walk_rule(1'b1);
            return;
        end
        if (hold)
            return;
        if (load !== changed)
            violation(M_LOAD, $sformatf("load %b with codes %0d/%0d -> %0d/%0d", load,
                                        edge_coarse, edge_fine, coarse, fine));
        // the line keys a handover to the lower of the two coarse units, so par carries its parity
        if (load === 1'b1 && par !== (search === 1'b1 ? 1'b0 : coarse < edge_coarse ? coarse[0] : edge_coarse[0]))
            violation(M_LOAD, $sformatf("par %b with codes %0d/%0d -> %0d/%0d search %b", par,
                                        edge_coarse, edge_fine, coarse, fine, search));
        if (edge_stuck === 1'b1 && stuck === 1'b1 && (changed || search !== 1'b0 || load !== 1'b0))
            violation(M_STUCK, $sformatf("parked loop moved: %0d/%0d -> %0d/%0d search %b load %b",
                                         edge_coarse, edge_fine, coarse, fine, search, load));
        if (!changed)
            return;
        if (!walk && div_edges - last_change_edge < 3)
            violation(M_SPACING, $sformatf("codes %0d/%0d -> %0d/%0d %0d frames after the last change",
                                           edge_coarse, edge_fine, coarse, fine, div_edges - last_change_edge));
        last_change_edge = div_edges;
        dc = int'(coarse) - int'(edge_coarse);
        df = int'(fine) - int'(edge_fine);
        if (walk && !(edge_search && search)) begin
            walk_rule(1'b0);
            return;
        end
        if (edge_search || search)
            return;

        // a handover leaves the fine range at HANDOVER_HIGH or HANDOVER_LOW, with the ratio
        // of the pair's parity (the lower of the two coarse codes)
        direction = 0;
        ratio_used = -1;
        ratio_held = -1;
        if (dc == 0 && (df == 1 || df == -1))
            direction = df;
        else if (dc == 1 && edge_fine >= HANDOVER_HIGH) begin
            direction = 1;
            ratio_used = int'(edge_fine) + 1 - int'(fine);
            ratio_held = edge_coarse[0] ? edge_ratio_odd : edge_ratio_even;
            handovers_up++;
        end else if (dc == -1 && edge_fine <= HANDOVER_LOW) begin
            direction = -1;
            ratio_used = int'(fine) + 1 - int'(edge_fine);
            ratio_held = coarse[0] ? edge_ratio_odd : edge_ratio_even;
            handovers_down++;
        end else
            violation(M_STEP, $sformatf("tracking step %0d/%0d -> %0d/%0d", edge_coarse, edge_fine,
                                        coarse, fine));

        if (ratio_used >= 0) begin
            if (ratio_used < 3 || ratio_used > 24)
                violation(M_STEP, $sformatf("handover %0d/%0d -> %0d/%0d implies ratio %0d",
                                            edge_coarse, edge_fine, coarse, fine, ratio_used));
            episode_ratio = ratio_used;
            if (ratio_used != ratio_held)
                violation(M_RATIO, $sformatf("handover %0d/%0d -> %0d/%0d implies ratio %0d, held %0d",
                                             edge_coarse, edge_fine, coarse, fine, ratio_used, ratio_held));
            error = abs_real(path_of(coarse, fine) - ref_period);
            if (error > handover_worst) handover_worst = error;
            parity = direction > 0 ? edge_coarse[0] : coarse[0];
            handovers_of_parity[parity]++;
            if (handovers_of_parity[parity] == 1 && error > first_worst) first_worst = error;
            if (handovers_of_parity[parity] > 1 && error > later_worst) later_worst = error;
            if (handovers_of_parity[parity] > 1 && handover_limit > 0.0 && error > handover_limit) later_misses++;
            if (handover_limit > 0.0 && error > handover_limit) begin
                handover_misses++;
                $display("handover %0d/%0d -> %0d/%0d ratio %0d: error %.2f ps before, %.2f ps after",
                         edge_coarse, edge_fine, coarse, fine, ratio_used,
                         path_of(edge_coarse, edge_fine) - ref_period, path_of(coarse, fine) - ref_period);
            end
        end

        if (direction != 0) begin
            run_length = direction == last_direction ? run_length + 1 : 1;
            last_direction = direction;
            if (run_length > max_run) max_run = run_length;
        end
    endtask

    // register port; a write from a clk_hk falling edge is taken at the rising edge after it
    task automatic reg_write_here(input logic [3:0] addr, input logic [15:0] data);
        reg_addr = addr;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge clk_hk);
        reg_we = 1'b0;
    endtask

    task automatic reg_write(input logic [3:0] addr, input logic [15:0] data);
        @(negedge clk_hk);
        reg_write_here(addr, data);
    endtask

    task automatic reg_read(input logic [3:0] addr, output logic [15:0] data);
        @(negedge clk_hk);
        reg_addr = addr;
        #1;
        data = reg_rdata;
    endtask

    task automatic wait_hk(input int cycles);
        repeat (cycles) @(posedge clk_hk);
    endtask

    task automatic wait_ref(input int cycles);
        repeat (cycles) @(ref_edge);
    endtask

    task automatic wait_frames(input int frames);
        repeat (frames) @(posedge clk_div);
    endtask

    // status goes through a snapshot handshake, and at 80 MHz one turn takes
    // several hundred ns, so reads wait for a few turns first
    task automatic status_read(input logic [3:0] addr, output logic [15:0] data);
        wait_hk(10);
        if (8.0 * ref_period > 3000.0) wait_hk(int'(8.0 * ref_period / 1000.0));
        reg_read(addr, data);
    endtask

    // a command is taken once STATUS no longer shows it pending
    task automatic wait_taken();
        logic [15:0] status;
        int polls = 0;
        do begin
            reg_read(REG_STATUS, status);
            polls++;
        end while (status[10] && polls < 200);
        wait_frames(2);
    endtask

    task automatic expect_flags(input bit lor_expected, input bit stuck_expected, input bit lol_expected);
        allow_lor = lor_expected;
        allow_stuck = stuck_expected;
        allow_lol = lol_expected;
    endtask

    // resets
    task automatic hold_loop();
        hold = 1'b1;
        hold_release = 1'b0;
        in_reset = 1'b1;
        rst_n = 1'b0;
    endtask

    task automatic release_loop();
        rst_n = 1'b1;
        in_reset = 1'b0;
        release_ref = ref_count;
        last_change_edge = -100;
        hold_until = div_edges + 4;
        hold_release = 1'b1;
    endtask

    // both resets held, the bench's path and reference set for table t
    task automatic begin_reset(input int t, input real period);
        hold_loop();
        reg_rst_n = 1'b0;
        walk = 1'b0;
        drift_per_frame = 0.0;
        path_offset = 0.0;
        jitter_rms = 0.0;
        corrupt_first = -10;
        handover_limit = 0.0;
        ref_running = 1'b1;
        table_index = t;
        ref_period = period;
        seed = name_seed(scenario, t);
        wait_hk(3);
    endtask

    task automatic full_reset(input int t, input real period, input logic [15:0] control,
                              input logic [15:0] override_codes);
        begin_reset(t, period);
        reg_rst_n = 1'b1;
        hk_release = hk_count;
        wait_hk(3);
        wait_frames(3);
        if (override_codes != 16'h2010) reg_write(REG_OVERRIDE, override_codes);
        if (control != CTL_ENABLE) reg_write(REG_CONTROL, control);
        wait_hk(2);
        clear_counts();
        @(ref_edge);
        #(ref_period / 3.0);
        release_loop();
    endtask

    task automatic wait_lock(input longint from_ref, input int limit, output int cycles);
        cycles = -1;
        while (ref_count - from_ref < limit && lock !== 1'b1) @(ref_edge);
        if (lock === 1'b1) cycles = int'(ref_count - from_ref);
    endtask

    task automatic worst_error(input int frames, output real worst);
        real error;
        worst = 0.0;
        repeat (frames) begin
            @(posedge clk_div);
            #(ref_period * 5.0);
            error = abs_real(path_of(coarse, fine) - ref_period);
            if (error > worst) worst = error;
        end
    endtask

    function automatic real error_now();
        return path_of(coarse, fine) - ref_period;
    endfunction

    // lock held over a number of housekeeping cycles, counting falls
    task automatic lock_held(input int cycles, output bit held);
        int falls = lock_falls;
        held = lock === 1'b1;
        wait_hk(cycles);
        held = held && lock === 1'b1 && lock_falls == falls;
    endtask

    // reference stops just after an edge with clk_div at the given level
    task automatic stop_reference(input bit level);
        @(ref_edge);
        while (clk_div !== level || frame_position == 0 || frame_position == 4) @(ref_edge);
        ref_running = 1'b0;
    endtask

    task automatic resume_reference();
        ref_running = 1'b1;
    endtask

    // returns just after the edge of the next code change
    task automatic wait_code_change();
        longint seen;
        int frames = 0;
        #2;
        seen = last_change_edge;
        do begin
            @(posedge clk_div);
            #2;
            frames++;
        end while (last_change_edge == seen && frames < 300);
    endtask

    // the codes move by a slow drift until a handover is made, then the drift stops
    task automatic drift_to_handover(input real per_frame, input int limit, output bit found);
        int earlier = handovers_up + handovers_down;
        int frames = 0;
        drift_per_frame = fine >= 16 ? -abs_real(per_frame) : abs_real(per_frame);
        while (handovers_up + handovers_down == earlier && frames < limit) begin
            @(posedge clk_div);
            #2;
            frames++;
        end
        drift_per_frame = 0.0;
        found = handovers_up + handovers_down != earlier;
    endtask

    // codes nearest to a delay in a table
    task automatic nearest_codes(input int t, input real delay, output int best_c, output int best_f);
        real best = 1.0e9;
        best_c = 0;
        best_f = 0;
        for (int c = 0; c <= COARSE_MAX; c++)
            for (int f = 0; f <= FINE_MAX; f++)
                if (abs_real(table_delay(t, c, f) - delay) < best) begin
                    best = abs_real(table_delay(t, c, f) - delay);
                    best_c = c;
                    best_f = f;
                end
    endtask

    function automatic int ideal_rate(input real period);
        return int'(320000.0 * hk_period / 10000.0 / (8.0 * period));
    endfunction

    function automatic int abs_int(input int value);
        return value < 0 ? -value : value;
    endfunction

    // window phase from the RATE register: the period is moved by a fraction of a
    // count so that successive windows differ, and every change marks a window end
    int window_phase = -1;

    task automatic find_window_phase();
        real nominal = ref_period;
        real ideal = 320000.0 * hk_period / 10000.0 / (8.0 * ref_period);
        logic [15:0] rate, previous;
        int votes [0:WINDOW-1];
        int best = 0;
        for (int i = 0; i < WINDOW; i++) votes[i] = 0;
        ref_period = nominal * ideal / (ideal - 2.5);
        wait_hk(2 * WINDOW);
        reg_read(REG_RATE, previous);
        repeat (10 * WINDOW) begin
            reg_read(REG_RATE, rate);
            if (rate != previous) votes[int'((hk_count - hk_release) % WINDOW)]++;
            previous = rate;
        end
        ref_period = nominal;
        window_phase = -1;
        for (int i = 0; i < WINDOW; i++)
            if (votes[i] > best) begin
                best = votes[i];
                window_phase = i;
            end
        check("window_phase_found", window_phase >= 0,
              $sformatf("RATE updates at housekeeping cycle %0d of 32 (%0d changes)", window_phase, best));
        if (window_phase < 0) window_phase = 0;
        wait_hk(2 * WINDOW);
    endtask

    task automatic wait_window_cycle(input int cycle);
        @(posedge clk_hk);
        while (int'((hk_count - hk_release - window_phase) % WINDOW + WINDOW) % WINDOW != cycle)
            @(posedge clk_hk);
    endtask

    // scenarios

    // reference monitor with clk_div at 5:1, 4:1 and 3.125:1 to clk_hk (R1)
    task automatic scenario_clock_ratio(input real period, input bit ppm_apart, input string label);
        int cycles, bad = 0, reads = 0, worst = 0, ideal;
        logic [15:0] rate;
        realtime finish;
        bit held;
        if (ppm_apart)
            begin_scenario($sformatf("clock_%s_100ppm", label));
        else
            begin_scenario($sformatf("clock_%s_exact", label));
        hk_period = ppm_apart ? 10001.0 : 10000.0;
        full_reset(TABLE_TT, period, CTL_ENABLE, 16'h2010);
        expect_flags(0, 0, 0);
        finish = $realtime + 100.0e6;
        ideal = ideal_rate(period);
        wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
        check("lock", cycles > 0 && cycles <= LOCK_LIMIT, $sformatf("lock after %0d cycles", cycles));
        wait_hk(2 * WINDOW);
        held = lock === 1'b1;
        while ($realtime < finish) begin
            wait_hk(97);
            reg_read(REG_RATE, rate);
            reads++;
            if (abs_int(int'(rate[9:0]) - ideal) > 1) bad++;
            if (abs_int(int'(rate[9:0]) - ideal) > worst) worst = abs_int(int'(rate[9:0]) - ideal);
            if (lock !== 1'b1) held = 1'b0;
        end
        check("rate", bad == 0 && reads >= 100,
              $sformatf("%0d of %0d RATE reads off %0d by more than one, worst %0d", bad, reads, ideal, worst));
        check("no_lor", lor_rises == 0, $sformatf("%0d lor rises in 100 us", lor_rises));
        check("lock_held", held && lock_falls == 0 && search_rises == 0 && stuck_rises == 0,
              $sformatf("lock falls %0d, restarts %0d, stuck %0d", lock_falls, search_rises, stuck_rises));
        hk_period = 10000.0;
    endtask

    // lock from reset with each table
    int worst_lock [0:TABLE_COUNT-1];

    task automatic scenario_lock(input real period, input string label);
        int cycles, ratio_ideal_pair, calibrated_ratio;
        bit held;
        real worst, ideal_ratio;
        logic [15:0] status, ratio;
        begin_scenario($sformatf("lock_%s", label));
        for (int t = 0; t < 4; t++) begin
            full_reset(t, period, CTL_ENABLE, 16'h2010);
            expect_flags(0, 0, 0);
            jitter_rms = 0.3;
            wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
            $display("summary lock_cycles %s %s: %0d", table_name[t], label, cycles);
            if (cycles > worst_lock[t] || cycles < 0) worst_lock[t] = cycles < 0 ? 99999 : cycles;
            check($sformatf("lock_%s", table_name[t]), cycles > 0 && cycles <= LOCK_LIMIT,
                  $sformatf("lock after %0d reference cycles, limit %0d", cycles, LOCK_LIMIT));
            check($sformatf("one_search_%s", table_name[t]), search_rises == 0,
                  $sformatf("%0d restarts", search_rises));
            worst_error(30, worst);
            check($sformatf("error_%s", table_name[t]), worst <= 1.5 * fine_step(t) + 1.0,
                  $sformatf("worst |error| %.2f ps over 30 frames, limit %.2f ps", worst,
                            1.5 * fine_step(t) + 1.0));
            lock_held(3 * WINDOW + WINDOW / 2, held);
            check($sformatf("held_three_windows_%s", table_name[t]), held && search_rises == 0,
                  $sformatf("lock held %0b, restarts %0d", held, search_rises));
            status_read(REG_STATUS, status);
            reg_read(REG_RATIO, ratio);
            // the ratio is the fine codes that one coarse step spans at the searched pair, read from
            // the table from the code the calibration found, at the upper coarse code or the lower
            if (status[5]) begin
                ratio_ideal_pair = int'(search_end_coarse) - (search_end_below ? 0 : 1);
                ideal_ratio = table_ratio(t, ratio_ideal_pair, int'(search_end_fine), search_end_below);
                calibrated_ratio = ratio_ideal_pair % 2 ? ratio[12:8] : ratio[4:0];
                check($sformatf("ratio_%s", table_name[t]),
                      ratio[15] && abs_real(real'(calibrated_ratio) - ideal_ratio) <= 1.0,
                      $sformatf("calibrated %0d at coarse %0d/%0d, table ratio %.2f", calibrated_ratio,
                                ratio_ideal_pair, ratio_ideal_pair + 1, ideal_ratio));
            end else begin
                check($sformatf("ratio_%s", table_name[t]), !ratio[15] && ratio[4:0] == RATIO_RESET,
                      $sformatf("not calibrated (search ended at %0d/%0d), ratio %0d", search_end_coarse,
                                search_end_fine, ratio[4:0]));
            end
            $display("summary calibration %s %s: calibrated %0d ratio %0d at search end %0d/%0d",
                     table_name[t], label, status[5], ratio[4:0], search_end_coarse, search_end_fine);
        end
    endtask

    // rates at and beyond the edges of the range (R5)
    task automatic scenario_rate(input real frequency, input bit in_range, input string label);
        // a rate just outside the range can lock before the first judged window (about 1 us,
        // while lock must not wait for the housekeeping side); far outside it never locks
        bit near = frequency > 2.0 && frequency < 4.5;
        int cycles;
        bit held;
        logic [15:0] status;
        real period = 1000.0 / frequency;
        begin_scenario($sformatf("rate_%s", label));
        full_reset(TABLE_SS, period, CTL_ENABLE, 16'h2010);
        if (in_range) begin
            expect_flags(0, 0, 0);
            wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
            check("lock", cycles > 0 && cycles <= LOCK_LIMIT, $sformatf("lock after %0d cycles", cycles));
            lock_held(6 * WINDOW, held);
            check("unstuck", held && stuck_rises == 0 && search_rises == 0,
                  $sformatf("lock held %0b, stuck rises %0d, restarts %0d", held, stuck_rises, search_rises));
        end else begin
            expect_flags(1, 1, 1);
            wait_hk(period > 5000.0 ? 20 * WINDOW : 12 * WINDOW);
            status_read(REG_STATUS, status);
            check("stuck_rose", stuck_rises > 0, $sformatf("stuck rose %0d times", stuck_rises));
            check("stuck_held", stuck === 1'b1 && status[2] && status[6] && stuck_falls == 0,
                  $sformatf("stuck %b, STATUS %h, stuck fell %0d times", stuck, status, stuck_falls));
            if (near)
                check("no_lock_once_stuck", lock === 1'b0 && lock_rises_after_stuck == 0,
                      $sformatf("%0d lock rises, %0d after stuck rose, lock %b", lock_rises,
                                lock_rises_after_stuck, lock));
            else
                check("no_lock", lock_rises == 0 && lock === 1'b0,
                      $sformatf("%0d lock rises", lock_rises));
        end
    endtask

    // a reference too slow for the rate counter, and a flickering one
    task automatic scenario_slow_and_flicker();
        int cycles, frames;
        bit held;
        begin_scenario("rate_gapped_300mhz");
        full_reset(TABLE_SS, 1000.0 / 0.3, CTL_ENABLE, 16'h2010);
        expect_flags(0, 1, 0);
        wait_hk(8 * WINDOW);
        check("stuck_without_lor", stuck === 1'b1 && lor_rises == 0 && lock_rises == 0,
              $sformatf("stuck %b, lor rises %0d, lock rises %0d", stuck, lor_rises, lock_rises));

        begin_scenario("rate_flicker");
        full_reset(TABLE_TT, 250.0, CTL_ENABLE, 16'h2010);
        expect_flags(1, 1, 0);
        wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
        wait_hk(3 * WINDOW);
        for (int i = 0; i < 2; i++) begin
            stop_reference(i);
            #100.0e3;
            resume_reference();
            wait_hk(30);
        end
        check("stuck", stuck_rises == 1 && lor_rises == 2, $sformatf("stuck rises %0d, lor rises %0d", stuck_rises,
                                                                     lor_rises));
        frames = 0;
        while (stuck === 1'b1 && frames < 4000) begin
            @(posedge clk_div);
            frames++;
        end
        wait_lock(ref_count, 4 * LOCK_LIMIT, cycles);
        lock_held(3 * WINDOW, held);
        check("recovers", stuck === 1'b0 && held && search_rises == 1,
              $sformatf("stuck fell after %0d frames, restarts %0d, lock held %0b", frames, search_rises, held));
    endtask

    // three automatic restarts park the loop, and a lock clears the count
    task automatic scenario_restarts();
        logic [15:0] status;
        int frames, searches;
        logic [10:0] codes;
        bit moved;
        real offset_fail;
        begin_scenario("restarts");
        full_reset(TABLE_TT, 250.0, CTL_ENABLE, 16'h2010);
        expect_flags(0, 1, 0);
        offset_fail = 1.3 * ref_period - table_delay(TABLE_TT, 0, 0);
        path_offset = offset_fail;
        frames = 0;
        while (stuck !== 1'b1 && frames < 2000) begin
            @(posedge clk_div);
            frames++;
        end
        searches = search_rises;
        check("stuck_after_three", stuck === 1'b1 && searches == 2,
              $sformatf("stuck %b after %0d frames, %0d restarted searches before it", stuck, frames, searches));
        codes = {coarse, fine};
        moved = 1'b0;
        repeat (40) begin
            @(posedge clk_div);
            #1;
            if ({coarse, fine} != codes || search !== 1'b0 || load !== 1'b0) moved = 1'b1;
        end
        check("parked", !moved && stuck === 1'b1, "codes held, search and load low for 40 frames");
        status_read(REG_STATUS, status);
        check("status_parked", status[2] && status[7] && status[9:8] == 2'd3 && !status[0],
              $sformatf("STATUS %h", status));

        // restart by register clears stuck and the count
        reg_write(REG_CONTROL, CTL_ENABLE | CTL_RESTART);
        wait_frames(4);
        status_read(REG_STATUS, status);
        check("restart_clears", stuck === 1'b0 && !status[2] && !status[7] && status[9:8] == 2'd0,
              $sformatf("stuck %b STATUS %h", stuck, status));

        // two failed searches, then a good one
        searches = search_rises;
        frames = 0;
        while (search_rises < searches + 2 && frames < 2000) begin
            @(posedge clk_div);
            frames++;
        end
        path_offset = 0.0;
        wait_frames(200);
        status_read(REG_STATUS, status);
        check("count_cleared_by_lock", lock === 1'b1 && stuck_rises == 1 && status[9:8] == 2'd0,
              $sformatf("lock %b, stuck rises %0d, STATUS %h", lock, stuck_rises, status));
    endtask

    // a target that moves on faster than the loop, so that every search is followed
    // by a run of eight decisions, counts as restarts in a row
    task automatic scenario_runaway();
        int frames = 0;
        begin_scenario("restarts_runaway");
        full_reset(TABLE_TT, 400.0, CTL_ENABLE, 16'h2010);
        expect_flags(0, 1, 1);
        drift_per_frame = -2.0 * fine_step(TABLE_TT) / 3.0;
        while (stuck !== 1'b1 && frames < 1500) begin
            @(posedge clk_div);
            frames++;
        end
        drift_per_frame = 0.0;
        // only restarts from the extreme codes count, so it parks once the codes reach 47/31; a lock on
        // the moving target may rise between searches, and must be followed by loss of lock
        check("parked_at_extreme", stuck === 1'b1 && lock === 1'b0 && lol_rises >= lock_rises &&
                                   coarse == 6'd47 && fine == 5'd31,
              $sformatf("stuck %b after %0d frames at %0d/%0d, %0d restarted searches, %0d lock rises", stuck,
                        frames, coarse, fine, search_rises, lock_rises));
    endtask

    // path steps and a drift faster than the loop
    task automatic scenario_steps();
        int cycles, lols;
        real worst;
        bit held;
        begin_scenario("path_steps");
        full_reset(TABLE_TT, 312.5, CTL_ENABLE, 16'h2010);
        expect_flags(0, 0, 0);
        wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
        wait_frames(30);

        for (int sign = 1; sign >= -1; sign -= 2) begin
            path_offset += sign * 5.0 * fine_step(TABLE_TT);
            lock_held(2 * WINDOW, held);
            worst_error(12, worst);
            check($sformatf("step_%s5_fine", sign > 0 ? "plus_" : "minus"),
                  held && lol_rises == 0 && search_rises == 0 && worst <= 1.5 * fine_step(TABLE_TT) + 1.0,
                  $sformatf("lock held %0b, lol %0d, restarts %0d, error %.2f ps", held, lol_rises,
                            search_rises, worst));
        end

        expect_flags(0, 0, 1);
        path_offset += 20.0;
        wait_frames(40);
        check("step_20ps_lol", lol_rises == 1 && search_rises == 1,
              $sformatf("lol rises %0d, restarts %0d", lol_rises, search_rises));
        wait_lock(ref_count, 4 * LOCK_LIMIT, cycles);
        worst_error(12, worst);
        check("step_20ps_relock", cycles > 0 && lol === 1'b0 && worst <= 1.5 * fine_step(TABLE_TT) + 1.0,
              $sformatf("lock after %0d cycles, lol %b, error %.2f ps", cycles, lol, worst));

        wait_frames(30);
        lols = lol_rises;
        drift_per_frame = -2.0 * fine_step(TABLE_TT) / 3.0;
        cycles = 0;
        while (search_rises < 2 && cycles < 200) begin
            @(posedge clk_div);
            cycles++;
        end
        drift_per_frame = 0.0;
        check("fast_drift", lol_rises == lols + 1 && search_rises == 2,
              $sformatf("lol rises %0d, restarts %0d after %0d frames of drift", lol_rises - lols,
                        search_rises - 1, cycles));
        wait_lock(ref_count, 4 * LOCK_LIMIT, cycles);
        check("fast_drift_relock", cycles > 0, $sformatf("lock after %0d cycles", cycles));
    endtask

    // outages of the reference (R3, R4, R28)
    task automatic outage_checks(input real duration, input bit long_outage, input bit new_rate,
                                 input string name);
        logic [10:0] codes;
        int lors, searches, stucks, cycles, rises;
        longint back;
        realtime stopped, returned;
        bit held, low_during;
        codes = {coarse, fine};
        lors = lor_rises;
        searches = search_rises;
        stucks = stuck_rises;
        stopped = $realtime;
        #(duration);
        low_during = lock === 1'b0;
        check($sformatf("%s_codes_held", name), {coarse, fine} == codes,
              $sformatf("codes %0d/%0d before, %0d/%0d at the return", codes[10:5], codes[4:0], coarse, fine));
        if (long_outage)
            check($sformatf("%s_lor", name),
                  lor_rises == lors + 1 && low_during && last_lor_rise - stopped <= 8.0 * hk_period,
                  $sformatf("lor rises %0d, %.1f clk_hk cycles after the stop, lock low %0b", lor_rises - lors,
                            (last_lor_rise - stopped) / hk_period, low_during));
        else if (duration < 4.0 * hk_period)
            check($sformatf("%s_no_lor", name), lor_rises == lors, $sformatf("lor rises %0d", lor_rises - lors));
        back = ref_count;
        rises = lock_rises;
        resume_reference();
        if (long_outage) begin
            returned = $realtime;
            while (lor === 1'b1 && $realtime - returned < 20.0 * hk_period) @(clk_hk);
            check($sformatf("%s_lor_falls", name), lor === 1'b0 && $realtime - returned <= 5.0 * hk_period,
                  $sformatf("lor fell %.1f clk_hk cycles after the return", ($realtime - returned) / hk_period));
        end
        if (new_rate) begin
            wait_lock(back, 8 * LOCK_LIMIT, cycles);
            wait_hk(4 * WINDOW);
            wait_lock(ref_count, 8 * LOCK_LIMIT, cycles);
            lock_held(3 * WINDOW, held);
            check($sformatf("%s_relock", name),
                  held && search_rises > searches && abs_real(error_now()) <= 1.5 * fine_step(table_index) + 1.0,
                  $sformatf("restarts %0d, lock held %0b, error %.2f ps", search_rises - searches, held,
                            error_now()));
        end else begin
            // lor can still rise after the return, two samples late
            wait_hk(10);
            wait_lock(back, 4 * LOCK_LIMIT, cycles);
            if (lock_rises == rises && cycles >= 0) cycles = 0;
            else if (cycles >= 0) cycles = int'(last_lock_rise - back);
            lock_held(4 * WINDOW, held);
            check($sformatf("%s_relock", name), cycles >= 0 && cycles <= RELOCK_LIMIT && held,
                  $sformatf("lock %0d cycles after the return, held for four windows %0b", cycles, held));
            $display("summary relock %s: %0d", name, cycles);
            check($sformatf("%s_no_restart", name), search_rises == searches && stuck_rises == stucks,
                  $sformatf("restarts %0d, stuck rises %0d", search_rises - searches, stuck_rises - stucks));
        end
    endtask

    task automatic scenario_outages(input real period, input string label);
        int cycles;
        bit found;
        string level_name;
        begin_scenario($sformatf("outage_%s", label));
        full_reset(TABLE_TT, period, CTL_ENABLE, 16'h2010);
        expect_flags(1, 0, 0);
        wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
        find_window_phase();
        wait_lock(ref_count, 4 * LOCK_LIMIT, cycles);

        for (int level = 1; level >= 0; level--) begin
            if (level) level_name = "high";
            else level_name = "low";

            wait_window_cycle(0);
            stop_reference(level);
            outage_checks(5.0e6, 1, 0, $sformatf("window_start_%s", level_name));

            wait_window_cycle(16);
            stop_reference(level);
            outage_checks(5.0e6, 1, 0, $sformatf("mid_window_%s", level_name));

            wait_window_cycle(WINDOW - 1);
            stop_reference(level);
            outage_checks(5.0e6, 1, 0, $sformatf("window_end_%s", level_name));

            wait_code_change();
            @(posedge clk_div);
            stop_reference(level);
            outage_checks(5.0e6, 1, 0, $sformatf("between_reads_%s", level_name));

            drift_to_handover(0.1, 3000, found);
            check($sformatf("handover_found_%s", level_name), found, "a handover for the outage");
            stop_reference(level);
            outage_checks(5.0e6, 1, 0, $sformatf("handover_%s", level_name));
        end

        stop_reference(1);
        outage_checks(30.0e3, 0, 0, "short_30ns");
        stop_reference(0);
        outage_checks(45.0e3, 0, 0, "short_45ns");
    endtask

    task automatic scenario_outage_search();
        int cycles;
        begin_scenario("outage_search");
        full_reset(TABLE_TT, 250.0, CTL_ENABLE, 16'h2010);
        expect_flags(1, 0, 0);
        wait_ref(150);
        stop_reference(1);
        #5.0e6;
        resume_reference();
        wait_lock(ref_count, 4 * LOCK_LIMIT, cycles);
        check("lock_after_return", cycles > 0 && cycles <= LOCK_LIMIT && stuck_rises == 0 && lor_rises == 1,
              $sformatf("lock %0d cycles after the return, stuck rises %0d, lor rises %0d", cycles,
                        stuck_rises, lor_rises));
        check("error", abs_real(error_now()) <= 1.5 * fine_step(TABLE_TT) + 1.0,
              $sformatf("error %.2f ps", error_now()));
    endtask

    task automatic scenario_outage_new_rate();
        int cycles;
        begin_scenario("outage_new_rate");
        full_reset(TABLE_TT, 250.0, CTL_ENABLE, 16'h2010);
        expect_flags(1, 0, 1);
        wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
        wait_hk(3 * WINDOW);
        stop_reference(0);
        ref_period = 312.5;
        outage_checks(5.0e6, 1, 1, "return_3g2");
    endtask

    // frequency steps, instant and ramped (R19, R29)
    task automatic ramp_period(input real target, input real duration);
        real start = ref_period;
        realtime begin_time = $realtime;
        while ($realtime - begin_time < duration) begin
            @(ref_edge);
            ref_period = start + (target - start) * ($realtime - begin_time) / duration;
        end
        ref_period = target;
    endtask

    task automatic scenario_frequency_step(input real from_period, input real to_period, input real ramp,
                                           input bit restart_expected, input string label);
        int cycles, searches;
        bit held;
        real worst;
        begin_scenario($sformatf("frequency_%s", label));
        full_reset(TABLE_TT, from_period, CTL_ENABLE, 16'h2010);
        // every step here moves the period by about eight fine steps or more, so loss of lock may rise
        expect_flags(0, 0, 1);
        wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
        wait_hk(3 * WINDOW);
        searches = search_rises;
        if (ramp > 0.0)
            ramp_period(to_period, ramp);
        else
            ref_period = to_period;
        wait_hk(10 * WINDOW);
        wait_lock(ref_count, 8 * LOCK_LIMIT, cycles);
        lock_held(3 * WINDOW, held);
        worst_error(12, worst);
        check("lock_held", held && worst <= 1.5 * fine_step(TABLE_TT) + 1.0,
              $sformatf("lock held for three windows %0b, error %.2f ps against one period, path %.1f ps",
                        held, worst, path_of(coarse, fine)));
        if (restart_expected)
            check("restarted", search_rises > searches, $sformatf("%0d restarts", search_rises - searches));
        else
            // a walk of eight decisions may restart through loss of lock; the rate rule must not
            check("no_rate_restart", search_rises - searches == lol_rises,
                  $sformatf("%0d restarts, %0d of them from loss of lock", search_rises - searches, lol_rises));
    endtask

    logic [2:0] patterns [0:5] = '{3'b001, 3'b010, 3'b100, 3'b011, 3'b101, 3'b110};

    // one wrong read in three must not change a decision, two must (R18)
    task automatic scenario_corrupt_search();
        logic truth;
        int expected;
        begin_scenario("corrupt_search");
        for (int p = 0; p < 6; p++) begin
            full_reset(TABLE_TT, 250.0, CTL_ENABLE, 16'h2010);
            expect_flags(0, 0, 0);
            wait_code_change();
            corrupt_first = div_edges + 1;
            corrupt_pattern = patterns[p];
            truth = detect(path_of(coarse, fine), 1'b1);
            if (p >= 3) truth = ~truth;
            expected = truth ? coarse + coarse / 2 : coarse / 2;
            wait_frames(3);
            #2;
            corrupt_first = -10;
            check($sformatf("pattern_%b", patterns[p]), coarse == expected,
                  $sformatf("coarse %0d after the decision, expected %0d", coarse, expected));
        end
    endtask

    task automatic scenario_corrupt_track();
        int cycles;
        logic truth;
        real earlier;
        begin_scenario("corrupt_track");
        full_reset(TABLE_TT, 250.0, CTL_ENABLE, 16'h2010);
        expect_flags(0, 0, 0);
        wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
        wait_frames(12);
        for (int round = 0; round < 2; round++)
            for (int p = 0; p < 6; p++) begin
                wait_code_change();
                corrupt_first = div_edges + 1;
                corrupt_pattern = patterns[p];
                truth = detect(path_of(coarse, fine), 1'b0);
                if (p >= 3) truth = ~truth;
                earlier = path_of(coarse, fine);
                wait_frames(3);
                #2;
                corrupt_first = -10;
                check($sformatf("pattern_%b_%0d", patterns[p], round),
                      last_change_edge == div_edges && (path_of(coarse, fine) > earlier) == truth,
                      $sformatf("path %.2f -> %.2f ps, decision expected %s", earlier, path_of(coarse, fine),
                                truth ? "up  " : "down"));
                wait_frames(9);
            end
    endtask

    // slow drift across handovers (R14, R26)
    real worst_handover [0:TABLE_COUNT-1];

    task automatic drift_across(input real per_frame, input int handovers, input int limit, output int made);
        int earlier = handovers_up + handovers_down;
        int frames = 0;
        drift_per_frame = per_frame;
        while (handovers_up + handovers_down - earlier < handovers && frames < limit) begin
            @(posedge clk_div);
            frames++;
        end
        wait_frames(40);
        drift_per_frame = 0.0;
        made = handovers_up + handovers_down - earlier;
    endtask

    // a drift one way across a number of handovers and back, each handover judged against two fine steps
    task automatic drift_there_and_back(input int t, input real per_frame, input int handovers, input int limit);
        int made;
        handover_limit = 2.0 * fine_step(t);
        max_run = 0;
        drift_across(-per_frame, handovers, limit, made);
        drift_across(per_frame, handovers, limit, made);
        handover_limit = 0.0;
    endtask

    task automatic scenario_drift(input int t, input real period, input string label);
        int cycles;
        real limit;
        begin_scenario($sformatf("drift_%s_%s", table_name[t], label));
        full_reset(t, period, CTL_ENABLE, 16'h2010);
        expect_flags(0, 0, 0);
        jitter_rms = 0.3;
        wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
        wait_frames(12);
        limit = 2.0 * fine_step(t);
        // towards the longer end of the line first, then back
        drift_there_and_back(t, coarse < 24 ? 0.1 : -0.1, 6, 8000);
        if (handover_worst > worst_handover[t]) worst_handover[t] = handover_worst;
        $display("summary handover_error %s %s: worst %.2f ps, limit %.2f ps, %0d handovers up, %0d down",
                 table_name[t], label, handover_worst, limit, handovers_up, handovers_down);
        check("handovers", handovers_up >= 5 && handovers_down >= 5,
              $sformatf("%0d up, %0d down", handovers_up, handovers_down));
        check("handover_error", handover_misses == 0,
              $sformatf("%0d handovers with |error| above %.2f ps, worst %.2f ps", handover_misses, limit,
                        handover_worst));
        check("no_run_of_eight", max_run < 8 && lol_rises == 0 && search_rises == 0,
              $sformatf("longest run %0d, lol %0d, restarts %0d", max_run, lol_rises, search_rises));
    endtask

    task automatic scenario_drift_ratio_pairs();
        int t = TABLE_SS;
        int cycles, widest = -1;
        real target, limit;
        logic [15:0] ratio;
        begin_scenario("drift_ss_pairs");
        // largest step whose code is reached at 2.4 to 4.1 GHz with fine 24
        for (int c = 1; c < COARSE_MAX - 2; c++) begin
            target = table_delay(t, c, 24);
            if (target > 250.0 && target < 410.0 && (widest < 0 || coarse_step(t, c) > coarse_step(t, widest)))
                widest = c;
        end
        full_reset(t, table_delay(t, widest, 24), CTL_ENABLE, 16'h2010);
        expect_flags(0, 0, 0);
        wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
        status_read(REG_RATIO, ratio);
        $display("summary pair_calibration: coarse %0d/%0d step %.2f ps, next %.2f ps, ratio %0d calibrated %0d",
                 widest, widest + 1, coarse_step(t, widest), coarse_step(t, widest + 1), ratio[4:0], ratio[15]);
        check("calibrated_on_large_step", ratio[15] === 1'b1 && search_end_coarse == widest + 1,
              $sformatf("calibrated %b, search ended at %0d/%0d", ratio[15], search_end_coarse, search_end_fine));
        limit = 2.0 * fine_step(t);
        // the lock sits at coarse widest + 1, so the next pair up is crossed first
        drift_there_and_back(t, 0.1, 3, 6000);
        $display("summary handover_error ss_pairs: worst %.2f ps, limit %.2f ps", handover_worst, limit);
        check("handover_error", handover_misses == 0 && handovers_up >= 2 && handovers_down >= 2,
              $sformatf("%0d of %0d handovers above %.2f ps, worst %.2f ps", handover_misses,
                        handovers_up + handovers_down, limit, handover_worst));
        check("no_run_of_eight", max_run < 8 && lol_rises == 0 && search_rises == 0,
              $sformatf("longest run %0d, lol %0d, restarts %0d", max_run, lol_rises, search_rises));
        if (handover_worst > worst_handover[t]) worst_handover[t] = handover_worst;
    endtask

    // a target next to path(0,0) (R20)
    task automatic scenario_near_zero();
        int cycles, frames;
        real step = fine_step(TABLE_TT);
        begin_scenario("near_zero");
        full_reset(TABLE_TT, 250.0, CTL_ENABLE, 16'h2010);
        expect_flags(0, 0, 0);
        path_offset = ref_period - table_delay(TABLE_TT, 0, 0) - 0.4 * step;
        wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
        check("above_locks", cycles > 0 && search_rises == 0 && coarse == 0 && fine <= 1,
              $sformatf("lock after %0d cycles at %0d/%0d, restarts %0d", cycles, coarse, fine, search_rises));
        wait_frames(60);
        check("above_holds", lock === 1'b1 && search_rises == 0, $sformatf("restarts %0d", search_rises));

        full_reset(TABLE_TT, 250.0, CTL_ENABLE, 16'h2010);
        expect_flags(0, 1, 0);
        path_offset = ref_period - table_delay(TABLE_TT, 0, 0) + 0.6 * step;
        while (search === 1'b1 && ref_count - release_ref < 4 * LOCK_LIMIT) @(ref_edge);
        check("below_tracks", search === 1'b0 && coarse == 0 && fine == 0,
              $sformatf("search %b at %0d/%0d", search, coarse, fine));
        frames = 0;
        while (search_rises == 0 && frames < 40) begin
            @(posedge clk_div);
            frames++;
        end
        check("below_restarts", search_rises == 1 && frames >= 20 && frames <= 30 && lock_rises == 0,
              $sformatf("restart %0d frames after the search ended, lock rises %0d", frames, lock_rises));
    endtask

    // targets across one coarse interval in 50 steps
    task automatic scenario_sweep(input int t);
        int cycles, worst_cycles = 0, missed = 0, restarted = 0, large_error = 0, c = 12;
        real worst, worst_error = 0.0;
        begin_scenario($sformatf("sweep_%s", table_name[t]));
        for (int k = 0; k < 50; k++) begin
            full_reset(t, 312.5, CTL_ENABLE, 16'h2010);
            expect_flags(0, 0, 0);
            path_offset = ref_period - table_delay(t, c, 16) - (k + 0.5) / 50.0 * coarse_step(t, c);
            wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
            if (cycles < 0 || cycles > LOCK_LIMIT) missed++;
            if (cycles > worst_cycles) worst_cycles = cycles;
            worst_error(15, worst);
            if (worst > 1.5 * fine_step(t) + 1.0) large_error++;
            if (worst > worst_error) worst_error = worst;
            if (search_rises != 0) restarted++;
        end
        check("lock", missed == 0, $sformatf("%0d of 50 targets missed lock within %0d cycles, worst %0d",
                                             missed, LOCK_LIMIT, worst_cycles));
        check("no_restart", restarted == 0, $sformatf("%0d of 50 targets restarted", restarted));
        check("error", large_error == 0, $sformatf("%0d targets above %.2f ps, worst %.2f ps", large_error,
                                                   1.5 * fine_step(t) + 1.0, worst_error));
    endtask

    // calibration that can't succeed
    task automatic scenario_calibration_fails();
        logic [15:0] status, ratio;
        int wrong, c = 9;
        real target_fraction, error, limit;
        begin_scenario("calibration_narrow_fine");
        limit = 1.5 * fine_step(TABLE_SS_NARROW) + 1.0;
        for (int k = 0; k < 5; k++) begin
            target_fraction = 0.1 + 0.2 * k;
            full_reset(TABLE_SS_NARROW, 312.5, CTL_ENABLE, 16'h2010);
            expect_flags(0, 1, 0);
            path_offset = ref_period - table_delay(TABLE_SS_NARROW, c, 0) - target_fraction * coarse_step(TABLE_SS_NARROW, c);
            wrong = 0;
            repeat (500) begin
                @(posedge clk_div);
                #(ref_period * 5.0);
                error = abs_real(error_now());
                if (lock === 1'b1 && error > limit) wrong++;
            end
            status_read(REG_STATUS, status);
            reg_read(REG_RATIO, ratio);
            check($sformatf("target_%0d_outcome", k),
                  stuck === 1'b1 || (!status[5] && ratio[4:0] == RATIO_RESET),
                  $sformatf("target %.1f of coarse step %0d: stuck %b, lock %b, calibrated %b, ratio %0d, codes %0d/%0d",
                            target_fraction, c, stuck, lock, status[5], ratio[4:0], coarse, fine));
            check($sformatf("target_%0d_no_wrong_lock", k), wrong == 0,
                  $sformatf("%0d locked frames with |error| above %.2f ps", wrong, limit));
        end

        begin_scenario("calibration_out_of_range");
        full_reset(TABLE_SS_W2, 1000.0 / 4.3, CTL_ENABLE, 16'h2010);
        expect_flags(0, 1, 1);
        wait_hk(12 * WINDOW);
        check("stuck", stuck === 1'b1 && lock === 1'b0, $sformatf("stuck %b lock %b at 4.3 GHz", stuck, lock));
    endtask

    // registers
    task automatic scenario_registers();
        logic [15:0] value, status, spare;
        logic [15:0] expected [0:15];
        int cycles, c, f, frames, bad;
        bit found, held;
        logic [10:0] codes;
        begin_scenario("registers");
        hold_loop();
        reg_rst_n = 1'b0;
        table_index = TABLE_TT;
        ref_period = 250.0;
        path_offset = 0.0;
        wait_hk(3);
        reg_rst_n = 1'b1;
        hk_release = hk_count;
        for (int a = 0; a < 16; a++) expected[a] = 16'h0000;
        expected[REG_CONTROL] = 16'h0001;
        expected[REG_OVERRIDE] = 16'h2010;
        expected[REG_RATIO] = 16'h0404;
        bad = 0;
        for (int a = 0; a < 16; a++) begin
            if (a == REG_STATUS || a == REG_CODES) continue;
            reg_read(a[3:0], value);
            if (value !== expected[a]) begin
                bad++;
                $display("register %0d reads %h after reset, expected %h", a, value, expected[a]);
            end
        end
        check("reset_values", bad == 0, $sformatf("%0d registers off their reset value", bad));

        reg_write(REG_OVERRIDE, 16'h1a07);
        reg_read(REG_OVERRIDE, value);
        check("override_rw", value == 16'h1a07, $sformatf("OVERRIDE %h", value));
        reg_write(REG_CONTROL, CTL_ENABLE | CTL_RESTART | CTL_START_TRACK);
        reg_read(REG_CONTROL, value);
        check("control_rw", value == 16'h0011, $sformatf("CONTROL %h after writing 0013", value));
        wait_frames(4);
        check("preset_shown", coarse == 6'h1a && fine == 5'd7 && search === 1'b0 && load === 1'b1,
              $sformatf("codes %0d/%0d search %b load %b", coarse, fine, search, load));
        reg_write(REG_OVERRIDE, 16'h3c05);
        wait_hk(1);
        wait_frames(26);
        check("override_above_47", coarse == 47 && fine == 5, $sformatf("codes %0d/%0d for OVERRIDE 3c05", coarse, fine));
        reg_write(REG_CONTROL, CTL_ENABLE);
        reg_write(REG_OVERRIDE, 16'h2010);
        reg_write(REG_STATUS, 16'hffff);
        reg_write(REG_LOCK_COUNT, 16'hffff);
        reg_write(REG_RATE_LOCKED, 16'hffff);
        reg_write(4'd12, 16'hffff);
        reg_read(REG_LOCK_COUNT, value);
        reg_read(REG_RATE_LOCKED, status);
        reg_read(4'd12, spare);
        check("read_only", value == 16'd0 && status == 16'd0 && spare == 16'd0,
              $sformatf("LOCK_COUNT %h RATE_LOCKED %h address 12 %h after writes", value, status, spare));

        // run, lock, and the status registers
        wait_hk(2);
        clear_counts();
        @(ref_edge);
        #(ref_period / 3.0);
        release_loop();
        expect_flags(1, 0, 1);
        wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
        wait_hk(3 * WINDOW);
        status_read(REG_STATUS, status);
        check("status_locked", status[0] && !status[1] && !status[2] && !status[3] && !status[4] && !status[10],
              $sformatf("STATUS %h", status));
        reg_read(REG_LOCK_COUNT, value);
        check("lock_count", value == 16'd1, $sformatf("LOCK_COUNT %0d", value));
        reg_read(REG_RATE, value);
        check("rate", abs_int(int'(value[9:0]) - 160) <= 1, $sformatf("RATE %0d", value[9:0]));
        reg_read(REG_RATE_LOCKED, value);
        check("rate_locked", value[15] && abs_int(int'(value[9:0]) - 160) <= 1,
              $sformatf("RATE_LOCKED %h", value));

        // ratio writes
        reg_read(REG_RATIO, spare);
        reg_write(REG_RATIO, 16'd2);
        status_read(REG_STATUS, status);
        reg_read(REG_RATIO, value);
        check("ratio_refused_low", status[11] && value == spare,
              $sformatf("STATUS %h, RATIO %h before and %h after", status, spare, value));
        reg_write(REG_RATIO, 16'd25);
        status_read(REG_STATUS, status);
        reg_read(REG_RATIO, value);
        check("ratio_refused_high", status[11] && value == spare,
              $sformatf("STATUS %h, RATIO %h", status, value));
        reg_write(REG_RATIO, 16'd10);
        status_read(REG_STATUS, status);
        reg_read(REG_RATIO, value);
        check("ratio_taken", !status[11] && !status[10] && value[4:0] == 5'd10,
              $sformatf("STATUS %h RATIO %h", status, value));
        episode_ratio = 10;
        frames = monitor_count[M_RATIO];
        drift_to_handover(0.1, 3000, found);
        check("ratio_used", found && monitor_count[M_RATIO] == frames && episode_ratio == 10,
              $sformatf("handover found %0b, ratio %0d", found, episode_ratio));

        // freeze
        wait_frames(30);
        reg_write(REG_CONTROL, CTL_ENABLE | CTL_FREEZE);
        wait_taken();
        codes = {coarse, fine};
        path_offset += 4.0 * fine_step(TABLE_TT);
        frames = 0;
        repeat (40) begin
            @(posedge clk_div);
            #1;
            if ({coarse, fine} != codes) frames++;
        end
        check("freeze", frames == 0, $sformatf("%0d frames with moved codes", frames));
        status_read(REG_CODES, value);
        check("codes", value[13:8] == coarse && value[4:0] == fine,
              $sformatf("CODES %h, outputs %0d/%0d", value, coarse, fine));
        reg_write(REG_CONTROL, CTL_ENABLE);
        wait_frames(40);
        check("unfreeze", abs_real(error_now()) <= 1.5 * fine_step(TABLE_TT) + 1.0 && search_rises == 0,
              $sformatf("error %.2f ps", error_now()));

        // override in tracking, far, then search again
        wait_frames(12);
        c = coarse + 5;
        f = fine > 15 ? 2 : 29;
        walk = 1'b1;
        reg_write(REG_OVERRIDE, {2'b00, c[5:0], 3'b000, f[4:0]});
        reg_write(REG_CONTROL, CTL_ENABLE | CTL_OVERRIDE);
        frames = 0;
        while ((coarse != c || fine != f) && frames < 100) begin
            @(posedge clk_div);
            frames++;
        end
        codes = {coarse, fine};
        wait_frames(30);
        check("override_tracking", {coarse, fine} == codes && coarse == c && fine == f && search === 1'b0,
              $sformatf("codes %0d/%0d after %0d frames, override %0d/%0d", coarse, fine, frames, c, f));
        reg_write(REG_CONTROL, CTL_ENABLE);
        walk = 1'b0;
        wait_taken();
        wait_lock(ref_count, 4 * LOCK_LIMIT, cycles);
        check("override_cleared_searches", search_rises == 1 && cycles > 0,
              $sformatf("restarts %0d, lock after %0d cycles", search_rises, cycles));

        // override near the lock, then tracking from it
        wait_frames(12);
        nearest_codes(TABLE_TT, ref_period - path_offset - 2.0 * fine_step(TABLE_TT), c, f);
        walk = 1'b1;
        reg_write(REG_OVERRIDE, {2'b00, c[5:0], 3'b000, f[4:0]});
        reg_write(REG_CONTROL, CTL_ENABLE | CTL_OVERRIDE | CTL_START_TRACK);
        frames = 0;
        while ((coarse != c || fine != f) && frames < 100) begin
            @(posedge clk_div);
            frames++;
        end
        reg_write(REG_CONTROL, CTL_ENABLE | CTL_START_TRACK);
        walk = 1'b0;
        wait_taken();
        wait_lock(ref_count, 4 * LOCK_LIMIT, cycles);
        check("override_start_track", search_rises == 1 && cycles > 0 &&
              abs_real(error_now()) <= 1.5 * fine_step(TABLE_TT) + 1.0,
              $sformatf("restarts %0d, lock after %0d cycles, error %.2f ps", search_rises - 1, cycles, error_now()));
        reg_write(REG_CONTROL, CTL_ENABLE);
        wait_taken();

        // override in search
        reg_write(REG_CONTROL, CTL_ENABLE | CTL_RESTART);
        wait_taken();
        check("restart", search === 1'b1 && search_rises == 2, $sformatf("search %b restarts %0d", search, search_rises));
        wait_hk(4);
        reg_read(REG_RATE_LOCKED, value);
        check("rate_locked_cleared_in_search", !value[15], $sformatf("RATE_LOCKED %h", value));
        wait_frames(6);
        walk = 1'b1;
        reg_write(REG_OVERRIDE, 16'h0a05);
        reg_write(REG_CONTROL, CTL_ENABLE | CTL_OVERRIDE);
        frames = 0;
        while ((coarse != 10 || fine != 5) && frames < 100) begin
            @(posedge clk_div);
            frames++;
        end
        wait_frames(20);
        check("override_search", coarse == 10 && fine == 5 && search === 1'b0,
              $sformatf("codes %0d/%0d search %b after %0d frames", coarse, fine, search, frames));
        reg_write(REG_CONTROL, CTL_ENABLE);
        walk = 1'b0;
        wait_taken();
        wait_lock(ref_count, 4 * LOCK_LIMIT, cycles);
        check("override_search_cleared", cycles > 0 && search_rises == 3,
              $sformatf("lock after %0d cycles, restarts %0d", cycles, search_rises));

        // a step that loses lock
        wait_hk(3 * WINDOW);
        path_offset += 20.0;
        wait_frames(40);
        wait_lock(ref_count, 4 * LOCK_LIMIT, cycles);
        status_read(REG_LOL_COUNT, value);
        reg_read(REG_LOCK_COUNT, status);
        check("lol_count", value == lol_rises && status == lock_rises && lol_rises == 1,
              $sformatf("LOL_COUNT %0d LOCK_COUNT %0d, lol rises %0d, lock rises %0d", value, status,
                        lol_rises, lock_rises));

        // writes while the reference is stopped
        wait_hk(3 * WINDOW);
        stop_reference(0);
        wait_hk(10);
        reg_write(REG_RATIO, 16'd9);
        wait_hk(20);
        reg_read(REG_STATUS, status);
        check("pending_while_stopped", status[10] && status[3], $sformatf("STATUS %h", status));
        resume_reference();
        wait_lock(ref_count, 4 * LOCK_LIMIT, cycles);
        status_read(REG_STATUS, status);
        reg_read(REG_RATIO, value);
        check("taken_on_return", !status[10] && value[4:0] == 5'd9 && cycles > 0,
              $sformatf("STATUS %h RATIO %h, lock after %0d cycles", status, value, cycles));

        // enable
        hold = 1'b1;
        reg_write(REG_CONTROL, 16'h0000);
        in_reset = 1'b1;
        wait_frames(4);
        check("disabled", coarse == 32 && fine == 16 && search === 1'b1 && load === 1'b1 && lock === 1'b0,
              $sformatf("codes %0d/%0d search %b load %b lock %b", coarse, fine, search, load, lock));
        in_reset = 1'b0;
        reg_write(REG_CONTROL, CTL_ENABLE);
        release_ref = ref_count;
        last_change_edge = -100;
        hold_until = div_edges + 6;
        hold_release = 1'b1;
        wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
        check("enabled", cycles > 0 && cycles <= LOCK_LIMIT + 40, $sformatf("lock after %0d cycles", cycles));
    endtask

    // register restarts taken zero, one and two frames after a tracking decision
    task automatic scenario_restart_phase();
        int cycles, spacing;
        begin_scenario("restart_phase");
        full_reset(TABLE_TT, 250.0, CTL_ENABLE, 16'h2010);
        expect_flags(0, 0, 0);
        wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
        for (int delay = 0; delay < 3; delay++) begin
            spacing = monitor_count[M_SPACING];
            wait_frames(12);
            wait_code_change();
            wait_frames(delay);
            reg_write(REG_CONTROL, CTL_ENABLE | CTL_RESTART);
            wait_taken();
            wait_lock(ref_count, 4 * LOCK_LIMIT, cycles);
            check($sformatf("restart_%0d", delay), cycles > 0 && monitor_count[M_SPACING] == spacing,
                  $sformatf("lock %0d cycles after the restart was taken, %0d code changes under three frames apart",
                            cycles, monitor_count[M_SPACING] - spacing));
        end
    endtask

    // reset during a handover and during loss of reference
    task automatic scenario_reset_cases();
        int cycles;
        bit found;
        logic [10:0] codes;
        begin_scenario("reset_in_handover");
        full_reset(TABLE_SS, 320.0, CTL_ENABLE, 16'h2010);
        expect_flags(1, 0, 0);
        wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
        drift_to_handover(0.1, 3000, found);
        #(ref_period * 1.5);
        codes = {coarse, fine};
        hold_loop();
        #1;
        check("held_to_edge", {coarse, fine} == codes && search === 1'b0 && lock === 1'b0,
              $sformatf("codes %0d/%0d search %b lock %b before the next clk_div edge", coarse, fine, search, lock));
        @(posedge clk_div);
        #1;
        check("reset_values", found && coarse == 32 && fine == 16 && search === 1'b1 && load === 1'b1 &&
              lock === 1'b0 && lol === 1'b0 && stuck === 1'b0,
              $sformatf("codes %0d/%0d search %b load %b lock %b lol %b stuck %b", coarse, fine, search, load,
                        lock, lol, stuck));
        wait_frames(4);
        #(ref_period / 3.0);
        clear_counts();
        release_loop();
        wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
        check("relock", cycles > 0 && cycles <= LOCK_LIMIT, $sformatf("lock after %0d cycles", cycles));

        begin_scenario("reset_in_lor");
        wait_hk(3 * WINDOW);
        stop_reference(1);
        for (int i = 0; i < 100 && lor !== 1'b1; i++) @(posedge clk_hk);
        wait_hk(5);
        codes = {coarse, fine};
        hold_loop();
        wait_hk(20);
        check("held_while_stopped", {coarse, fine} == codes && search === 1'b0 && lock === 1'b0,
              $sformatf("codes %0d/%0d search %b lock %b with clk_div stopped", coarse, fine, search, lock));
        clear_counts();
        release_loop();
        wait_hk(100);
        resume_reference();
        @(posedge clk_div);
        #1;
        check("reset_values", coarse == 32 && fine == 16 && search === 1'b1 && load === 1'b1 && lock === 1'b0,
              $sformatf("codes %0d/%0d search %b load %b lock %b at the first clk_div edge after the return",
                        coarse, fine, search, load, lock));
        wait_lock(ref_count, 4 * LOCK_LIMIT, cycles);
        check("lock_after_return", cycles > 0 && cycles <= LOCK_LIMIT && lor === 1'b0,
              $sformatf("lock %0d cycles after the return, lor %b", cycles, lor));
    endtask

    // start in tracking from codes written while the loop is held and before clk_div first runs
    task automatic scenario_preset();
        int c, f, cycles, frames;
        logic [5:0] first_coarse;
        logic [4:0] first_fine;
        logic [15:0] ratio;
        bit preset_ok;
        begin_scenario("preset_track");
        nearest_codes(TABLE_TT, 250.0, c, f);
        f = f >= 4 ? f - 4 : f + 4;
        expect_flags(1, 0, 0);
        stop_reference(0);
        hold_loop();
        reg_rst_n = 1'b0;
        table_index = TABLE_TT;
        ref_period = 250.0;
        path_offset = 0.0;
        wait_hk(3);
        reg_rst_n = 1'b1;
        wait_hk(3);
        reg_write(REG_OVERRIDE, {2'b00, c[5:0], 3'b000, f[4:0]});
        reg_write(REG_RATIO, 16'd7);
        reg_write(REG_CONTROL, CTL_ENABLE | CTL_START_TRACK);
        #1;
        preset_ok = coarse == c && fine == f && search === 1'b0 && load === 1'b1;
        resume_reference();
        wait_frames(5);
        preset_ok = preset_ok && coarse == c && fine == f && search === 1'b0;
        check("preset_in_reset", preset_ok, $sformatf("codes %0d/%0d search %b load %b, preset %0d/%0d",
                                                      coarse, fine, search, load, c, f));
        for (int i = 0; i < 100 && lor === 1'b1; i++) @(posedge clk_hk);
        wait_hk(2);
        clear_counts();
        expect_flags(0, 0, 0);
        @(ref_edge);
        #(ref_period / 3.0);
        release_loop();
        frames = 0;
        while (coarse == c && fine == f && frames < 20) begin
            @(posedge clk_div);
            #1;
            if (search !== 1'b0) frames = 100;
            frames++;
        end
        first_coarse = coarse;
        first_fine = fine;
        wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
        status_read(REG_RATIO, ratio);
        check("ratio_preset", ratio == 16'h0707, $sformatf("RATIO %h after writing 7 in reset", ratio));
        check("tracks_from_preset",
              search_rises == 0 && first_coarse == c && (first_fine == f + 1 || first_fine + 1 == f) && cycles > 0 &&
              abs_real(error_now()) <= 1.5 * fine_step(TABLE_TT) + 1.0,
              $sformatf("first step to %0d/%0d, restarts %0d, lock after %0d cycles, error %.2f ps",
                        first_coarse, first_fine, search_rises, cycles, error_now()));
    endtask

    // a RATIO or OVERRIDE write on one of the first four clk_hk edges after the register reset, with
    // the loop held by rst_n and the reference running. A refused write is made again once ready
    string ready_outcome [0:1][1:4];

    task automatic scenario_ready(input bit ratio_write, input int edge_number);
        logic [3:0] addr;
        logic [15:0] data, reset_value, status, value;
        string name, outcome;
        bit ready, early, flagged, taken, unchanged;
        int c, f, cycles, misses;
        bit found;
        name = ratio_write ? "ratio" : "override";
        addr = ratio_write ? REG_RATIO : REG_OVERRIDE;
        data = ratio_write ? 16'h0009 : 16'h1a07;
        reset_value = ratio_write ? 16'h0404 : 16'h2010;
        begin_scenario($sformatf("ready_%s_%0d", name, edge_number));
        expect_flags(0, 0, 0);
        begin_reset(TABLE_TT, 250.0);

        // release mid-cycle, write on the chosen rising edge after it
        @(negedge clk_hk);
        reg_rst_n = 1'b1;
        hk_release = hk_count;
        repeat (edge_number - 1) @(negedge clk_hk);
        reg_addr = REG_STATUS;
        #1;
        ready = reg_rdata[12];
        early = reg_rdata[13];
        reg_write_here(addr, data);

        // outcome, with RATIO read back through the clk_div side
        status_read(REG_STATUS, status);
        flagged = status[13];
        if (ratio_write) status_read(addr, value);
        else reg_read(addr, value);
        taken = value == (ratio_write ? 16'h0909 : data);
        unchanged = value == reset_value;
        check("taken_or_flagged", (taken && !flagged) || (unchanged && flagged),
              $sformatf("%s %h after writing %h on edge %0d, STATUS %h", name, value, data, edge_number,
                        status));
        check("ready_bit", !early && taken == ready && status[12],
              $sformatf("STATUS[12] %b and STATUS[13] %b before the edge, taken %b, STATUS %h after",
                        ready, early, taken, status));
        outcome = "lost";
        if (taken) outcome = "taken";
        else if (flagged) outcome = "refused";
        ready_outcome[ratio_write][edge_number] = outcome;
        check("ready_edge", taken == (edge_number >= 3), $sformatf("write on edge %0d %s", edge_number, outcome));

        // flag held over a taken write, then cleared by writing 1
        if (flagged) begin
            wait_hk(20);
            reg_write(addr, data);
            if (ratio_write) status_read(addr, value);
            else reg_read(addr, value);
            reg_read(REG_STATUS, status);
            check("flag_held", status[13] && value == (ratio_write ? 16'h0909 : data),
                  $sformatf("STATUS %h, %s %h after writing %h once ready", status, name, value, data));
            reg_write(REG_STATUS, 16'h2000);
            reg_read(REG_STATUS, status);
            check("flag_cleared", !status[13] && status[12], $sformatf("STATUS %h after writing 2000", status));
        end

        // the loop takes the value: a preset shown while held, or the ratio at the first handover
        if (!ratio_write) begin
            reg_write(REG_CONTROL, CTL_ENABLE | CTL_START_TRACK);
            wait_frames(6);
            check("override_used", coarse == data[13:8] && fine == data[4:0] && search === 1'b0,
                  $sformatf("codes %0d/%0d search %b, OVERRIDE %h", coarse, fine, search, data));
            return;
        end
        nearest_codes(TABLE_TT, ref_period, c, f);
        reg_write(REG_OVERRIDE, {2'b00, c[5:0], 3'b000, f[4:0]});
        reg_write(REG_CONTROL, CTL_ENABLE | CTL_START_TRACK);
        wait_frames(6);
        clear_counts();
        @(ref_edge);
        #(ref_period / 3.0);
        release_loop();
        wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
        misses = monitor_count[M_RATIO];
        episode_ratio = -1;
        drift_to_handover(0.1, 3000, found);
        check("ratio_used", found && cycles > 0 && search_rises == 0 && episode_ratio == 9 &&
              monitor_count[M_RATIO] == misses,
              $sformatf("lock after %0d cycles, restarts %0d, handover found %0b with ratio %0d", cycles,
                        search_rises, found, episode_ratio));
    endtask

    // the next clk_hk rising edge lands at a frame position; returns at the clk_hk falling edge before it
    task automatic wait_hk_at(input int position);
        int ahead;
        for (int i = 0; i < 400; i++) begin
            @(negedge clk_hk);
            ahead = int'($floor(($realtime - last_ref_time + hk_period / 2.0) / ref_period));
            if ((frame_position + ahead) % 8 == position) return;
        end
        check("frame_position_found", 1'b0, $sformatf("no clk_hk edge at frame position %0d", position));
    endtask

    // rst_n, enable and a preset taken at three positions of the frame with the reference running (R35)
    task automatic scenario_mode_changes();
        int cycles, c, f, moved, edges;
        int positions [0:2] = '{1, 4, 6};
        logic [10:0] codes;
        begin_scenario("mode_changes");
        full_reset(TABLE_TT, 400.0, CTL_ENABLE, 16'h2010);
        expect_flags(0, 0, 0);
        jitter_rms = 0.3;
        wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
        for (int k = 0; k < 3; k++) begin
            // rst_n
            wait_frames(12);
            while (frame_position != positions[k]) @(ref_edge);
            #(ref_period / 3.0);
            edges = monitor_count[M_EDGE];
            codes = {coarse, fine};
            hold_loop();
            @(posedge clk_div);
            moved = {coarse, fine} != codes;
            #1;
            wait_frames(4);
            check($sformatf("rst_n_at_%0d", positions[k]),
                  coarse == 32 && fine == 16 && search === 1'b1 && load === 1'b1 && lock === 1'b0 &&
                  !moved && monitor_count[M_EDGE] == edges,
                  $sformatf("codes %0d/%0d search %b load %b lock %b, moved before the edge %0d", coarse, fine,
                            search, load, lock, moved));
            clear_counts();
            @(ref_edge);
            #(ref_period / 3.0);
            release_loop();
            wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
            check($sformatf("relock_after_rst_n_%0d", positions[k]), cycles > 0 && cycles <= LOCK_LIMIT,
                  $sformatf("lock after %0d cycles", cycles));

            // enable
            wait_frames(12);
            edges = monitor_count[M_EDGE];
            wait_hk_at(positions[k]);
            hold = 1'b1;
            reg_write_here(REG_CONTROL, 16'h0000);
            in_reset = 1'b1;
            wait_frames(4);
            check($sformatf("disable_at_%0d", positions[k]),
                  coarse == 32 && fine == 16 && search === 1'b1 && load === 1'b1 && lock === 1'b0 &&
                  monitor_count[M_EDGE] == edges,
                  $sformatf("codes %0d/%0d search %b load %b lock %b", coarse, fine, search, load, lock));

            // a preset while disabled, then enable with start in tracking
            nearest_codes(TABLE_TT, ref_period - path_offset, c, f);
            reg_write(REG_OVERRIDE, {2'b00, c[5:0], 3'b000, f[4:0]});
            wait_hk_at(positions[k]);
            reg_write_here(REG_CONTROL, CTL_START_TRACK);
            wait_frames(3);
            check($sformatf("preset_at_%0d", positions[k]),
                  coarse == c && fine == f && search === 1'b0 && monitor_count[M_EDGE] == edges,
                  $sformatf("codes %0d/%0d search %b, preset %0d/%0d", coarse, fine, search, c, f));
            clear_counts();
            in_reset = 1'b0;
            wait_hk_at(positions[k]);
            reg_write_here(REG_CONTROL, CTL_ENABLE | CTL_START_TRACK);
            release_ref = ref_count;
            last_change_edge = -100;
            hold_until = div_edges + 6;
            hold_release = 1'b1;
            wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
            check($sformatf("enabled_in_tracking_%0d", positions[k]),
                  cycles > 0 && cycles <= LOCK_LIMIT && search_rises == 0,
                  $sformatf("lock after %0d cycles, restarts %0d", cycles, search_rises));
            reg_write(REG_CONTROL, CTL_ENABLE);
            wait_taken();
        end

        // a preset far from the codes, written with the loop held and the reference running
        wait_frames(12);
        codes = {coarse, fine};
        c = coarse > 24 ? coarse - 20 : coarse + 20;
        f = fine > 15 ? 3 : 28;
        #(ref_period / 3.0);
        hold_loop();
        wait_frames(4);
        clear_counts();
        reg_write(REG_OVERRIDE, {2'b00, c[5:0], 3'b000, f[4:0]});
        wait_hk_at(positions[1]);
        reg_write_here(REG_CONTROL, CTL_ENABLE | CTL_START_TRACK);
        moved = 0;
        while ((coarse != c || fine != f || search !== 1'b0) && moved < 100) begin
            @(posedge clk_div);
            moved++;
        end
        check("far_preset_in_reset", coarse == c && fine == f && search === 1'b0 && moved < 100,
              $sformatf("codes %0d/%0d search %b after %0d frames, preset %0d/%0d", coarse, fine, search, moved, c, f));

        // a second preset while it is shown walks there
        c = codes[10:5];
        f = codes[4:0];
        reg_write(REG_OVERRIDE, {2'b00, c[5:0], 3'b000, f[4:0]});
        moved = 0;
        while ((coarse != c || fine != f) && moved < 100) begin
            @(posedge clk_div);
            moved++;
        end
        $display("summary preset_walk: %0d frames, narrowest pulse %.2f%% at 4.0 GHz on the tt table", walk_frames,
                 walk_pulse_worst);
        check("preset_walk", coarse == c && fine == f && moved >= 20 && walk_pulse_worst >= 40.0,
              $sformatf("codes %0d/%0d after %0d frames, narrowest pulse %.2f%%", coarse, fine, moved, walk_pulse_worst));
        reg_write(REG_CONTROL, CTL_ENABLE);
        release_loop();
        wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
        check("relock_after_far_preset", cycles > 0 && cycles <= LOCK_LIMIT, $sformatf("lock after %0d cycles", cycles));
    endtask

    // a rate change and a register restart under freeze wait for its end (R34)
    task automatic scenario_freeze(input bit rate_change);
        int cycles, moved, searches;
        logic [10:0] codes;
        logic [15:0] status;
        begin_scenario(rate_change ? "freeze_rate_change" : "freeze_restart");
        full_reset(TABLE_TT, 250.0, CTL_ENABLE, 16'h2010);
        expect_flags(0, 0, 0);
        jitter_rms = 0.3;
        wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
        wait_hk(4 * WINDOW);
        reg_read(REG_RATE_LOCKED, status);
        check("rate_latched", status[15] === 1'b1, $sformatf("RATE_LOCKED %h", status));
        reg_write(REG_CONTROL, CTL_ENABLE | CTL_FREEZE);
        wait_taken();
        codes = {coarse, fine};
        searches = search_rises;
        if (rate_change) begin
            ref_period = 1000.0 / 3.8;
        end else begin
            reg_write(REG_CONTROL, CTL_ENABLE | CTL_FREEZE | CTL_RESTART);
            wait_taken();
        end
        moved = 0;
        repeat (4 * WINDOW) begin
            @(posedge clk_hk);
            if ({coarse, fine} != codes || search !== 1'b0) moved++;
        end
        check("frozen", moved == 0 && search_rises == searches,
              $sformatf("%0d housekeeping cycles with codes or search moved over four rate windows, restarts %0d",
                        moved, search_rises - searches));
        reg_write(REG_CONTROL, CTL_ENABLE);
        wait_taken();
        wait_lock(ref_count, 4 * LOCK_LIMIT, cycles);
        wait_hk(4 * WINDOW);
        check("one_search_after", search_rises - searches == 1 && cycles > 0 && cycles <= LOCK_LIMIT && lock === 1'b1,
              $sformatf("%0d searches after the freeze, lock after %0d cycles", search_rises - searches, cycles));
    endtask

    // a search whose fine result is low calibrates at the code below, then drift both ways (R32)
    task automatic scenario_low_search(input int t);
        int cycles, c = 12;
        real limit;
        logic [15:0] ratio;
        begin_scenario($sformatf("low_search_%s", table_name[t]));
        full_reset(t, 312.5, CTL_ENABLE, 16'h2010);
        expect_flags(0, 0, 0);
        jitter_rms = 0.3;
        // the coarse search sees the target above fine 16 at c, the fine search below it
        path_offset = ref_period - delay_at(t, c, 20.5);
`ifndef GATE_NETLIST
        wait (dut.phase == 3'd1);
`else
        wait (search === 1'b1 && coarse != 6'd32);
`endif
        path_offset = ref_period - delay_at(t, c, 10.5);
        wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
        status_read(REG_RATIO, ratio);
        check("calibrated_below", ratio[15] === 1'b1 && search_end_below && search_end_coarse == c - 1 &&
              cycles > 0 && cycles <= LOCK_LIMIT,
              $sformatf("calibrated %b below %b, search ended at %0d/%0d, ratio %0d, lock after %0d cycles",
                        ratio[15], search_end_below, search_end_coarse, search_end_fine, ratio[4:0], cycles));
        $display("summary low_search %s: ratio %0d at %0d/%0d, table %.2f", table_name[t], ratio[4:0],
                 search_end_coarse, c, table_ratio(t, c - 1, int'(search_end_fine), 1'b1));
        limit = 2.0 * fine_step(t);
        drift_there_and_back(t, 0.1, 4, 8000);
        $display("summary handover_error low_search %s: worst %.2f ps, first of each parity %.2f ps, limit %.2f ps",
                 table_name[t], handover_worst, first_worst, limit);
        check("handover_error", handover_misses == 0 && handovers_up >= 3 && handovers_down >= 3,
              $sformatf("%0d of %0d handovers above %.2f ps, worst %.2f ps", handover_misses,
                        handovers_up + handovers_down, limit, handover_worst));
        check("no_run_of_eight", max_run < 8 && lol_rises == 0 && search_rises == 0,
              $sformatf("longest run %0d, lol %0d, restarts %0d", max_run, lol_rises, search_rises));
    endtask

    // a wrong ratio written while locked, then drift both ways across three handovers of each parity (R33)
    task automatic scenario_ratio_written(input int t, input int written, input real rate, input string speed);
        int cycles;
        real limit;
        begin_scenario($sformatf("ratio_%0d_%s_%s", written, speed, table_name[t]));
        full_reset(t, 312.5, CTL_ENABLE, 16'h2010);
        expect_flags(0, 0, 1);
        jitter_rms = 0.3;
        wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
        wait_frames(12);
        reg_write(REG_RATIO, written);
        wait_taken();
        clear_parity_counts();
        limit = 2.0 * fine_step(t);
        drift_there_and_back(t, coarse < 24 ? rate : -rate, 6, 60000);
        $display("summary ratio_written %0d %s %s: first of each parity %.2f ps, later worst %.2f ps, limit %.2f ps, %0d and %0d handovers of even and odd pairs, restarts %0d",
                 written, speed, table_name[t], first_worst, later_worst, limit, handovers_of_parity[0],
                 handovers_of_parity[1], search_rises);
        check("second_handover", later_misses == 0 && handovers_of_parity[0] >= 3 && handovers_of_parity[1] >= 3,
              $sformatf("%0d later handovers above %.2f ps, worst %.2f ps, %0d even and %0d odd", later_misses,
                        limit, later_worst, handovers_of_parity[0], handovers_of_parity[1]));
    endtask

    // override walks down and up across ten coarse codes at 4.0 GHz, every pulse from the table (R36)
    task automatic scenario_walk(input int t);
        int cycles, frames, top;
        logic [15:0] targets [0:2];
        begin_scenario($sformatf("walk_%s", table_name[t]));
        full_reset(t, 250.0, CTL_ENABLE, 16'h2010);
        expect_flags(0, 0, 0);
        wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
        top = coarse < 10 ? 10 : coarse;
        targets[0] = {2'b00, 6'(top), 3'b000, 5'd20};
        targets[1] = {2'b00, 6'(top - 10), 3'b000, 5'd4};
        targets[2] = targets[0];
        walk = 1'b1;
        reg_write(REG_CONTROL, CTL_ENABLE | CTL_OVERRIDE);
        for (int i = 0; i < 3; i++) begin
            reg_write(REG_OVERRIDE, targets[i]);
            frames = 0;
            while ((coarse != targets[i][13:8] || fine != targets[i][4:0]) && frames < 100) begin
                @(posedge clk_div);
                frames++;
            end
            if (i == 0) begin
                walk_frames = 0;
                walk_pulse_worst = 100.0;
            end
            check($sformatf("reached_%0d", i), frames < 100,
                  $sformatf("codes %0d/%0d after %0d frames, target %0d/%0d", coarse, fine, frames,
                            targets[i][13:8], targets[i][4:0]));
        end
        $display("summary walk %s: %0d frames, narrowest pulse %.2f%% at 4.0 GHz", table_name[t], walk_frames,
                 walk_pulse_worst);
        check("pulse", walk_frames >= 24 && walk_pulse_worst >= 40.0,
              $sformatf("narrowest pulse %.2f%% over %0d walk frames, limit 40%%", walk_pulse_worst, walk_frames));
        reg_write(REG_CONTROL, CTL_ENABLE);
        walk = 1'b0;
        wait_taken();
        wait_lock(ref_count, 4 * LOCK_LIMIT, cycles);
        check("lock_after", cycles > 0 && cycles <= LOCK_LIMIT, $sformatf("lock after %0d cycles", cycles));
    endtask


    // switching activity for the flow's power report: lock at 4.0 GHz on the tt table, then track a
    // slow drift with the dump of the controller alone
    task automatic scenario_activity(input string file, input int frames);
        int cycles, changes = 0;
        logic [10:0] codes;
        realtime start;
        begin_scenario("activity_4g0");
        full_reset(TABLE_TT, 250.0, CTL_ENABLE, 16'h2010);
        expect_flags(0, 0, 0);
        jitter_rms = 0.3;
        wait_lock(release_ref, 4 * LOCK_LIMIT, cycles);
        check("lock", cycles > 0 && cycles <= LOCK_LIMIT, $sformatf("lock after %0d reference cycles", cycles));
        drift_per_frame = 0.02;
        wait_frames(8);
        $dumpfile(file);
        $dumpvars(0, dut);
        start = $realtime;
        codes = {coarse, fine};
        repeat (frames) begin
            @(posedge clk_div);
            #1;
            if ({coarse, fine} != codes) changes++;
            codes = {coarse, fine};
        end
        $dumpoff;
        $dumpflush;
        check("lock_held", lock === 1'b1 && search_rises == 0 && lol_rises == 0,
              $sformatf("lock %b, restarts %0d, lol %0d", lock, search_rises, lol_rises));
        $display("summary activity: %0d clk_div frames locked at 4.0 GHz on the tt table from %.3f us, %0d code changes",
                 frames, start / 1.0e6, changes);
    endtask

    // run

    initial begin
        for (int i = 0; i < MONITORS; i++) begin
            monitor_count[i] = 0;
            monitor_first[i] = "";
        end
        for (int t = 0; t < TABLE_COUNT; t++) begin
            worst_lock[t] = 0;
            worst_handover[t] = 0.0;
        end
        if (!$value$plusargs("scenario=%s", selection)) selection = "";
        for (int t = 0; t < TABLE_COUNT; t++)
            if (table_standin[t]) $display("note: path table %s is a stand-in", table_name[t]);

        if (selected("clock")) begin
            scenario_clock_ratio(250.0, 0, "500mhz");
            scenario_clock_ratio(250.0, 1, "500mhz");
            scenario_clock_ratio(312.5, 0, "400mhz");
            scenario_clock_ratio(312.5, 1, "400mhz");
            scenario_clock_ratio(400.0, 0, "312mhz");
            scenario_clock_ratio(400.0, 1, "312mhz");
        end
        if (selected("lock")) begin
            scenario_lock(400.0, "2g5");
            scenario_lock(250.0, "4g0");
            for (int t = 0; t < 4; t++)
                $display("summary worst_lock_cycles %s: %0d (limit %0d, stretch 400)", table_name[t],
                         worst_lock[t], LOCK_LIMIT);
        end
        if (selected("rate")) begin
            scenario_rate(2.39, 0, "2g39");
            scenario_rate(2.41, 1, "2g41");
            scenario_rate(4.09, 1, "4g09");
            scenario_rate(4.11, 0, "4g11");
            scenario_rate(9.5, 0, "9g5");
            scenario_rate(0.08, 0, "80mhz");
            scenario_slow_and_flicker();
        end
        if (selected("restarts")) begin
            scenario_restarts();
            scenario_runaway();
        end
        if (selected("steps")) scenario_steps();
        if (selected("outage")) begin
            scenario_outages(250.0, "4g0");
            scenario_outages(312.5, "3g2");
            scenario_outage_search();
            scenario_outage_new_rate();
        end
        if (selected("frequency")) begin
            scenario_frequency_step(400.0, 250.0, 0.0, 1, "2g5_to_4g0");
            scenario_frequency_step(250.0, 400.0, 0.0, 1, "4g0_to_2g5");
            scenario_frequency_step(400.0, 250.0, 1.0e6, 1, "2g5_to_4g0_ramp");
            scenario_frequency_step(250.0, 400.0, 1.0e6, 1, "4g0_to_2g5_ramp");
            scenario_frequency_step(312.5, 1000.0 / 3.33, 0.0, 1, "3g2_to_3g33");
            scenario_frequency_step(312.5, 1000.0 / 3.30, 0.0, 0, "3g2_to_3g30");
        end
        if (selected("corrupt")) begin
            scenario_corrupt_search();
            scenario_corrupt_track();
        end
        if (selected("drift")) begin
            for (int t = 0; t < 4; t++) begin
                scenario_drift(t, 400.0, "2g5");
                scenario_drift(t, 250.0, "4g0");
            end
            scenario_drift_ratio_pairs();
            for (int t = 0; t < 4; t++)
                $display("summary worst_handover_error %s: %.2f ps (two fine steps %.2f ps)", table_name[t],
                         worst_handover[t], 2.0 * fine_step(t));
        end
        if (selected("sweep")) begin
            scenario_sweep(TABLE_SS);
            scenario_sweep(TABLE_FF);
        end
        if (selected("near_zero")) scenario_near_zero();
        if (selected("calibration")) scenario_calibration_fails();
        if (selected("registers")) scenario_registers();
        if (selected("registers")) scenario_restart_phase();
        if (selected("reset")) scenario_reset_cases();
        if (selected("preset")) scenario_preset();
        if (selected("ready")) begin
            for (int edge_number = 1; edge_number <= 4; edge_number++) begin
                scenario_ready(1'b1, edge_number);
                scenario_ready(1'b0, edge_number);
            end
            $display("summary register_ready RATIO: edge 1 %s, edge 2 %s, edge 3 %s, edge 4 %s",
                     ready_outcome[1][1], ready_outcome[1][2], ready_outcome[1][3], ready_outcome[1][4]);
            $display("summary register_ready OVERRIDE: edge 1 %s, edge 2 %s, edge 3 %s, edge 4 %s",
                     ready_outcome[0][1], ready_outcome[0][2], ready_outcome[0][3], ready_outcome[0][4]);
        end
        if (selected("mode")) scenario_mode_changes();
        if (selected("freeze")) begin
            scenario_freeze(1'b1);
            scenario_freeze(1'b0);
        end
        if (selected("low_search"))
            for (int t = 0; t < 4; t++) scenario_low_search(t);
        if (selected("ratio_written"))
            for (int t = 0; t < 4; t++) begin
                scenario_ratio_written(t, 4, 0.1, "fast");
                scenario_ratio_written(t, 20, 0.1, "fast");
                scenario_ratio_written(t, 4, 0.02, "slow");
                scenario_ratio_written(t, 20, 0.02, "slow");
            end
        if (selected("walk"))
            for (int t = 0; t < 4; t++) scenario_walk(t);
        // only when named, since it writes a dump
        if (selection.len() != 0 && selected("activity")) begin
            if (!$value$plusargs("vcd=%s", activity_file)) activity_file = "activity.vcd";
            if (!$value$plusargs("frames=%d", activity_frames)) activity_frames = 1000;
            scenario_activity(activity_file, activity_frames);
        end

        scenario = "monitors";
        for (int i = 0; i < MONITORS; i++)
            if (monitor_count[i] == 0)
                check(monitor_name[i], 1'b1, "no violation");
            else
                check(monitor_name[i], 1'b0,
                      $sformatf("%0d violations, first in %s", monitor_count[i], monitor_first[i]));

        $display("checks_run = %0d", checks_run);
        $display("failed_checks = %0d", failed_checks);
        $display("scenarios_run = %0d", scenarios_run);
        $finish;
    end

endmodule
