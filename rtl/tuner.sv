// Tunes the filter's centre to CLK/12 by successive approximation on the trim code of each range.
`timescale 1ns / 1ps

module tuner #(
    parameter int SETTLE_HIGH = 27,      // drive periods after EN or a range change, high range
    parameter int SETTLE_LOW_START = 4,  // low range, periods spent in the high range first
    parameter int SETTLE_LOW = 8,        // low range, periods in all
    parameter int ZERO_PERIODS = 12,     // periods with AZ high, from CAL's rise
    parameter int WAIT_READS = 20,       // decisions dropped after each trial, 10 periods
    parameter int VOTE_READS = 15,       // decisions that vote on each bit
    parameter int DRAIN_PERIODS = 10     // periods from the drive's end to DONE
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       START,
    input  logic       RANGE,            // 1 selects the 40 kHz range
    input  logic       DECISION,
    output logic [6:0] TRIM,
    output logic       HALF,             // 1 takes half a trim step away
    output logic       BIAS_RANGE,
    output logic       DRVP,
    output logic       DRVN,
    output logic       STROBE,
    output logic       AZ,
    output logic       CAL,
    output logic       MUTE,
    output logic       DONE,
    output logic       ERROR
);

    localparam logic [2:0] OFF = 3'd0, SETTLE = 3'd1, IDLE = 3'd2, ZERO = 3'd3, COMPLETE = 3'd4,
                           SEARCH = 3'd5, DRAIN = 3'd6;
    localparam logic [6:0] MID_CODE = 7'b1000000;

    logic [2:0] state;
    logic [6:0] code_high, code_low;
    logic       calibrated_high, calibrated_low;
    logic [1:0] en_sync, start_sync, range_sync, decision_sync;
    logic       start_last, start_pending, range;
    logic [3:0] phase;                   // CLK periods within one drive period
    logic [5:0] count;                   // drive periods, or decisions within a step
    logic [2:0] bit_index;
    logic [3:0] votes;                   // decisions that found f0 low

    // SELECTED RANGE
    logic [6:0] code;
    logic       calibrated, period_end, read, vote_low, rail;
    assign code       = range ? code_high : code_low;
    assign calibrated = range ? calibrated_high : calibrated_low;
    assign TRIM       = code;
    assign period_end = phase == 4'd11;
    assign rail       = code == 7'd0 || code == 7'd127;

    // DECISIONS
    // Strobes rise at phases 0 and 6, in the middle of the drive's zero intervals, and DECISION
    // is read two CLK periods after each strobe's fall. At the rising crossing (phase 0) a low
    // decision means T lags, so f0 is low; at the falling crossing (phase 6) the sign turns over.
    assign read     = phase == 4'd6 || phase == 4'd0;
    assign vote_low = (phase == 4'd6) ? ~decision_sync[1] : decision_sync[1];

    logic start_rise;
    assign start_rise = start_sync[1] & ~start_last;

    // NEXT STATE, AS THE OUTPUTS NEED IT
    // A search starts and a settling count restarts at phase 0, so that every count holds whole
    // drive periods, and the drive pins follow the state the next clock will hold.
    logic range_moves, settle_done, search_begins, search_ends, restart, searching_next, completing_next;
    logic [3:0] next_phase;
    assign range_moves     = en_sync[1] && state != OFF && range_sync[1] != range;
    assign settle_done     = state == SETTLE && period_end
                          && count == 6'((range ? SETTLE_HIGH : SETTLE_LOW) - 1);
    assign search_begins   = en_sync[1] && !range_moves && start_pending && (state == IDLE || settle_done);
    assign search_ends     = state == SEARCH && read && count == 6'(WAIT_READS + VOTE_READS - 1)
                          && bit_index == 3'd0;
    assign restart         = !en_sync[1] || state == OFF || range_moves || search_begins;
    assign next_phase      = (restart || period_end) ? 4'd0 : phase + 4'd1;
    assign searching_next  = en_sync[1] && !range_moves
                          && ((state == SEARCH && !search_ends) || (state == COMPLETE && period_end));
    assign completing_next = en_sync[1] && !range_moves && state == COMPLETE && !period_end;

    // RESET RELEASE
    // RST_N clears every register at once, and its release reaches them through two flip-flops.
    logic [1:0] reset_sync;
    logic       reset_n;
    assign reset_n = reset_sync[1];

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    task automatic set_code(input logic [6:0] value);
        if (range) code_high <= value;
        else code_low <= value;
    endtask

    task automatic begin_search();
        start_pending <= 1'b0;
        if (range) calibrated_high <= 1'b0;
        else calibrated_low <= 1'b0;
        set_code(MID_CODE);
        bit_index <= 3'd6;
        count <= 6'd0;
        state <= ZERO;
    endtask

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            state <= OFF;
            code_high <= MID_CODE;
            code_low <= MID_CODE;
            calibrated_high <= 1'b0;
            calibrated_low <= 1'b0;
            en_sync <= 2'b00;
            start_sync <= 2'b00;
            range_sync <= 2'b00;
            decision_sync <= 2'b00;
            start_last <= 1'b0;
            start_pending <= 1'b0;
            range <= 1'b1;
            phase <= 4'd0;
            count <= 6'd0;
            bit_index <= 3'd6;
            votes <= 4'd0;
        end else begin
            en_sync <= {en_sync[0], EN};
            start_sync <= {start_sync[0], START};
            range_sync <= {range_sync[0], RANGE};
            decision_sync <= {decision_sync[0], DECISION};
            start_last <= start_sync[1];
            phase <= next_phase;

            // START WAITS FOR THE SETTLING COUNT
            if (start_rise && (state == OFF || state == SETTLE || state == IDLE))
                start_pending <= 1'b1;

            if (!en_sync[1]) begin
                // A search cut short leaves its range uncalibrated at mid-code.
                if (state == ZERO || state == COMPLETE || state == SEARCH)
                    set_code(MID_CODE);
                state <= OFF;
                range <= range_sync[1];
                count <= 6'd0;
            end else if (state == OFF || range_sync[1] != range) begin
                if (state == ZERO || state == COMPLETE || state == SEARCH)
                    set_code(MID_CODE);
                state <= SETTLE;
                range <= range_sync[1];
                count <= 6'd0;
            end else begin
                case (state)
                    SETTLE:
                        if (period_end) begin
                            count <= count + 6'd1;
                            if (count == 6'((range ? SETTLE_HIGH : SETTLE_LOW) - 1)) begin
                                count <= 6'd0;
                                state <= IDLE;
                                if (start_pending) begin_search();
                            end
                        end

                    IDLE:
                        if (start_pending) begin_search();

                    ZERO:
                        if (period_end) begin
                            count <= count + 6'd1;
                            if (count == 6'(ZERO_PERIODS - 1)) begin
                                count <= 6'd0;
                                state <= COMPLETE;
                            end
                        end

                    COMPLETE:
                        if (period_end) begin
                            votes <= 4'd0;
                            state <= SEARCH;
                        end

                    SEARCH:
                        if (read) begin
                            count <= count + 6'd1;
                            if (count >= 6'(WAIT_READS))
                                votes <= votes + {3'd0, vote_low};
                            if (count == 6'(WAIT_READS + VOTE_READS - 1)) begin
                                logic [6:0] trial;
                                trial = code;
                                // Keep the bit if most decisions found f0 low.
                                if ({1'b0, votes} + {4'd0, vote_low} <= 5'(VOTE_READS / 2))
                                    trial[bit_index] = 1'b0;
                                count <= 6'd0;
                                votes <= 4'd0;
                                if (bit_index == 3'd0) begin
                                    state <= DRAIN;
                                    if (range) calibrated_high <= 1'b1;
                                    else calibrated_low <= 1'b1;
                                end else begin
                                    trial[bit_index - 3'd1] = 1'b1;
                                    bit_index <= bit_index - 3'd1;
                                end
                                set_code(trial);
                            end
                        end

                    DRAIN:
                        if (period_end) begin
                            count <= count + 6'd1;
                            if (count == 6'(DRAIN_PERIODS - 1)) begin
                                count <= 6'd0;
                                state <= IDLE;
                            end
                        end

                    default: state <= OFF;
                endcase
            end
        end
    end

    // OUTPUTS
    // Every pin that reaches the analog blocks comes straight from a flip-flop.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            {DRVP, DRVN, STROBE, AZ, CAL, HALF} <= 6'b0;
            MUTE <= 1'b1;
            BIAS_RANGE <= 1'b1;
            DONE <= 1'b0;
            ERROR <= 1'b0;
        end else begin
            DRVP <= searching_next && next_phase >= 4'd1 && next_phase <= 4'd4;
            DRVN <= searching_next && next_phase >= 4'd7 && next_phase <= 4'd10;
            STROBE <= (searching_next && next_phase <= 4'd3)
                   || ((searching_next || completing_next) && next_phase >= 4'd6 && next_phase <= 4'd9);
            AZ <= state == ZERO;
            CAL <= state == ZERO || state == COMPLETE || state == SEARCH;
            HALF <= state == ZERO || state == COMPLETE || state == SEARCH;
            MUTE <= state != IDLE || start_pending;
            BIAS_RANGE <= range || state == OFF || (state == SETTLE && count < 6'(SETTLE_LOW_START));
            DONE <= state == IDLE && calibrated;
            ERROR <= state == IDLE && calibrated && rail;
        end
    end

endmodule
