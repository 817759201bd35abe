`timescale 1ps/1ps

module itadel_ctrl (
    input  logic        clk_div,
    input  logic        clk_hk,
    input  logic        rst_n,
    input  logic        reg_rst_n,
    input  logic        pd_q,
    output logic [5:0]  coarse,
    output logic [4:0]  fine,
    output logic        search,
    output logic        load,
    output logic        par,
    output logic        lock,
    output logic        lol,
    output logic        stuck,
    output logic        lor,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata
);

    localparam logic [5:0] COARSE_MAX = 6'd47;
    localparam logic [4:0] FINE_MAX = 5'd31;
    localparam logic [5:0] COARSE_START = 6'd32;
    localparam logic [4:0] FINE_START = 5'd16;
    localparam logic [4:0] RATIO_RESET = 5'd4;
    localparam logic [4:0] RATIO_LEAST = 5'd3;
    localparam logic [4:0] RATIO_MOST = 5'd24;
    localparam logic [4:0] CAL_SPAN = 5'd19;
    localparam logic [4:0] CAL_GAP = 5'd4;
    localparam logic [4:0] CAL_LOW_MOST = 5'd12;
    // handovers leave the fine range at its middle, where its steps are most even
    localparam logic [4:0] HANDOVER_HIGH = 5'd23;
    localparam logic [4:0] HANDOVER_LOW = 5'd8;
    localparam logic [3:0] RUN_LIMIT = 4'd8;
    localparam logic [5:0] CLIMB_SPAN = 6'd8;
    localparam logic [5:0] CLIMB_MOST = 6'd63;
    localparam logic [1:0] RESTART_LIMIT = 2'd3;
    localparam logic [9:0] RATE_LEAST = 10'd96;
    localparam logic [9:0] RATE_MOST = 10'd164;
    localparam logic [9:0] RATE_CLEAR_LEAST = 10'd98;
    localparam logic [9:0] RATE_CLEAR_MOST = 10'd162;
    localparam logic [6:0] FLICKER_CYCLES = 7'd64;

    typedef enum logic [2:0] {
        COARSE_SEARCH = 3'd0,
        FINE_SEARCH   = 3'd1,
        CALIBRATE     = 3'd2,
        TRACKING      = 3'd3,
        HOLD          = 3'd4,
        PARKED        = 3'd5
    } phase_t;

    // register block state, clk_hk
    logic        ctl_enable, ctl_freeze, ctl_override, ctl_start_track;
    logic [5:0]  ovr_coarse;
    logic [4:0]  ovr_fine;
    logic [4:0]  ratio_request;
    logic        ratio_written;

    // resets: rst_n and CONTROL.enable hold the loop, reg_rst_n the registers and monitors
    logic loop_reset_n;
    logic started, started_meta;
    logic div_run_meta, div_run;
    logic div_cfg_meta, div_cfg_n;
    logic hk_cfg_meta, hk_cfg_n;

    // the loop leaves reset only after the clk_div side of the registers has
    assign loop_reset_n = rst_n & ctl_enable & div_cfg_n;

    always_ff @(posedge clk_div or negedge loop_reset_n)
        if (!loop_reset_n) {div_run, div_run_meta} <= 2'b00;
        else               {div_run, div_run_meta} <= {div_run_meta, 1'b1};

    always_ff @(posedge clk_div or negedge reg_rst_n)
        if (!reg_rst_n) {div_cfg_n, div_cfg_meta} <= 2'b00;
        else            {div_cfg_n, div_cfg_meta} <= {div_cfg_meta, 1'b1};

    always_ff @(posedge clk_hk or negedge reg_rst_n)
        if (!reg_rst_n) {hk_cfg_n, hk_cfg_meta} <= 2'b00;
        else            {hk_cfg_n, hk_cfg_meta} <= {hk_cfg_meta, 1'b1};

    // preset shown until clk_div first runs, and the target of the codes while the loop is held.
    // cfg samples these every clk_div edge while held without a synchroniser: a write there can
    // give one edge a wrong target, which the walk turns into one bounded step
    logic       preset_hold;
    logic [5:0] preset_coarse;
    logic [4:0] preset_fine;

    assign preset_hold = ctl_override | ctl_start_track;
    assign preset_coarse = !preset_hold ? COARSE_START :
                           ovr_coarse > COARSE_MAX ? COARSE_MAX : ovr_coarse;
    assign preset_fine = preset_hold ? ovr_fine : FINE_START;

    // commands, clk_hk to clk_div through a toggle handshake
    logic       command_request, command_ack;
    logic       command_meta, command_sync;
    logic       ack_meta, ack_sync;
    logic       xfer_freeze, xfer_override, xfer_start_track, xfer_restart, xfer_ratio_write;
    logic [5:0] xfer_coarse;
    logic [4:0] xfer_fine, xfer_ratio;
    logic       command_take;

    always_ff @(posedge clk_div or negedge div_cfg_n)
        if (!div_cfg_n) {command_sync, command_meta} <= 2'b00;
        else            {command_sync, command_meta} <= {command_meta, command_request};

    assign command_take = command_sync != command_ack;

    always_ff @(posedge clk_div or negedge div_cfg_n)
        if (!div_cfg_n) command_ack <= 1'b0;
        else            command_ack <= command_sync;

    always_ff @(posedge clk_hk or negedge hk_cfg_n)
        if (!hk_cfg_n) {ack_sync, ack_meta} <= 2'b00;
        else           {ack_sync, ack_meta} <= {ack_meta, command_ack};

    // control copies on the clk_div side
    logic       cfg_freeze, cfg_override, cfg_start_track;
    logic [5:0] cfg_coarse;
    logic [4:0] cfg_fine;

    // reset with the registers, so that the first clk_div edge already copies a preset
    always_ff @(posedge clk_div or negedge reg_rst_n)
        if (!reg_rst_n) begin
            cfg_freeze <= 1'b0;
            cfg_override <= 1'b0;
            cfg_start_track <= 1'b0;
            cfg_coarse <= COARSE_START;
            cfg_fine <= FINE_START;
        end else if (!div_run) begin
            cfg_freeze <= ctl_freeze;
            cfg_override <= ctl_override;
            cfg_start_track <= ctl_start_track;
            cfg_coarse <= preset_coarse;
            cfg_fine <= ovr_fine;
        end else if (command_take) begin
            cfg_freeze <= xfer_freeze;
            cfg_override <= xfer_override;
            cfg_start_track <= xfer_start_track;
            cfg_coarse <= xfer_coarse > COARSE_MAX ? COARSE_MAX : xfer_coarse;
            cfg_fine <= xfer_fine;
        end

    logic command_restart;
    assign command_restart = div_run & command_take & xfer_restart;

    // monitor crossings into clk_div
    logic lor_raw, rate_stuck, rate_restart_toggle;
    logic lor_meta, lor_sync, lor_seen;
    logic rate_stuck_meta, rate_stuck_sync;
    logic rate_restart_meta, rate_restart_sync, rate_restart_seen;
    logic rate_restart;

    always_ff @(posedge clk_div or negedge div_cfg_n)
        if (!div_cfg_n) begin
            {lor_sync, lor_meta} <= 2'b00;
            lor_seen <= 1'b0;
            {rate_stuck_sync, rate_stuck_meta} <= 2'b00;
            {rate_restart_seen, rate_restart_sync, rate_restart_meta} <= 3'b000;
        end else begin
            {lor_sync, lor_meta} <= {lor_meta, lor_raw};
            lor_seen <= lor_sync;
            {rate_stuck_sync, rate_stuck_meta} <= {rate_stuck_meta, rate_stuck};
            {rate_restart_seen, rate_restart_sync, rate_restart_meta} <=
                {rate_restart_sync, rate_restart_meta, rate_restart_toggle};
        end

    assign rate_restart = rate_restart_sync != rate_restart_seen;

    // loop state, clk_div
    phase_t     phase, phase_next;
    logic [5:0] coarse_q, coarse_next;
    logic [4:0] fine_q, fine_next;
    logic       search_q, search_next;
    logic       load_q;
    logic [2:0] trial, trial_next;
    logic [5:0] coarse_base, coarse_base_next;
    logic [4:0] fine_base, fine_base_next;
    logic [4:0] found_fine, found_fine_next;
    logic [4:0] cal_base, cal_base_next;
    logic       cal_below, cal_below_next;
    logic [1:0] reads, reads_next;
    logic       first_read, second_read;
    logic       last_up, last_up_next;
    logic       have_direction, have_direction_next;
    logic [1:0] reversals, reversals_next;
    logic       locked, locked_next;
    logic [3:0] run, run_next;
    logic [3:0] extreme, extreme_next;
    logic [1:0] restarts, restarts_next;
    logic       park_stuck, park_stuck_next;
    logic       lol_q, lol_next;

    // ratio register and counts live on the register reset, across loop resets
    // one step ratio for handovers above even coarse codes and one for odd
    logic [4:0] ratio_even, ratio_odd;
    logic       calibrated;
    logic [15:0] lock_count, lol_count;

    // events of this edge
    logic lock_rise, lol_event, begin_search, clear_lock, counted_restart, cal_done, cal_ok;
    logic user_restart, user_restart_held, user_restart_held_next;
    logic rate_restart_now, rate_restart_held, rate_restart_held_next;
    logic boundary;
    logic [4:0] cal_ratio;
    logic       learn_armed, learn_armed_next, learn_up, learn_up_next, learn_odd, learn_odd_next;
    logic [4:0] learn_from, learn_from_next, learn_ratio, learn_ratio_next, learn_first, learn_first_next;
    logic       learn_reversed, learn_reversed_next, learn_fresh, learn_fresh_next, learn_done;
    logic [4:0] learn_value;
    logic signed [8:0] learn_twice;
    logic [5:0] climb_up, climb_up_next, climb_down, climb_down_next, learn_rate, learn_rate_next;
    logic [5:0] learn_acc, learn_acc_next;
    logic [6:0] learn_sum;
    logic [5:0] learn_left;
    logic [3:0] learn_shift, learn_shift_next;
    logic       handover;
    logic [4:0] ratio_up, ratio_down;
    logic       coarse_odd;

    assign coarse_odd = coarse_q[0];
    assign learn_sum = {1'b0, learn_acc} + {1'b0, CLIMB_SPAN};
    assign learn_left = 6'(learn_sum - {1'b0, learn_rate});

    logic decide, vote;
    assign decide = reads == 2'd2;
    assign vote = (first_read & second_read) | (first_read & pd_q) | (second_read & pd_q);

    // binary search arithmetic
    logic [5:0] coarse_kept, coarse_trial;
    logic [6:0] coarse_widened;
    logic [4:0] fine_kept, fine_trial;
    logic [4:0] offset_kept, offset_trial;

    assign coarse_kept = vote ? coarse_q : coarse_base;
    assign coarse_widened = {1'b0, coarse_kept} | (7'd1 << (trial - 3'd1));
    assign coarse_trial = coarse_widened > {1'b0, COARSE_MAX} ? COARSE_MAX : coarse_widened[5:0];
    assign fine_kept = vote ? fine_q : fine_base;
    assign fine_trial = fine_kept | (5'd1 << (trial - 3'd1));
    assign offset_kept = fine_kept - cal_base;
    assign offset_trial = offset_kept | (5'd1 << (trial - 3'd1));

    // the ratio is measured at the next coarse code, or at the code below after a low fine result,
    // where the same delay lies higher in the fine range; cal_start is the bottom of its trial range
    logic       cal_low;
    logic [4:0] cal_start;

    assign cal_low = fine_kept < FINE_START;
    assign cal_start = !cal_low ? (fine_kept > CAL_SPAN ? fine_kept - CAL_SPAN : 5'd0) :
                       fine_kept > CAL_LOW_MOST ? FINE_START : fine_kept + CAL_GAP;

    // walk towards the override or preset codes. A frame moves coarse by one, or fine by up to four,
    // or both only in opposite directions, so that no edge takes a coarse and a fine step the same
    // way. With search high the codes jump first, since the line then holds no pulse at the load,
    // and search falls in a frame of its own
    logic       walk_at, coarse_walks, walk_up, fine_up, fine_walks;
    logic [4:0] fine_gap;
    logic [5:0] walk_coarse;
    logic [4:0] walk_fine;

    assign walk_at = coarse_q == cfg_coarse && fine_q == cfg_fine;
    assign coarse_walks = cfg_coarse != coarse_q;
    assign walk_up = cfg_coarse > coarse_q;
    assign fine_up = cfg_fine > fine_q;
    assign fine_walks = !coarse_walks || fine_up != walk_up;
    assign fine_gap = fine_up ? cfg_fine - fine_q : fine_q - cfg_fine;
    assign walk_coarse = search_q ? cfg_coarse : !coarse_walks ? coarse_q :
                         walk_up ? coarse_q + 6'd1 : coarse_q - 6'd1;
    assign walk_fine = search_q ? cfg_fine : !fine_walks ? fine_q :
                       fine_gap <= 5'd4 ? cfg_fine : fine_up ? fine_q + 5'd4 : fine_q - 5'd4;

    always_comb begin
        phase_next = phase;
        coarse_next = coarse_q;
        fine_next = fine_q;
        search_next = search_q;
        trial_next = trial;
        coarse_base_next = coarse_base;
        fine_base_next = fine_base;
        found_fine_next = found_fine;
        cal_base_next = cal_base;
        cal_below_next = cal_below;
        reads_next = reads;
        last_up_next = last_up;
        have_direction_next = have_direction;
        reversals_next = reversals;
        locked_next = locked;
        run_next = run;
        extreme_next = extreme;
        restarts_next = restarts;
        park_stuck_next = park_stuck;
        lol_next = lol_q;
        lock_rise = 1'b0;
        lol_event = 1'b0;
        cal_done = 1'b0;
        cal_ok = 1'b0;
        cal_ratio = cal_below ? fine_kept - found_fine : found_fine - fine_kept;
        learn_armed_next = learn_armed;
        learn_up_next = learn_up;
        learn_odd_next = learn_odd;
        learn_from_next = learn_from;
        learn_ratio_next = learn_ratio;
        learn_first_next = learn_first;
        learn_reversed_next = learn_reversed;
        learn_fresh_next = learn_fresh;
        learn_rate_next = learn_rate;
        learn_acc_next = learn_acc;
        learn_shift_next = learn_shift;
        climb_up_next = climb_up;
        climb_down_next = climb_down;
        learn_done = 1'b0;
        learn_twice = 9'sd0;
        learn_value = 5'd0;
        ratio_up = coarse_odd ? ratio_odd : ratio_even;
        ratio_down = coarse_odd ? ratio_even : ratio_odd;
        handover = vote ? (fine_q >= HANDOVER_HIGH && coarse_q != COARSE_MAX)
                        : (fine_q <= HANDOVER_LOW && coarse_q != 6'd0);
        begin_search = 1'b0;
        clear_lock = 1'b0;
        counted_restart = 1'b0;

        // register and rate restarts wait for a decision edge, so codes still change
        // at most once in three frames; under freeze no decision is made, so they wait for its end
        user_restart = command_restart | user_restart_held;
        rate_restart_now = rate_restart | rate_restart_held;
        boundary = decide || phase == PARKED || phase == HOLD || rate_stuck_sync;
        user_restart_held_next = user_restart & ~boundary;
        rate_restart_held_next = rate_restart_now & ~boundary;

        if (user_restart && boundary) begin
            clear_lock = 1'b1;
            restarts_next = 2'd0;
            park_stuck_next = 1'b0;
            lol_next = 1'b0;
            begin_search = 1'b1;
        end else if (rate_stuck_sync) begin
            // rate out of range: hold the codes and wait for a good window
            clear_lock = 1'b1;
            phase_next = PARKED;
            search_next = 1'b0;
            reads_next = 2'd0;
        end else if (phase == PARKED) begin
            if (!park_stuck) begin
                restarts_next = 2'd0;
                begin_search = 1'b1;
            end
        end else if (cfg_override || (phase == HOLD && cfg_start_track && (search_q || !walk_at))) begin
            clear_lock = 1'b1;
            phase_next = HOLD;
            search_next = search_q & ~walk_at;
            reads_next = 2'd0;
            coarse_next = walk_coarse;
            fine_next = walk_fine;
        end else if (phase == HOLD) begin
            if (cfg_start_track) begin
                phase_next = TRACKING;
                reads_next = 2'd0;
            end else begin
                begin_search = 1'b1;
            end
        end else if (rate_restart_now && boundary) begin
            clear_lock = 1'b1;
            begin_search = 1'b1;
        end else if (lor_sync && !lor_seen) begin
            // the reference has been lost: lock is requalified from the held codes
            clear_lock = 1'b1;
            reads_next = 2'd0;
        end else if (cfg_freeze) begin
            reads_next = 2'd0;
        end else if (!decide) begin
            reads_next = reads + 2'd1;
        end else begin
            reads_next = 2'd0;
            case (phase)
                COARSE_SEARCH:
                    if (trial != 3'd0) begin
                        coarse_base_next = coarse_kept;
                        coarse_next = coarse_trial;
                        trial_next = trial - 3'd1;
                    end else begin
                        coarse_next = coarse_kept;
                        fine_base_next = 5'd0;
                        fine_next = FINE_START;
                        trial_next = 3'd4;
                        phase_next = FINE_SEARCH;
                    end

                FINE_SEARCH:
                    if (trial != 3'd0) begin
                        fine_base_next = fine_kept;
                        fine_next = fine_trial;
                        trial_next = trial - 3'd1;
                    end else if (cal_low ? coarse_q != 6'd0 : coarse_q != COARSE_MAX) begin
                        found_fine_next = fine_kept;
                        cal_below_next = cal_low;
                        cal_base_next = cal_start;
                        coarse_next = cal_low ? coarse_q - 6'd1 : coarse_q + 6'd1;
                        fine_base_next = cal_start;
                        fine_next = cal_start + 5'd8;
                        trial_next = 3'd3;
                        phase_next = CALIBRATE;
                    end else begin
                        fine_next = fine_kept;
                        cal_done = 1'b1;
                        search_next = 1'b0;
                        phase_next = TRACKING;
                    end

                CALIBRATE:
                    if (trial != 3'd0) begin
                        fine_base_next = fine_kept;
                        fine_next = cal_base + offset_trial;
                        trial_next = trial - 3'd1;
                    end else begin
                        fine_next = fine_kept;
                        cal_done = 1'b1;
                        // a result at either end of the trial range, or from a fine search pinned
                        // at its end, was not measured
                        cal_ok = (cal_below ? fine_kept >= found_fine && found_fine != 5'd0
                                            : found_fine >= fine_kept && found_fine != FINE_MAX) &&
                                 offset_kept != 5'd0 && offset_kept != 5'd15 &&
                                 cal_ratio >= RATIO_LEAST && cal_ratio <= RATIO_MOST;
                        search_next = 1'b0;
                        phase_next = TRACKING;
                    end

                default: begin
                    // a read of 1 is a short path, so it asks for more delay
                    if (handover && vote) begin
                        coarse_next = coarse_q + 6'd1;
                        fine_next = 5'({1'b0, fine_q} + 6'd1 - {1'b0, ratio_up});
                    end else if (handover) begin
                        coarse_next = coarse_q - 6'd1;
                        fine_next = 5'({1'b0, fine_q} - 6'd1 + {1'b0, ratio_down});
                    end else if (vote && fine_q != FINE_MAX) begin
                        fine_next = fine_q + 5'd1;
                    end else if (!vote && fine_q != 5'd0) begin
                        fine_next = fine_q - 5'd1;
                    end

                    // learn the ratio of each pair's parity from where the dither settles after a
                    // handover: the midpoint of the first two reversals against the handover code. The
                    // first decision after it turns back whenever the ratio was wrong, and is no reversal.
                    // A drift moves the dither on while the loop settles, so the midpoint is taken back by
                    // the drift rate of the climb to the handover, CLIMB_SPAN fine codes over its decisions
                    if (handover) begin
                        learn_armed_next = 1'b1;
                        learn_fresh_next = 1'b1;
                        learn_up_next = vote;
                        learn_odd_next = vote ? coarse_odd : ~coarse_odd;
                        learn_from_next = fine_next;
                        learn_ratio_next = vote ? ratio_up : ratio_down;
                        learn_reversed_next = 1'b0;
                        learn_rate_next = vote ? (climb_up == CLIMB_MOST ? CLIMB_MOST : climb_up + 6'd1)
                                               : (climb_down == CLIMB_MOST ? CLIMB_MOST : climb_down + 6'd1);
                        learn_acc_next = (vote ? climb_up + 6'd1 : climb_down + 6'd1) >> 1;
                        learn_shift_next = 4'd0;
                    end else if (learn_armed) begin
                        learn_fresh_next = 1'b0;
                        if (learn_sum >= {1'b0, learn_rate}) begin
                            learn_acc_next = learn_left;
                            if (learn_shift != 4'd15) learn_shift_next = learn_shift + 4'd1;
                        end else begin
                            learn_acc_next = 6'(learn_sum);
                        end
                        if (!learn_fresh && have_direction && vote != last_up) begin
                            if (!learn_reversed) begin
                                learn_first_next = fine_q;
                                learn_reversed_next = 1'b1;
                            end else begin
                                learn_twice = learn_up
                                    ? 9'sd2 * $signed({4'd0, learn_ratio}) + 9'sd2 * $signed({4'd0, learn_from})
                                      - $signed({4'd0, learn_first}) - $signed({4'd0, fine_q}) - 9'sd1
                                      + 9'sd2 * $signed({5'd0, learn_shift})
                                    : 9'sd2 * $signed({4'd0, learn_ratio}) - 9'sd2 * $signed({4'd0, learn_from})
                                      + $signed({4'd0, learn_first}) + $signed({4'd0, fine_q}) - 9'sd1
                                      + 9'sd2 * $signed({5'd0, learn_shift});
                                learn_value = 5'((learn_twice + 9'sd1) >>> 1);
                                learn_done = learn_twice >= 9'sd5 && learn_twice <= 9'sd48;
                                learn_armed_next = 1'b0;
                            end
                        end
                    end

                    // decisions since the fine code last stood CLIMB_SPAN codes inside either handover code
                    climb_up_next = fine_q <= HANDOVER_HIGH - 5'(CLIMB_SPAN) ? 6'd0 :
                                    climb_up == CLIMB_MOST ? CLIMB_MOST : climb_up + 6'd1;
                    climb_down_next = fine_q >= HANDOVER_LOW + 5'(CLIMB_SPAN) ? 6'd0 :
                                      climb_down == CLIMB_MOST ? CLIMB_MOST : climb_down + 6'd1;

                    have_direction_next = 1'b1;
                    last_up_next = vote;
                    run_next = (have_direction && vote == last_up && run != RUN_LIMIT) ? run + 4'd1 :
                               (have_direction && vote == last_up) ? run : 4'd1;
                    extreme_next = (vote ? (coarse_q == COARSE_MAX && fine_q == FINE_MAX)
                                         : (coarse_q == 6'd0 && fine_q == 5'd0)) ? extreme + 4'd1 : 4'd0;
                    if (have_direction && vote != last_up && reversals != 2'd2)
                        reversals_next = reversals + 2'd1;
                    if (have_direction && vote != last_up && reversals == 2'd1 && !locked) begin
                        locked_next = 1'b1;
                        lock_rise = 1'b1;
                        restarts_next = 2'd0;
                        lol_next = 1'b0;
                    end

                    // only restarts from the extreme codes count towards stuck
                    if (extreme_next == RUN_LIMIT) begin
                        counted_restart = 1'b1;
                        lock_rise = 1'b0;
                    end else if (run_next == RUN_LIMIT) begin
                        clear_lock = 1'b1;
                        begin_search = 1'b1;
                        lock_rise = 1'b0;
                    end
                    if ((run_next == RUN_LIMIT || extreme_next == RUN_LIMIT) && locked) begin
                        lol_next = 1'b1;
                        lol_event = 1'b1;
                    end
                end
            endcase
        end

        // the third restart from the extreme codes in a row parks the loop
        if (counted_restart) begin
            clear_lock = 1'b1;
            if (restarts == RESTART_LIMIT - 2'd1) begin
                restarts_next = RESTART_LIMIT;
                park_stuck_next = 1'b1;
                phase_next = PARKED;
                search_next = 1'b0;
                reads_next = 2'd0;
            end else begin
                restarts_next = restarts + 2'd1;
                begin_search = 1'b1;
            end
        end

        if (begin_search) begin
            phase_next = COARSE_SEARCH;
            coarse_next = COARSE_START;
            fine_next = FINE_START;
            search_next = 1'b1;
            trial_next = 3'd5;
            coarse_base_next = 6'd0;
            reads_next = 2'd0;
        end

        if (clear_lock) begin
            learn_armed_next = 1'b0;
            learn_fresh_next = 1'b0;
            climb_up_next = CLIMB_MOST;
            climb_down_next = CLIMB_MOST;
            locked_next = 1'b0;
            reversals_next = 2'd0;
            have_direction_next = 1'b0;
            run_next = 4'd0;
            extreme_next = 4'd0;
        end
    end

    // the outputs show the preset combinationally only until clk_div runs. Two edges are needed, since
    // the supply ramp at power-up can give one edge before the preset is written
    always_ff @(posedge clk_div or negedge reg_rst_n)
        if (!reg_rst_n) {started, started_meta} <= 2'b00;
        else            {started, started_meta} <= {started_meta, 1'b1};

    always_ff @(posedge clk_div) begin
        if (!started) begin
            // the first frame after start-up runs in search, so that every select of the line loads the
            // preset: a tracking frame keys the loads of the turn unit alone
            coarse_q <= preset_coarse;
            fine_q <= preset_fine;
            search_q <= 1'b1;
        end else if (!div_run && !(cfg_override | cfg_start_track)) begin
            coarse_q <= COARSE_START;
            fine_q <= FINE_START;
            search_q <= 1'b1;
        end else if (!div_run) begin
            coarse_q <= walk_coarse;
            fine_q <= walk_fine;
            search_q <= search_q & ~walk_at;
        end

        if (!div_run) begin
            // loaded every edge while held, so the first frame after release runs the preset, or walks on
            // to it
            if (cfg_override)                                        phase <= HOLD;
            else if (cfg_start_track && started && walk_at && !search_q) phase <= TRACKING;
            else if (cfg_start_track)                                phase <= HOLD;
            else                                                     phase <= COARSE_SEARCH;
            load_q <= 1'b1;
            trial <= 3'd5;
            coarse_base <= 6'd0;
            fine_base <= 5'd0;
            found_fine <= 5'd0;
            cal_base <= 5'd0;
            reads <= 2'd0;
            first_read <= 1'b0;
            second_read <= 1'b0;
            last_up <= 1'b0;
            have_direction <= 1'b0;
            reversals <= 2'd0;
            locked <= 1'b0;
            run <= 4'd0;
            extreme <= 4'd0;
            restarts <= 2'd0;
            park_stuck <= 1'b0;
            lol_q <= 1'b0;
            user_restart_held <= 1'b0;
            rate_restart_held <= 1'b0;
            learn_armed <= 1'b0;
            learn_up <= 1'b0;
            learn_odd <= 1'b0;
            learn_from <= 5'd0;
            learn_ratio <= 5'd0;
            learn_first <= 5'd0;
            learn_reversed <= 1'b0;
            learn_fresh <= 1'b0;
            learn_rate <= CLIMB_MOST;
            learn_acc <= 6'd0;
            learn_shift <= 4'd0;
            climb_up <= CLIMB_MOST;
            climb_down <= CLIMB_MOST;
            cal_below <= 1'b0;
        end else begin
            phase <= phase_next;
            coarse_q <= coarse_next;
            fine_q <= fine_next;
            search_q <= search_next;
            load_q <= coarse_next != coarse_q || fine_next != fine_q;
            trial <= trial_next;
            coarse_base <= coarse_base_next;
            fine_base <= fine_base_next;
            found_fine <= found_fine_next;
            cal_base <= cal_base_next;
            reads <= reads_next;
            first_read <= reads == 2'd0 ? pd_q : first_read;
            second_read <= reads == 2'd1 ? pd_q : second_read;
            last_up <= last_up_next;
            have_direction <= have_direction_next;
            reversals <= reversals_next;
            locked <= locked_next;
            run <= run_next;
            extreme <= extreme_next;
            restarts <= restarts_next;
            park_stuck <= park_stuck_next;
            lol_q <= lol_next;
            user_restart_held <= user_restart_held_next;
            rate_restart_held <= rate_restart_held_next;
            learn_armed <= learn_armed_next;
            learn_up <= learn_up_next;
            learn_odd <= learn_odd_next;
            learn_from <= learn_from_next;
            learn_ratio <= learn_ratio_next;
            learn_first <= learn_first_next;
            learn_reversed <= learn_reversed_next;
            learn_fresh <= learn_fresh_next;
            learn_rate <= learn_rate_next;
            learn_acc <= learn_acc_next;
            learn_shift <= learn_shift_next;
            climb_up <= climb_up_next;
            climb_down <= climb_down_next;
            cal_below <= cal_below_next;
        end
    end

    always_ff @(posedge clk_div or negedge div_cfg_n)
        if (!div_cfg_n) begin
            ratio_even <= RATIO_RESET;
            ratio_odd <= RATIO_RESET;
            calibrated <= 1'b0;
            lock_count <= 16'd0;
            lol_count <= 16'd0;
        end else begin
            if (command_take && xfer_ratio_write) begin
                ratio_even <= xfer_ratio;
                ratio_odd <= xfer_ratio;
                calibrated <= 1'b0;
            end else if (!div_run && ratio_written) begin
                ratio_even <= ratio_request;
                ratio_odd <= ratio_request;
                calibrated <= 1'b0;
            end else if (div_run && learn_done) begin
                if (learn_odd) ratio_odd <= learn_value;
                else           ratio_even <= learn_value;
            end else if (div_run && cal_done) begin
                if (cal_ok) begin
                    ratio_even <= cal_ratio;
                    ratio_odd <= cal_ratio;
                end
                calibrated <= cal_ok;
            end else if (div_run && begin_search) begin
                calibrated <= 1'b0;
            end
            if (div_run && lock_rise && lock_count != 16'hffff) lock_count <= lock_count + 16'd1;
            if (div_run && lol_event && lol_count != 16'hffff) lol_count <= lol_count + 16'd1;
        end

    // outputs; the preset is shown until clk_div first runs, and after that every change is
    // made just after a clk_div edge, in reset too
    assign coarse = started ? coarse_q : preset_coarse;
    assign fine = started ? fine_q : preset_fine;
    assign search = started ? search_q : ~preset_hold;
    assign load = started ? load_q : 1'b1;

    // parity of the lower of the last and the present coarse code: the line keys both parts of a
    // handover to the edge that this unit loads after. Search loads with the line idle low, so 0.
    // par may glitch just after a clk_div edge, while no load is open
    logic [5:0] coarse_last;

    always_ff @(posedge clk_div or negedge reg_rst_n)
        if (!reg_rst_n) coarse_last <= 6'd0;
        else            coarse_last <= coarse;

    assign par = ~search & (coarse < coarse_last ? coarse[0] : coarse_last[0]);
    assign stuck = (div_run & park_stuck) | rate_stuck_sync;
    assign lol = div_run & lol_q;
    assign lor = lor_raw & ~stuck;
    assign lock = div_run & locked & ~lor;

    // status snapshot, clk_div to clk_hk through a toggle handshake
    logic        snap_request, snap_meta, snap_sync, snap_ack, snap_ack_meta, snap_ack_sync;
    logic [5:0]  snap_coarse, status_coarse;
    logic [4:0]  snap_fine, status_fine, snap_ratio, status_ratio, snap_ratio_odd, status_ratio_odd;
    logic [1:0]  snap_restarts, status_restarts;
    logic [15:0] snap_lock_count, status_lock_count, snap_lol_count, status_lol_count;
    logic        snap_calibrated, status_calibrated, snap_locked, status_locked;
    logic        snap_lol, status_lol, snap_park, status_park, snap_search, status_search;

    always_ff @(posedge clk_div or negedge div_cfg_n)
        if (!div_cfg_n) {snap_ack_sync, snap_ack_meta} <= 2'b00;
        else            {snap_ack_sync, snap_ack_meta} <= {snap_ack_meta, snap_ack};

    always_ff @(posedge clk_div or negedge div_cfg_n)
        if (!div_cfg_n) begin
            snap_request <= 1'b0;
            snap_coarse <= 6'd0;
            snap_fine <= 5'd0;
            snap_ratio <= RATIO_RESET;
            snap_ratio_odd <= RATIO_RESET;
            snap_restarts <= 2'd0;
            snap_lock_count <= 16'd0;
            snap_lol_count <= 16'd0;
            snap_calibrated <= 1'b0;
            snap_locked <= 1'b0;
            snap_lol <= 1'b0;
            snap_park <= 1'b0;
            snap_search <= 1'b0;
        end else if (snap_ack_sync == snap_request) begin
            snap_request <= ~snap_request;
            snap_coarse <= coarse;
            snap_fine <= fine;
            snap_ratio <= ratio_even;
            snap_ratio_odd <= ratio_odd;
            snap_restarts <= div_run ? restarts : 2'd0;
            snap_lock_count <= lock_count;
            snap_lol_count <= lol_count;
            snap_calibrated <= calibrated;
            snap_locked <= div_run & locked;
            snap_lol <= lol;
            snap_park <= div_run & park_stuck;
            snap_search <= search;
        end

    always_ff @(posedge clk_hk or negedge hk_cfg_n)
        if (!hk_cfg_n) begin
            {snap_sync, snap_meta} <= 2'b00;
            snap_ack <= 1'b0;
            status_coarse <= 6'd0;
            status_fine <= 5'd0;
            status_ratio <= RATIO_RESET;
            status_ratio_odd <= RATIO_RESET;
            status_restarts <= 2'd0;
            status_lock_count <= 16'd0;
            status_lol_count <= 16'd0;
            status_calibrated <= 1'b0;
            status_locked <= 1'b0;
            status_lol <= 1'b0;
            status_park <= 1'b0;
            status_search <= 1'b0;
        end else begin
            {snap_sync, snap_meta} <= {snap_meta, snap_request};
            if (snap_sync != snap_ack) begin
                snap_ack <= snap_sync;
                status_coarse <= snap_coarse;
                status_fine <= snap_fine;
                status_ratio <= snap_ratio;
                status_ratio_odd <= snap_ratio_odd;
                status_restarts <= snap_restarts;
                status_lock_count <= snap_lock_count;
                status_lol_count <= snap_lol_count;
                status_calibrated <= snap_calibrated;
                status_locked <= snap_locked;
                status_lol <= snap_lol;
                status_park <= snap_park;
                status_search <= snap_search;
            end
        end

    // gray counter on the divided clock, free running from the register reset
    logic [9:0] div_count, div_gray;

    always_ff @(posedge clk_div or negedge div_cfg_n)
        if (!div_cfg_n) begin
            div_count <= 10'd0;
            div_gray <= 10'd0;
        end else begin
            div_count <= div_count + 10'd1;
            div_gray <= (div_count + 10'd1) ^ ((div_count + 10'd1) >> 1);
        end

    // reference monitor, clk_hk
    logic [9:0] gray_meta, gray_sync, gray_previous;
    logic [9:0] sample_count, window_start, window_count;
    logic       unchanged;
    logic [1:0] same_run;
    logic [4:0] window_cycle;
    logic       window_gap;
    logic       lor_previous;
    logic [6:0] since_lor;
    logic [1:0] gap_run;
    logic       older_zero, middle_valid, middle_zero, middle_gap;
    logic [9:0] middle_count;
    logic       newest_zero, newest_gap, window_end, judged, in_range;
    logic [9:0] rate_latched;
    logic       latch_valid, latch_armed, latch_window;
    logic       locked_meta, locked_sync, search_meta, search_sync, locked_previous;
    logic [14:0] rate_error;

    always_comb
        for (int i = 0; i < 10; i++)
            sample_count[i] = ^(gray_sync >> i);

    assign unchanged = gray_sync == gray_previous;
    assign window_end = window_cycle == 5'd31;
    assign window_count = sample_count - window_start;
    assign newest_zero = window_count == 10'd0;
    assign newest_gap = window_gap | unchanged;
    assign judged = window_end && middle_valid && !middle_zero && !middle_gap && !older_zero && !newest_zero;
    assign in_range = middle_count >= RATE_LEAST && middle_count <= RATE_MOST;
    assign rate_error = {5'd0, middle_count > rate_latched ? middle_count - rate_latched
                                                           : rate_latched - middle_count} * 15'd25;

    always_ff @(posedge clk_hk or negedge hk_cfg_n)
        if (!hk_cfg_n) begin
            gray_meta <= 10'd0;
            gray_sync <= 10'd0;
            gray_previous <= 10'd0;
            same_run <= 2'd0;
            lor_raw <= 1'b0;
            lor_previous <= 1'b0;
            since_lor <= FLICKER_CYCLES;
            window_cycle <= 5'd0;
            window_start <= 10'd0;
            window_gap <= 1'b0;
            gap_run <= 2'd0;
            older_zero <= 1'b1;
            middle_valid <= 1'b0;
            middle_zero <= 1'b1;
            middle_gap <= 1'b0;
            middle_count <= 10'd0;
            rate_stuck <= 1'b0;
            rate_restart_toggle <= 1'b0;
            rate_latched <= 10'd0;
            latch_valid <= 1'b0;
            latch_armed <= 1'b0;
            latch_window <= 1'b0;
            {locked_sync, locked_meta} <= 2'b00;
            {search_sync, search_meta} <= 2'b00;
            locked_previous <= 1'b0;
        end else begin
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
            gray_previous <= gray_sync;
            {locked_sync, locked_meta} <= {locked_meta, div_run & locked};
            {search_sync, search_meta} <= {search_meta, search};
            locked_previous <= locked_sync;

            // loss of reference: four samples in a row unchanged
            same_run <= !unchanged ? 2'd0 : same_run != 2'd3 ? same_run + 2'd1 : same_run;
            lor_raw <= unchanged && same_run == 2'd3;
            lor_previous <= lor_raw;
            if (lor_raw && !lor_previous) begin
                since_lor <= 7'd0;
                if (since_lor < FLICKER_CYCLES) rate_stuck <= 1'b1;
            end else if (since_lor != FLICKER_CYCLES) begin
                since_lor <= since_lor + 7'd1;
            end

            // rate windows of 32 cycles, judged one window late
            window_cycle <= window_cycle + 5'd1;
            window_gap <= window_end ? 1'b0 : window_gap | unchanged;
            if (window_end) begin
                window_start <= sample_count;
                older_zero <= middle_zero;
                middle_valid <= 1'b1;
                middle_zero <= newest_zero;
                middle_gap <= newest_gap;
                middle_count <= window_count;

                gap_run <= newest_zero || !newest_gap ? 2'd0 : gap_run != 2'd3 ? gap_run + 2'd1 : gap_run;
                if (!newest_zero && newest_gap && gap_run == 2'd2) rate_stuck <= 1'b1;

                // cleared only well inside the range, so a rate on a limit does not flicker
                if (judged) begin
                    if (!in_range)
                        rate_stuck <= 1'b1;
                    else if (middle_count >= RATE_CLEAR_LEAST && middle_count <= RATE_CLEAR_MOST)
                        rate_stuck <= 1'b0;
                    if (in_range && latch_valid && !search_sync && rate_error > 15'(rate_latched))
                        rate_restart_toggle <= ~rate_restart_toggle;
                end

                // the rate for lock comes from the first whole window after lock rises
                latch_window <= latch_armed;
                latch_armed <= 1'b0;
                if (latch_window) begin
                    if (!newest_zero && !newest_gap) begin
                        rate_latched <= window_count;
                        latch_valid <= 1'b1;
                    end else begin
                        latch_armed <= 1'b1;
                    end
                end
            end

            if (locked_sync && !locked_previous && !latch_valid && !search_sync)
                latch_armed <= 1'b1;
            if (search_sync) begin
                latch_valid <= 1'b0;
                latch_armed <= 1'b0;
                latch_window <= 1'b0;
            end
        end

    // register block
    logic       restart_pending, ratio_pending, command_pending, ratio_refused;
    logic       busy;

    assign busy = command_request != ack_sync;

    always_ff @(posedge clk_hk or negedge hk_cfg_n)
        if (!hk_cfg_n) begin
            ctl_enable <= 1'b1;
            ctl_freeze <= 1'b0;
            ctl_override <= 1'b0;
            ctl_start_track <= 1'b0;
            ovr_coarse <= COARSE_START;
            ovr_fine <= FINE_START;
            restart_pending <= 1'b0;
            ratio_pending <= 1'b0;
            command_pending <= 1'b0;
            ratio_refused <= 1'b0;
            ratio_request <= RATIO_RESET;
            ratio_written <= 1'b0;
            command_request <= 1'b0;
            xfer_freeze <= 1'b0;
            xfer_override <= 1'b0;
            xfer_start_track <= 1'b0;
            xfer_restart <= 1'b0;
            xfer_ratio_write <= 1'b0;
            xfer_coarse <= COARSE_START;
            xfer_fine <= FINE_START;
            xfer_ratio <= RATIO_RESET;
        end else begin
            // issue first, so that a write in the same cycle stays pending
            if (command_pending && !busy) begin
                command_request <= ~command_request;
                xfer_freeze <= ctl_freeze;
                xfer_override <= ctl_override;
                xfer_start_track <= ctl_start_track;
                xfer_restart <= restart_pending;
                xfer_ratio_write <= ratio_pending;
                xfer_coarse <= ovr_coarse;
                xfer_fine <= ovr_fine;
                xfer_ratio <= ratio_request;
                command_pending <= 1'b0;
                restart_pending <= 1'b0;
                ratio_pending <= 1'b0;
            end

            if (reg_we) begin
                if (reg_addr == 4'd0) begin
                    ctl_enable <= reg_wdata[0];
                    ctl_freeze <= reg_wdata[2];
                    ctl_override <= reg_wdata[3];
                    ctl_start_track <= reg_wdata[4];
                    if (reg_wdata[1]) restart_pending <= 1'b1;
                    command_pending <= 1'b1;
                end else if (reg_addr == 4'd3) begin
                    ovr_coarse <= reg_wdata[13:8];
                    ovr_fine <= reg_wdata[4:0];
                    command_pending <= 1'b1;
                end else if (reg_addr == 4'd4) begin
                    if (reg_wdata[15:5] == 11'd0 && reg_wdata[4:0] >= RATIO_LEAST && reg_wdata[4:0] <= RATIO_MOST) begin
                        ratio_request <= reg_wdata[4:0];
                        ratio_written <= 1'b1;
                        ratio_pending <= 1'b1;
                        command_pending <= 1'b1;
                        ratio_refused <= 1'b0;
                    end else begin
                        ratio_refused <= 1'b1;
                    end
                end
            end
        end

    // writes before ready
    // reset by reg_rst_n itself rather than hk_cfg_n, so that a write on the first clk_hk edge is
    // counted. Its input stays low without a write, so a release of reg_rst_n close to an edge
    // cannot upset it
    logic early_write;

    always_ff @(posedge clk_hk or negedge reg_rst_n)
        if (!reg_rst_n)
            early_write <= 1'b0;
        else if (reg_we && !hk_cfg_n)
            early_write <= 1'b1;
        else if (reg_we && reg_addr == 4'd1 && reg_wdata[13])
            early_write <= 1'b0;

    // register reads. STATUS takes lor from clk_hk terms alone, since the lor output also holds the
    // clk_div stuck terms and a read must not catch a bit that has not been synchronised
    logic lor_status;
    assign lor_status = lor_raw & ~(status_park | rate_stuck);

    always_comb
        case (reg_addr)
            4'd0: reg_rdata = {11'd0, ctl_start_track, ctl_override, ctl_freeze, 1'b0, ctl_enable};
            4'd1: reg_rdata = {2'd0, early_write, hk_cfg_n, ratio_refused, command_pending | busy,
                               status_restarts, status_park, rate_stuck, status_calibrated, status_search,
                               lor_status, status_park | rate_stuck, status_lol, status_locked & ~lor_status};
            4'd2: reg_rdata = {2'd0, status_coarse, 3'd0, status_fine};
            4'd3: reg_rdata = {2'd0, ovr_coarse, 3'd0, ovr_fine};
            4'd4: reg_rdata = {status_calibrated, 2'd0, status_ratio_odd, 3'd0, status_ratio};
            4'd5: reg_rdata = status_lock_count;
            4'd6: reg_rdata = status_lol_count;
            4'd7: reg_rdata = {6'd0, middle_valid ? middle_count : 10'd0};
            4'd8: reg_rdata = {latch_valid, 5'd0, rate_latched};
            default: reg_rdata = 16'd0;
        endcase

endmodule
