`timescale 1ps/1fs

module ctrl_tb;

    localparam int COARSE_MAX = 47;
    localparam int FINE_MAX = 31;
    localparam int STEP_RATIO = 12;
    localparam int LOCK_LIMIT = 640;
    localparam int LOCK_BUDGET = 352;

    // path model
    real ref_period = 400.0;
    real base_delay = 120.0;
    real coarse_step = 14.0;
    real fine_step = 1.2;
    real jitter_rms = 0.0;
    integer seed = 7;

    // clocks and detector
    logic clk_div = 1'b0;
    logic clk_hk = 1'b0;
    logic rst_n = 1'b0;
    logic ref_running = 1'b1;
    longint ref_edges = 0;
    event ref_edge;

    logic pd_main = 1'b0, pd_preset = 1'b0;
    logic sample_main, sample_preset;

    wire [5:0] coarse_main, coarse_preset;
    wire [4:0] fine_main, fine_preset;
    wire search_main, search_preset;
    wire lock_main, lock_preset;
    wire lol_main, lor_main, stuck_main;
    wire [15:0] rdata_main;

    itadel_ctrl dut (
        .clk_div(clk_div), .clk_hk(clk_hk), .rst_n(rst_n), .pd_q(pd_main),
        .coarse(coarse_main), .fine(fine_main), .search(search_main), .lock(lock_main),
        .lol(lol_main), .stuck(stuck_main), .lor(lor_main),
        .reg_addr(4'd0), .reg_wdata(16'd0), .reg_we(1'b0), .reg_rdata(rdata_main)
    );

    itadel_ctrl #(.PRESET_TRACK(1), .PRESET_COARSE(20), .PRESET_FINE(16)) dut_preset (
        .clk_div(clk_div), .clk_hk(clk_hk), .rst_n(rst_n), .pd_q(pd_preset),
        .coarse(coarse_preset), .fine(fine_preset), .search(search_preset), .lock(lock_preset),
        .lol(), .stuck(), .lor(),
        .reg_addr(4'd0), .reg_wdata(16'd0), .reg_we(1'b0), .reg_rdata()
    );

    always #5000 clk_hk = ~clk_hk;

    function automatic real path_delay(input int coarse, input int fine);
        int used = coarse > COARSE_MAX ? COARSE_MAX : coarse;
        return base_delay + used * coarse_step + fine * fine_step;
    endfunction

    function automatic real wrap(input real value, input real period);
        return value - period * $floor(value / period);
    endfunction

    // the gated pulse is one period wide and comes once a frame, so in search
    // the sample is high for a path in (0, T) modulo eight periods. in tracking
    // it is high when the leaf rose within half a period before the reference.
    function automatic logic detector(input real delay, input logic searching);
        if (searching)
            return wrap(delay, 8.0 * ref_period) < ref_period;
        return wrap(-delay, ref_period) < ref_period / 2.0;
    endfunction

    function automatic real jitter();
        if (jitter_rms == 0.0)
            return 0.0;
        return jitter_rms * $dist_normal(seed, 0, 1000) / 1000.0;
    endfunction

    // reference edges, divider and strobe
    always begin
        #(ref_period);
        if (ref_running) begin
            ref_edges = ref_edges + 1;
            case (ref_edges % 8)
                0: clk_div = 1'b1;
                4: clk_div = 1'b0;
                6: begin
                    sample_main = detector(path_delay(coarse_main, fine_main) + jitter(), search_main);
                    sample_preset = detector(path_delay(coarse_preset, fine_preset) + jitter(), search_preset);
                end
                7: begin
                    pd_main = sample_main;
                    pd_preset = sample_preset;
                end
                default: ;
            endcase
            -> ref_edge;
        end
    end

    // check bookkeeping
    int failed_checks = 0;
    int checks_run = 0;
    int scenarios_run = 0;
    string scenario = "";

    task automatic check(input string name, input bit ok, input string detail);
        checks_run++;
        if (!ok) failed_checks++;
        $display("check %s %s: %s (%s)", scenario, name, ok ? "pass" : "FAIL", detail);
    endtask

    task automatic begin_scenario(input string name);
        scenario = name;
        scenarios_run++;
        $display("scenario %s", name);
    endtask

    // output monitors on the main controller
    longint div_edges = 0;
    realtime div_edge_time = 0;
    longint last_change_edge = -100;
    int restarts = 0;
    int restart_low = 0, restart_high = 0;
    int handovers_up = 0, handovers_down = 0;
    int search_ends = 0;
    int off_edge_changes = 0, bad_steps = 0, fast_updates = 0, over_range = 0, early_locks = 0;
    logic [5:0] last_coarse = 6'd32;
    logic [4:0] last_fine = 5'd16;
    logic last_search = 1'b1;

    always @(posedge clk_div) begin
        div_edges++;
        div_edge_time = $realtime;
    end

    always @(negedge search_main) if (rst_n) search_ends++;

    always @(posedge lock_main) if (search_main) early_locks++;

    always @(coarse_main or fine_main or search_main) begin
        if (rst_n && dut.div_reset_n) begin
            if ($realtime != div_edge_time) off_edge_changes++;
            if (coarse_main > COARSE_MAX) over_range++;
            if (coarse_main != last_coarse || fine_main != last_fine) begin
                if (div_edges - last_change_edge < 3) fast_updates++;
                last_change_edge = div_edges;
            end
            if (search_main && coarse_main == 6'd32 && fine_main == 5'd16 &&
                (last_coarse == 6'd0 || last_coarse == 6'd47)) begin
                restarts++;
                if (last_coarse == 6'd0 && last_fine == 5'd1) restart_low++;
                if (last_coarse == 6'd47 && last_fine == 5'd31) restart_high++;
            end
            if (!search_main && !last_search && (coarse_main != last_coarse || fine_main != last_fine)) begin
                if (coarse_main == last_coarse && (fine_main == last_fine + 1 || fine_main + 1 == last_fine))
                    ;
                else if (coarse_main == last_coarse + 1 && last_fine == FINE_MAX && fine_main == FINE_MAX - STEP_RATIO)
                    handovers_up++;
                else if (coarse_main + 1 == last_coarse && last_fine == 0 && fine_main == STEP_RATIO)
                    handovers_down++;
                else
                    bad_steps++;
            end
        end
        last_coarse = coarse_main;
        last_fine = fine_main;
        last_search = search_main;
    end

    // helpers
    function automatic real error_main();
        return path_delay(coarse_main, fine_main) - ref_period;
    endfunction

    function automatic real abs_real(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    task automatic wait_ref(input int count);
        repeat (count) @(ref_edge);
    endtask

    task automatic clear_counts();
        restarts = 0;
        restart_low = 0;
        restart_high = 0;
        handovers_up = 0;
        handovers_down = 0;
        search_ends = 0;
    endtask

    // reset is released a third of a period after a reference edge, well away
    // from any clk_div edge, and the lock count starts there.
    longint release_edge;

    task automatic apply_reset();
        rst_n = 1'b0;
        wait_ref(12);
        #(ref_period / 3.0);
        clear_counts();
        rst_n = 1'b1;
        release_edge = ref_edges;
    endtask

    task automatic wait_lock(input int limit, output int cycles);
        cycles = -1;
        while (ref_edges - release_edge < limit && !lock_main) wait_ref(1);
        if (lock_main) cycles = int'(ref_edges - release_edge);
    endtask

    // worst error over a number of frames
    task automatic settled_error(input int frames, output real worst);
        worst = 0.0;
        repeat (frames) begin
            @(posedge clk_div);
            #1;
            if (abs_real(error_main()) > worst) worst = abs_real(error_main());
        end
    endtask

    task automatic set_path(input real base, input real coarse_ps, input real fine_ps);
        base_delay = base;
        coarse_step = coarse_ps;
        fine_step = fine_ps;
    endtask

    // path tables per corner: base, coarse step, fine step
    real table_base[3] = '{120.0, 170.0, 95.0};
    real table_coarse[3] = '{14.0, 22.0, 10.0};
    real table_fine[3] = '{1.2, 1.8, 0.85};
    string table_name[3] = '{"tt", "ss", "ff"};

    task automatic lock_from_reset(input real period, input string label);
        int cycles;
        real worst;
        for (int corner = 0; corner < 3; corner++) begin
            ref_period = period;
            set_path(table_base[corner], table_coarse[corner], table_fine[corner]);
            jitter_rms = 0.3;
            apply_reset();
            wait_lock(4 * LOCK_LIMIT, cycles);
            check($sformatf("lock_%s", table_name[corner]), cycles > 0 && cycles <= LOCK_LIMIT,
                  $sformatf("lock after %0d reference cycles, limit %0d", cycles, LOCK_LIMIT));
            $display("lock_cycles_%s_%s = %0d", label, table_name[corner], cycles);
            check($sformatf("no_restart_%s", table_name[corner]), restarts == 0 && search_ends == 1,
                  $sformatf("%0d restarts, %0d search ends", restarts, search_ends));
            settled_error(30, worst);
            check($sformatf("phase_error_%s", table_name[corner]), worst <= 1.5 * fine_step + 1.0,
                  $sformatf("worst |error| %.2f ps over 30 frames, fine step %.2f ps", worst, fine_step));
            check($sformatf("lock_held_%s", table_name[corner]), lock_main && !search_main,
                  $sformatf("lock %0b search %0b", lock_main, search_main));
        end
    endtask

    task automatic drift(input real total, input real per_cycle, output real worst,
                         output bit lost_lock);
        real moved = 0.0;
        real step = per_cycle * 8.0;
        worst = 0.0;
        lost_lock = 1'b0;
        while (abs_real(moved) < abs_real(total)) begin
            @(posedge clk_div);
            base_delay += step;
            moved += step;
            #1;
            if (abs_real(error_main()) > worst) worst = abs_real(error_main());
            if (!lock_main || search_main) lost_lock = 1'b1;
        end
    endtask

    task automatic sweep(input real range_ratio, input string label);
        int cycles, worst_cycles = 0, restart_cases = 0, missed_lock = 0, large_error = 0;
        real worst, worst_error = 0.0;
        int target_coarse = 10;
        ref_period = 400.0;
        jitter_rms = 0.0;
        for (int step = 0; step < 50; step++) begin
            set_path(0.0, FINE_MAX * 1.2 / range_ratio, 1.2);
            // target at fine mid-scale, moved across one coarse interval
            base_delay = ref_period - (target_coarse + (step + 0.5) / 50.0) * coarse_step - 16 * fine_step;
            apply_reset();
            wait_lock(4 * LOCK_LIMIT, cycles);
            if (cycles < 0 || cycles > LOCK_LIMIT) missed_lock++;
            if (cycles > worst_cycles) worst_cycles = cycles;
            settled_error(15, worst);
            if (worst > 1.5 * fine_step) large_error++;
            if (worst > worst_error) worst_error = worst;
            if (restarts != 0 || search_ends != 1) restart_cases++;
        end
        check("no_restart", restart_cases == 0, $sformatf("%0d of 50 targets restarted", restart_cases));
        check("lock", missed_lock == 0,
              $sformatf("%0d of 50 targets missed lock within %0d, worst %0d cycles",
                        missed_lock, LOCK_LIMIT, worst_cycles));
        check("phase_error", large_error == 0,
              $sformatf("worst |error| %.2f ps, fine step 1.20 ps", worst_error));
        $display("sweep_worst_lock_cycles_%s = %0d", label, worst_cycles);
    endtask

    task automatic out_of_range(input real period, input int want_low, input string label);
        ref_period = period;
        set_path(table_base[0], table_coarse[0], table_fine[0]);
        jitter_rms = 0.0;
        apply_reset();
        wait_ref(3000);
        check("restarted", restarts >= 2,
              $sformatf("%0d restarts in 3000 cycles", restarts));
        check("extreme",
              want_low ? (restart_low == restarts) : (restart_high == restarts),
              $sformatf("%0d of %0d restarts from coarse 0 fine 0, %0d from coarse 47 fine 31",
                        restart_low, restarts, restart_high));
        check("no_lock", !lock_main && search_main && search_ends == 0,
              $sformatf("lock %0b search %0b after %s", lock_main, search_main, label));
    endtask

    initial begin
        real worst, worst_error;
        bit lost;
        int cycles, restart_cases, missed_lock, large_error;

        // search and lock from reset
        begin_scenario("lock_2g5");
        lock_from_reset(400.0, "2g5");

        begin_scenario("lock_4g0");
        lock_from_reset(250.0, "4g0");

        // slow drift with handovers both ways
        begin_scenario("drift");
        ref_period = 400.0;
        set_path(table_base[0], table_coarse[0], table_fine[0]);
        jitter_rms = 0.3;
        apply_reset();
        wait_lock(4 * LOCK_LIMIT, cycles);
        // a longer path asks for less delay, so the codes walk down first
        drift(45.0, 0.01, worst, lost);
        check("track_longer", worst <= 2.0 * fine_step + 1.0 && !lost,
              $sformatf("worst |error| %.2f ps, lock lost %0b", worst, lost));
        check("handover_down", handovers_down >= 2 && handovers_up == 0,
              $sformatf("%0d handovers down, %0d up", handovers_down, handovers_up));
        handovers_down = 0;
        drift(-45.0, -0.01, worst, lost);
        check("track_shorter", worst <= 2.0 * fine_step + 1.0 && !lost,
              $sformatf("worst |error| %.2f ps, lock lost %0b", worst, lost));
        check("handover_up", handovers_up >= 2 && handovers_down == 0,
              $sformatf("%0d handovers up, %0d down", handovers_up, handovers_down));
        check("no_restart", restarts == 0 && search_ends == 1,
              $sformatf("%0d restarts, %0d search ends", restarts, search_ends));

        // one coarse interval in 50 targets at two fine ranges
        begin_scenario("sweep_range_1p5");
        sweep(1.5, "1p5");

        begin_scenario("sweep_range_2p0");
        sweep(2.0, "2p0");

        // shortest path just under one period, so the coarse search ends at 0
        begin_scenario("near_minimum");
        ref_period = 250.0;
        jitter_rms = 0.0;
        restart_cases = 0;
        missed_lock = 0;
        large_error = 0;
        worst_error = 0.0;
        for (int step = 0; step < 8; step++) begin
            set_path(0.0, table_coarse[1], table_fine[1]);
            base_delay = ref_period - (1.5 + 2.0 * step) * fine_step;
            apply_reset();
            wait_lock(4 * LOCK_LIMIT, cycles);
            if (cycles < 0 || cycles > LOCK_LIMIT) missed_lock++;
            settled_error(15, worst);
            if (worst > 1.5 * fine_step) large_error++;
            if (worst > worst_error) worst_error = worst;
            if (restarts != 0 || search_ends != 1) restart_cases++;
        end
        check("no_restart", restart_cases == 0, $sformatf("%0d of 8 targets restarted", restart_cases));
        check("lock", missed_lock == 0, $sformatf("%0d of 8 targets missed lock", missed_lock));
        check("phase_error", large_error == 0,
              $sformatf("worst |error| %.2f ps, fine step %.2f ps", worst_error, fine_step));

        // reference outside the line
        begin_scenario("too_fast");
        out_of_range(100.0, 1, "10 GHz");

        begin_scenario("too_slow");
        out_of_range(1000.0, 0, "1 GHz");

        // preset tracking start
        begin_scenario("preset_track");
        ref_period = 400.0;
        set_path(table_base[0], table_coarse[0], table_fine[0]);
        base_delay = ref_period - (18 * coarse_step + 7 * fine_step) - 0.5;
        jitter_rms = 0.0;
        apply_reset();
        wait_ref(8);
        check("codes", coarse_preset == 20 && fine_preset == 16 && !search_preset,
              $sformatf("coarse %0d fine %0d search %0b", coarse_preset, fine_preset, search_preset));
        while (ref_edges - release_edge < 3000 && !lock_preset) wait_ref(1);
        worst = abs_real(path_delay(coarse_preset, fine_preset) - ref_period);
        check("lock", lock_preset && !search_preset,
              $sformatf("lock after %0d cycles, coarse %0d fine %0d, |error| %.2f ps",
                        ref_edges - release_edge, coarse_preset, fine_preset, worst));
        check("error", worst <= 1.5 * fine_step, $sformatf("|error| %.2f ps", worst));

        // asynchronous reset in the middle of tracking
        begin_scenario("reset_in_track");
        ref_period = 250.0;
        set_path(table_base[1], table_coarse[1], table_fine[1]);
        apply_reset();
        wait_lock(4 * LOCK_LIMIT, cycles);
        wait_ref(37);
        #(ref_period / 5.0);
        rst_n = 1'b0;
        #1;
        check("reset_values", coarse_main == 32 && fine_main == 16 && search_main && !lock_main,
              $sformatf("coarse %0d fine %0d search %0b lock %0b", coarse_main, fine_main, search_main, lock_main));
        wait_ref(5);
        #(ref_period / 3.0);
        clear_counts();
        rst_n = 1'b1;
        release_edge = ref_edges;
        wait_lock(4 * LOCK_LIMIT, cycles);
        check("relock", cycles > 0 && cycles <= LOCK_LIMIT, $sformatf("lock after %0d cycles", cycles));

        // whole-run monitors
        scenario = "monitors";
        check("codes_on_clk_div_edge", off_edge_changes == 0, $sformatf("%0d changes off the edge", off_edge_changes));
        check("coarse_range", over_range == 0, $sformatf("%0d coarse codes above 47", over_range));
        check("tracking_steps", bad_steps == 0, $sformatf("%0d illegal tracking steps", bad_steps));
        check("three_frames", fast_updates == 0, $sformatf("%0d updates within three frames", fast_updates));
        check("lock_after_search", early_locks == 0, $sformatf("%0d lock rises in search", early_locks));
        check("status_low", !lol_main && !lor_main && !stuck_main && rdata_main == 16'd0,
              $sformatf("lol %0b lor %0b stuck %0b rdata %h", lol_main, lor_main, stuck_main, rdata_main));

        $display("lock_budget_cycles = %0d", LOCK_BUDGET);
        $display("checks_run = %0d", checks_run);
        $display("failed_checks = %0d", failed_checks);
        $display("scenarios_run = %0d", scenarios_run);
        $finish;
    end

endmodule
