`timescale 1ps/1ps

module itadel_ctrl #(
    parameter int PRESET_TRACK = 0,
    parameter int PRESET_COARSE = 0,
    parameter int PRESET_FINE = 16,
    parameter int STEP_RATIO = 12
) (
    input  logic        clk_div,
    input  logic        clk_hk,
    input  logic        rst_n,
    input  logic        pd_q,
    output logic [5:0]  coarse,
    output logic [4:0]  fine,
    output logic        search,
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
    localparam logic [5:0] COARSE_FIRST_TRIAL = 6'd32;
    localparam logic [4:0] FINE_MID = 5'd16;
    localparam logic [4:0] RATIO = 5'(STEP_RATIO);
    localparam logic [5:0] COARSE_RESET =
        PRESET_TRACK == 0 ? COARSE_FIRST_TRIAL :
        PRESET_COARSE > int'(COARSE_MAX) ? COARSE_MAX : 6'(PRESET_COARSE);
    localparam logic [4:0] FINE_RESET = PRESET_TRACK == 0 ? FINE_MID : 5'(PRESET_FINE);

    typedef enum logic [1:0] {
        COARSE_SEARCH = 2'd0,
        FINE_SEARCH   = 2'd1,
        TRACKING      = 2'd2
    } phase_t;

    localparam phase_t PHASE_RESET = PRESET_TRACK == 0 ? COARSE_SEARCH : TRACKING;

    // reset synchronisers
    logic div_reset_meta, div_reset_n;
    logic hk_reset_meta, hk_reset_n;

    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) {div_reset_n, div_reset_meta} <= 2'b00;
        else        {div_reset_n, div_reset_meta} <= {div_reset_meta, 1'b1};

    always_ff @(posedge clk_hk or negedge rst_n)
        if (!rst_n) {hk_reset_n, hk_reset_meta} <= 2'b00;
        else        {hk_reset_n, hk_reset_meta} <= {hk_reset_meta, 1'b1};

    // search and tracking state
    phase_t      phase;
    logic [2:0]  trial_index;
    logic [5:0]  coarse_base;
    logic [4:0]  fine_base;
    logic [1:0]  sample_count;
    logic        first_sample, second_sample;
    logic        last_up, have_direction;
    logic [1:0]  reversals;
    logic        locked;

    // the pd_q read at a clk_div edge was taken with the codes set one edge
    // earlier, so every read is valid and a vote of three spans three frames.
    logic decide, vote;
    assign decide = sample_count == 2'd2;
    assign vote = (first_sample & second_sample) | (first_sample & pd_q) | (second_sample & pd_q);

    // next codes of each phase
    logic [5:0] coarse_kept, coarse_trial;
    logic [4:0] fine_kept, fine_trial;
    logic [6:0] coarse_widened;
    logic       search_at_extreme;

    assign coarse_kept = vote ? coarse : coarse_base;
    assign coarse_widened = {1'b0, coarse_kept} | (7'd1 << (trial_index - 3'd1));
    assign coarse_trial = coarse_widened > {1'b0, COARSE_MAX} ? COARSE_MAX : coarse_widened[5:0];
    assign fine_kept = vote ? fine : fine_base;
    assign fine_trial = fine_kept | (5'd1 << (trial_index - 3'd1));
    assign search_at_extreme = (coarse == 6'd0 && fine_kept == 5'd0) ||
                               (coarse == COARSE_MAX && fine_kept == FINE_MAX);

    always_ff @(posedge clk_div or negedge div_reset_n)
        if (!div_reset_n) begin
            phase <= PHASE_RESET;
            trial_index <= 3'd5;
            coarse <= COARSE_RESET;
            coarse_base <= 6'd0;
            fine <= FINE_RESET;
            fine_base <= 5'd0;
            search <= PRESET_TRACK == 0;
            sample_count <= 2'd0;
            first_sample <= 1'b0;
            second_sample <= 1'b0;
            last_up <= 1'b0;
            have_direction <= 1'b0;
            reversals <= 2'd0;
            locked <= 1'b0;
        end else if (!decide) begin
            sample_count <= sample_count + 2'd1;
            first_sample <= sample_count == 2'd0 ? pd_q : first_sample;
            second_sample <= sample_count == 2'd1 ? pd_q : second_sample;
        end else begin
            sample_count <= 2'd0;
            case (phase)
                COARSE_SEARCH:
                    if (trial_index != 3'd0) begin
                        coarse_base <= coarse_kept;
                        coarse <= coarse_trial;
                        trial_index <= trial_index - 3'd1;
                    end else begin
                        coarse <= coarse_kept;
                        fine_base <= 5'd0;
                        fine <= FINE_MID;
                        trial_index <= 3'd4;
                        phase <= FINE_SEARCH;
                    end

                FINE_SEARCH:
                    if (trial_index != 3'd0) begin
                        fine_base <= fine_kept;
                        fine <= fine_trial;
                        trial_index <= trial_index - 3'd1;
                    end else if (search_at_extreme) begin
                        coarse_base <= 6'd0;
                        coarse <= COARSE_FIRST_TRIAL;
                        fine <= FINE_MID;
                        trial_index <= 3'd5;
                        phase <= COARSE_SEARCH;
                    end else begin
                        fine <= fine_kept;
                        search <= 1'b0;
                        phase <= TRACKING;
                    end

                default: begin
                    // a sample of 1 is a short path, so it asks for more delay
                    if (vote) begin
                        if (fine != FINE_MAX) begin
                            fine <= fine + 5'd1;
                        end else if (coarse < COARSE_MAX) begin
                            coarse <= coarse + 6'd1;
                            fine <= fine - RATIO;
                        end
                    end else begin
                        if (fine != 5'd0) begin
                            fine <= fine - 5'd1;
                        end else if (coarse != 6'd0) begin
                            coarse <= coarse - 6'd1;
                            fine <= RATIO;
                        end
                    end

                    have_direction <= 1'b1;
                    last_up <= vote;
                    if (have_direction && vote != last_up && reversals != 2'd2)
                        reversals <= reversals + 2'd1;
                    if (have_direction && vote != last_up && reversals == 2'd1)
                        locked <= 1'b1;
                end
            endcase
        end

    // status outputs
    assign lor = 1'b0;
    assign lol = 1'b0;
    assign stuck = 1'b0;
    assign lock = locked & ~lor;

    // register block not built yet
    assign reg_rdata = 16'd0;

endmodule
