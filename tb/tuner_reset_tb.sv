`timescale 1ns / 1ps

module tuner_reset_tb;

    localparam real CLOCK_HALF_NS = 0.5e9 / 480.0e3;

    logic       CLK = 1'b0, RST_N = 1'bx, EN = 1'b0, START = 1'b0, RANGE = 1'b1, DECISION = 1'b0;
    logic [6:0] TRIM;
    logic       HALF, BIAS_RANGE, DRVP, DRVN, STROBE, AZ, CAL, MUTE, DONE, ERROR;

    tuner dut (.*);

    bit clock_running = 1'b0;

    always begin
        #(CLOCK_HALF_NS);
        if (clock_running) CLK = ~CLK;
    end

    // CHECKS
    int unknowns = 0, samples = 0;

    task automatic check_pin(input string when, input string pin, input logic [6:0] value, input int width);
        logic [6:0] bits;
        bits = value & 7'((1 << width) - 1);
        if ((^bits) === 1'bx) begin
            unknowns++;
            $display("unknown: %s at %s, %0.3f us", pin, when, $realtime / 1000.0);
        end
    endtask

    task automatic check(input string when);
        samples++;
        check_pin(when, "TRIM", TRIM, 7);
        check_pin(when, "HALF", HALF, 1);
        check_pin(when, "BIAS_RANGE", BIAS_RANGE, 1);
        check_pin(when, "DRVP", DRVP, 1);
        check_pin(when, "DRVN", DRVN, 1);
        check_pin(when, "STROBE", STROBE, 1);
        check_pin(when, "AZ", AZ, 1);
        check_pin(when, "CAL", CAL, 1);
        check_pin(when, "MUTE", MUTE, 1);
        check_pin(when, "DONE", DONE, 1);
        check_pin(when, "ERROR", ERROR, 1);
    endtask

    task automatic cycles(input int count, input string when);
        repeat (count) begin
            @(negedge CLK);
            check(when);
        end
    endtask

    initial begin
        // Reset with CLK stopped low, as at power-up
        #1 RST_N = 1'b0;
        #10 check("reset, CLK stopped");
        #1000 check("reset, CLK stopped");

        // Reset held with CLK running, then with the inputs active
        clock_running = 1'b1;
        cycles(20, "reset, CLK running");
        EN = 1'b1;
        START = 1'b1;
        RANGE = 1'b0;
        cycles(20, "reset, inputs active");

        // Release, and run through a settling count and a calibration
        RST_N = 1'b1;
        cycles(5, "release");
        START = 1'b0;
        cycles(2500, "after release");

        // Reset again with CLK stopped high
        @(posedge CLK);
        clock_running = 1'b0;
        #100 RST_N = 1'b0;
        #10 check("reset, CLK stopped high");
        #100 RST_N = 1'b1;
        #10 check("release, CLK stopped high");
        clock_running = 1'b1;
        cycles(50, "after release");

        $display("%0d samples of 11 outputs", samples);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
