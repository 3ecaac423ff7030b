`timescale 1ns / 1ps

module ragtune_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       rep_out,
    output logic [4:0] code,
    output logic       rep_en,
    output logic       rep_clamp,
    output logic       bias_short,
    output logic       done
);

    localparam logic [4:0] CODE_NOMINAL  = 5'd12;
    localparam logic [5:0] SETTLE_CLOCKS = 6'd16;
    localparam logic [5:0] CLAMP_CLOCKS  = 6'd16;
    localparam logic [8:0] TARGET        = 9'd128;
    localparam logic [8:0] COUNT_SLOW    = 9'd511;
    localparam logic [3:0] LAST_EDGE     = 4'd10;

    // A trial is abandoned when rep_out shows no rising edge for 40 clocks (2.5 us).
    // That is 2.2 periods at 0.9 MHz, and keeps a dead replica at about 16 us in all.
    localparam logic [5:0] GAP_CLOCKS = 6'd40;

    // A trial with no edge within GAP_CLOCKS restarts the search from its first trial, at most RESTARTS
    // times, so a trial released during a 10 us supply ramp with en high is not read as slow. bias_short
    // stays low, because a pulse would leave vgate recovering for about 8 us under the next trials.
    localparam logic [1:0] RESTARTS = 2'd3;

    // A rising edge only counts after three low samples (94 ns), which rejects
    // comparator chatter and still passes the 150 ns low phase at 3.3 MHz.
    localparam logic [1:0] LOW_SAMPLES = 2'd3;

    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] SETTLE  = 3'd1;
    localparam logic [2:0] CLAMP   = 3'd2;
    localparam logic [2:0] MEASURE = 3'd3;
    localparam logic [2:0] FINISH  = 3'd4;
    localparam logic [2:0] DONE    = 3'd5;

    // rst_n is released without a synchroniser, because every flop holds its
    // reset value until the synchronised en rises.

    // enable synchroniser
    logic [1:0] en_sync;
    logic       enabled;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            en_sync <= 2'b00;
        else
            en_sync <= {en_sync[0], en};

    assign enabled = en_sync[1];

    // rep_out samplers on both clock edges
    logic [1:0] posedge_samples;
    logic [1:0] negedge_samples;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            posedge_samples <= 2'b00;
        else
            posedge_samples <= {posedge_samples[0], rep_out};

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            negedge_samples <= 2'b00;
        else
            negedge_samples <= {negedge_samples[0], rep_out};

    // edge qualification
    // The posedge pair lags the negedge pair by half a clock, so level_early is the
    // older sample, and an edge found in level_late ends half a clock later.
    logic       level_early;
    logic       level_late;
    logic [1:0] low_run;
    logic [1:0] low_middle;
    logic [1:0] low_next;
    logic       rise_early;
    logic       rise_late;
    logic       rise;

    assign level_early = posedge_samples[1];
    assign level_late  = negedge_samples[1];

    always_comb begin
        rise_early = level_early && (low_run == LOW_SAMPLES);
        if (level_early)
            low_middle = 2'd0;
        else if (low_run == LOW_SAMPLES)
            low_middle = LOW_SAMPLES;
        else
            low_middle = low_run + 2'd1;

        rise_late = level_late && (low_middle == LOW_SAMPLES);
        if (level_late)
            low_next = 2'd0;
        else if (low_middle == LOW_SAMPLES)
            low_next = LOW_SAMPLES;
        else
            low_next = low_middle + 2'd1;

        rise = rise_early || rise_late;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            low_run <= 2'd0;
        else
            low_run <= low_next;

    // controller state
    logic [2:0] state;
    logic [5:0] timer;
    logic [3:0] edges;
    logic [8:0] count;
    logic [4:0] result;
    logic [4:0] trial;
    logic       extra_trial;
    logic [8:0] kept_count;
    logic [8:0] cleared_count;
    logic       cleared_valid;
    logic [1:0] restarts_left;

    // end of a trial
    logic [8:0] count_step;
    logic [9:0] count_final;
    logic [8:0] count_capped;
    logic       trial_end;
    logic       no_edge;
    logic [8:0] measured;
    logic       slow;
    logic [4:0] result_next;
    logic [9:0] count_sum;

    assign count_final  = {1'b0, count} + {9'd0, rise_late};
    assign count_capped = (count_final > {1'b0, COUNT_SLOW}) ? COUNT_SLOW : count_final[8:0];

    always_comb begin
        count_step = (count >= COUNT_SLOW - 9'd1) ? COUNT_SLOW : count + 9'd2;

        trial_end = 1'b0;
        no_edge   = 1'b0;
        measured  = COUNT_SLOW;
        if (rise && edges == LAST_EDGE - 4'd1) begin
            trial_end = 1'b1;
            measured  = count_capped;
        end else if (!rise && timer == GAP_CLOCKS - 6'd1) begin
            trial_end = 1'b1;
            no_edge   = 1'b1;
        end else if (edges >= 4'd2 && count == COUNT_SLOW) begin
            trial_end = 1'b1;
        end

        slow        = measured > TARGET;
        result_next = slow ? (result | trial) : result;
        count_sum   = {1'b0, kept_count} + {1'b0, cleared_count};
    end

    // reset state, also taken while en is low
    task automatic go_idle;
        state         <= IDLE;
        timer         <= 6'd0;
        edges         <= 4'd0;
        count         <= 9'd0;
        result        <= 5'd0;
        trial         <= 5'd0;
        extra_trial   <= 1'b0;
        kept_count    <= 9'd0;
        cleared_count <= 9'd0;
        cleared_valid <= 1'b0;
        restarts_left <= RESTARTS;
        code          <= CODE_NOMINAL;
        rep_en        <= 1'b0;
        rep_clamp     <= 1'b1;
        bias_short    <= 1'b1;
        done          <= 1'b0;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            go_idle();
        end else if (!enabled) begin
            go_idle();
        end else begin
            case (state)
                IDLE: begin
                    state  <= SETTLE;
                    timer  <= 6'd0;
                    rep_en <= 1'b1;
                end

                SETTLE: begin
                    timer <= timer + 6'd1;
                    if (timer == SETTLE_CLOCKS - 6'd1) begin
                        state      <= CLAMP;
                        timer      <= 6'd0;
                        bias_short <= 1'b0;
                        trial      <= 5'b10000;
                        code       <= 5'b10000;
                    end
                end

                CLAMP: begin
                    timer <= timer + 6'd1;
                    if (timer == CLAMP_CLOCKS - 6'd1) begin
                        state     <= MEASURE;
                        timer     <= 6'd0;
                        edges     <= 4'd0;
                        count     <= 9'd0;
                        rep_clamp <= 1'b0;
                    end
                end

                MEASURE: begin
                    if (rise) begin
                        edges <= edges + 4'd1;
                        timer <= 6'd0;
                    end else begin
                        timer <= timer + 6'd1;
                    end

                    if (rise && edges == 4'd1)
                        count <= rise_late ? 9'd1 : 9'd2;
                    else if (edges >= 4'd2)
                        count <= count_step;

                    if (trial_end) begin
                        rep_clamp <= 1'b1;
                        timer     <= 6'd0;
                        if (no_edge && restarts_left != 2'd0) begin
                            restarts_left <= restarts_left - 2'd1;
                            result        <= 5'd0;
                            extra_trial   <= 1'b0;
                            kept_count    <= 9'd0;
                            cleared_count <= 9'd0;
                            cleared_valid <= 1'b0;
                            trial         <= 5'b10000;
                            code          <= 5'b10000;
                            state         <= CLAMP;
                        end else if (extra_trial) begin
                            kept_count <= measured;
                            state      <= FINISH;
                        end else begin
                            result <= result_next;
                            if (slow) begin
                                kept_count <= measured;
                            end else begin
                                cleared_count <= measured;
                                cleared_valid <= 1'b1;
                            end

                            if (trial != 5'b00001) begin
                                trial <= trial >> 1;
                                code  <= result_next | (trial >> 1);
                                state <= CLAMP;
                            end else if (result_next == 5'd0) begin
                                // sixth trial at code 0 when every bit cleared
                                extra_trial <= 1'b1;
                                code        <= 5'd0;
                                state       <= CLAMP;
                            end else begin
                                state <= FINISH;
                            end
                        end
                    end
                end

                FINISH: begin
                    // n + 1 is kept when it lies at most as far below the target as n lies above
                    if (cleared_valid && count_sum >= {TARGET, 1'b0})
                        code <= result + 5'd1;
                    else
                        code <= result;
                    state     <= DONE;
                    rep_en    <= 1'b0;
                    rep_clamp <= 1'b1;
                    done      <= 1'b1;
                end

                DONE: ;

                default: state <= IDLE;
            endcase
        end
    end

endmodule
