// Runs the tuner in the whole-loop bench and moves RANGE to the other range after the first DONE and back.
`timescale 1ns / 1ps

module lock_bench #(
    parameter bit START_RANGE = 1'b1,
    parameter bit SWITCH = 1'b1          // 0 ends the run after the first DONE
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       START,
    input  logic       DECISION,
    output logic [6:0] TRIM,
    output logic       HALF,
    output logic       BIAS_RANGE,
    output logic       DRVP,
    output logic       DRVN,
    output logic       STROBE,
    output logic       AZ,
    output logic       CAL,
    output logic       MUTE,
    output logic       DONE,
    output logic       ERROR,
    output logic       RANGE,
    output logic       FINISHED
);

    localparam int HOLD = 24;            // CLK cycles after the first DONE
    localparam int AWAY = 36;            // CLK cycles in the other range
    localparam int AFTER = 6;            // CLK cycles after DONE returns

    tuner tuner (.*);

    // RANGE SEQUENCE
    logic [1:0] stage;
    logic [7:0] count;

    initial begin
        RANGE = START_RANGE;
        FINISHED = 1'b0;
        stage = 2'd0;
        count = 8'd0;
    end

    always @(posedge CLK) begin
        case (stage)
            2'd0:
                if (DONE && !SWITCH) begin
                    count <= count + 8'd1;
                    if (count == 8'(AFTER - 1)) begin
                        FINISHED <= 1'b1;
                        stage <= 2'd3;
                    end
                end else if (DONE) begin
                    count <= count + 8'd1;
                    if (count == 8'(HOLD - 1)) begin
                        RANGE <= ~START_RANGE;
                        count <= 8'd0;
                        stage <= 2'd1;
                    end
                end
            2'd1: begin
                count <= count + 8'd1;
                if (count == 8'(AWAY - 1)) begin
                    RANGE <= START_RANGE;
                    count <= 8'd0;
                    stage <= 2'd2;
                end
            end
            2'd2:
                if (DONE) begin
                    count <= count + 8'd1;
                    if (count == 8'(AFTER - 1)) begin
                        FINISHED <= 1'b1;
                        stage <= 2'd3;
                    end
                end
            default: ;
        endcase
    end

endmodule
