`timescale 1ns / 1ps

module tuner_tb;

    // CLOCKS AND TIMING
    localparam real HIGH_CLOCK_HZ = 480.0e3;
    localparam real LOW_CLOCK_HZ = 120.0e3;
    localparam real DECISION_DELAY_NS = 200.0;
    localparam int  SETTLE_HIGH = 27;        // drive periods
    localparam int  SETTLE_LOW = 8;
    localparam int  SETTLE_LOW_START = 4;
    localparam int  ZERO_PERIODS = 12;
    localparam int  DRAIN_PERIODS = 10;
    localparam int  STEP_READS = 35;         // 20 dropped, 15 voting
    localparam int  WAIT_READS = 20;
    localparam int  LOCK_LIMIT = 200;        // drive periods from EN and START
    localparam int  CALIBRATION_CLOCKS = (ZERO_PERIODS + 1) * 12 + 7 * STEP_READS * 6 + DRAIN_PERIODS * 12;

    // FILTER MODEL
    localparam real PI = 3.14159265358979;
    localparam real Q = 4.7;
    localparam real TRIM_STEP = 0.70 / 127.0;
    localparam real DRIVE_MV = 3.63;         // three-level drive, 4 mV fundamental at T
    localparam real OFFSET_MV = 0.02;        // comparator offset left by the auto-zero
    localparam real NOISE_MV = 0.01;         // rms at each strobe
    localparam real SETTLING_BAND = 0.0002;  // tank residue after the 10-period wait, relative f0
    localparam int  SEED = 20;

    logic       CLK = 1'b0, RST_N = 1'bx, EN = 1'b0, START = 1'b0, RANGE = 1'b1, DECISION = 1'b0;
    logic [6:0] TRIM;
    logic       HALF, BIAS_RANGE, DRVP, DRVN, STROBE, AZ, CAL, MUTE, DONE, ERROR;

    tuner dut (.*);

    // FAILURES
    string failure_lines[$];
    int    failures = 0;
    string case_name = "reset";

    function automatic void fail(input string message);
        failures++;
        failure_lines.push_back($sformatf("failure: %s: %s (%0.1f us)", case_name, message, $realtime / 1000.0));
    endfunction

    function automatic void expect_bit(input logic value, input logic wanted, input string what);
        if (value !== wanted) fail($sformatf("%s is %b, should be %b", what, value, wanted));
    endfunction

    // CLOCK
    real clock_hz = HIGH_CLOCK_HZ;
    bit  clock_running = 1'b1;

    always begin
        #(0.5e9 / clock_hz);
        if (clock_running) CLK = ~CLK;
    end

    task automatic clocks(input int count);
        repeat (count) @(negedge CLK);
    endtask

    task automatic stop_clock(input real time_ns);
        @(negedge CLK);
        clock_running = 1'b0;
        #(time_ns);
        clock_running = 1'b1;
        @(negedge CLK);
    endtask

    // TANK
    // The tank is a parallel resonator integrated exactly over each CLK period with the drive held,
    // so the samples carry the drive's harmonics and the settling after every trial code.
    real f0_high_untrimmed = 40.0e3, f0_low_untrimmed = 10.0e3;
    real tank_v = 0.0, tank_w = 0.0;

    function automatic real trim_scale(input logic [6:0] code, input logic half);
        return 0.70 + (real'(code) + (half ? 0.0 : 0.5)) * TRIM_STEP;
    endfunction

    always @(posedge CLK) begin : tank
        real level, f0, w0, damping, wd, decay, c, s, dv, dw, w_rest;
        level = ((CAL && DRVP) ? DRIVE_MV : 0.0) - ((CAL && DRVN) ? DRIVE_MV : 0.0);
        if (EN !== 1'b1) begin
            tank_v = 0.0;
            tank_w = 0.0;
        end else begin
            f0 = (BIAS_RANGE ? f0_high_untrimmed : f0_low_untrimmed) * trim_scale(TRIM, HALF);
            w0 = 2.0 * PI * f0 / clock_hz;
            damping = w0 / Q;
            wd = $sqrt(w0 * w0 - damping * damping / 4.0);
            decay = $exp(-damping / 2.0);
            c = $cos(wd);
            s = $sin(wd) / wd;
            w_rest = damping * level / w0;
            dv = tank_v;
            dw = tank_w - w_rest;
            tank_v = decay * (c * dv + s * (-damping / 2.0 * dv - w0 * dw));
            tank_w = w_rest + decay * (c * dw + s * (w0 * dv + damping / 2.0 * dw));
        end
    end

    // COMPARATOR
    // The sample is taken at STROBE's rise against the level stored when AZ fell. A scripted mode
    // replaces it by set votes for each decision of a search.
    real rest_level = 0.0, offset_mv = 0.0, noise_mv = 0.0;
    int  seed = SEED;
    bit  sampled = 1'b0, scripted = 1'b0, drive_p_seen = 1'b0, drive_n_seen = 1'b0;
    int  strobe_index = 0;
    int  script_low[7];                      // low votes of each step
    bit  script_keep[7];

    always @(negedge AZ) begin
        rest_level = tank_v;
        strobe_index = 0;
    end

    always @(posedge STROBE) begin
        real noise;
        noise = noise_mv * real'($dist_normal(seed, 0, 1000000)) / 1.0e6;
        sampled = tank_v - rest_level + offset_mv + noise > 0.0;
        drive_p_seen = DRVP;
        drive_n_seen = DRVN;
    end

    always @(negedge CLK) if (STROBE) begin
        drive_p_seen |= DRVP;
        drive_n_seen |= DRVN;
    end

    function automatic bit script_vote_low(input int index);
        int step, read, vote;
        step = index / STEP_READS;
        read = index % STEP_READS;
        if (step > 6) return 1'b0;
        if (read < WAIT_READS) return !script_keep[step];
        vote = read - WAIT_READS;
        if (step % 2 == 0) return vote < script_low[step];
        return vote >= 15 - script_low[step];
    endfunction

    always @(negedge STROBE) if (CAL) begin
        bit value;
        if (!scripted) value = sampled;
        else if (drive_p_seen) value = !script_vote_low(strobe_index);
        else if (drive_n_seen) value = script_vote_low(strobe_index);
        else value = 1'b0;
        strobe_index++;
        DECISION <= #(DECISION_DELAY_NS) value;
    end

    // DETECTOR ZERO
    // The sample at the rising crossing in steady state, summed over the drive's harmonics. Its zero
    // lies a little below CLK/12 because the 5th and 7th harmonics add to it.
    function automatic real crossing_sample(input real ratio);
        real sum, x, y, amplitude;
        sum = 0.0;
        for (int n = 1; n < 400; n += 2) begin
            amplitude = 4.0 / (n * PI) * $sin(n * PI / 3.0);
            x = n / ratio;
            y = Q * (x - 1.0 / x);
            sum += amplitude / $sqrt(1.0 + y * y) * $cos(-n * PI / 2.0 - $atan(y));
        end
        return sum;
    endfunction

    real zero_ratio, zero_slope_mv;

    function automatic real find_zero();
        real low, high, middle;
        low = 0.95;
        high = 1.05;
        repeat (60) begin
            middle = (low + high) / 2.0;
            if (crossing_sample(middle) < 0.0) low = middle;
            else high = middle;
        end
        return (low + high) / 2.0;
    endfunction

    // EXPECTED CODE
    // The nearest code in released f0 to the detector's zero. A neighbour is accepted only when the
    // zero lies within the comparator's offset and noise, or the tank's residue, of their midpoint.
    function automatic real released_f0(input real untrimmed, input int code);
        return untrimmed * (0.70 + (code + 0.5) * TRIM_STEP);
    endfunction

    function automatic int nearest_code(input real untrimmed, input real clock);
        real target, best_error, error;
        int best;
        target = zero_ratio * clock / 12.0;
        best = 0;
        best_error = 1.0e30;
        for (int code = 0; code < 128; code++) begin
            error = released_f0(untrimmed, code) - target;
            if (error < 0.0) error = -error;
            if (error < best_error) begin
                best_error = error;
                best = code;
            end
        end
        return best;
    endfunction

    function automatic bit code_accepted(input int code, input real untrimmed, input real clock);
        int best;
        real target, band, near_error, far_error;
        best = nearest_code(untrimmed, clock);
        if (code == best) return 1'b1;
        if (code != best + 1 && code != best - 1) return 1'b0;
        target = zero_ratio * clock / 12.0;
        band = SETTLING_BAND + (offset_mv + 3.0 * noise_mv) / zero_slope_mv;
        near_error = released_f0(untrimmed, best) - target;
        far_error = released_f0(untrimmed, code) - target;
        if (near_error < 0.0) near_error = -near_error;
        if (far_error < 0.0) far_error = -far_error;
        return far_error - near_error <= 2.0 * band * target;
    endfunction

    // MONITORS
    localparam int MONITORS = 13;
    localparam int DRIVE_OVERLAP = 0, MUTE_CAL = 1, MUTE_SETTLE = 2, CAL_SETTLE = 3, PINS_CAL = 4,
                   HALF_DRIVE = 5, HALF_OUTSIDE = 6, AZ_STROBE = 7, DRIVE_PHASE = 8, BIAS_CAL = 9,
                   ERROR_DONE = 10, UNKNOWN = 11, MUTE_CALIBRATION = 12;
    string monitor_name[MONITORS] = '{
        "DRVP and DRVN high together", "MUTE low with CAL, AZ, STROBE, the drive or HALF high",
        "MUTE low during a settling count", "CAL high during a settling count",
        "drive, STROBE or AZ high with CAL low", "drive high with HALF low", "HALF high outside a calibration",
        "AZ fell with STROBE high", "drive or STROBE outside its phases of the drive period",
        "BIAS_RANGE differs from RANGE during a calibration or with DONE high", "ERROR high with DONE low",
        "an output unknown", "MUTE low between the start and the end of a calibration"};
    int    monitor_count[MONITORS];
    string monitor_first[MONITORS];
    bit    monitoring = 1'b0;
    int    settle_clock = -1, settle_length = 0;
    int    drive_phase = -1;
    bit    calibrating = 1'b0, az_last = 1'b0, strobe_last = 1'b0, drvp_last = 1'b0, drvn_last = 1'b0;
    bit    en_last = 1'b0, range_last = 1'b1;
    int    range_steady = 0;

    function automatic void flag(input int monitor, input string detail);
        if (monitor_count[monitor] == 0)
            monitor_first[monitor] = $sformatf("first at %0.1f us in %s%s", $realtime / 1000.0, case_name, detail);
        monitor_count[monitor]++;
    endfunction

    always @(negedge CLK) if (monitoring) begin
        // Icarus's $isunknown misreads a concatenation, so the reduction carries any X or Z instead.
        if ((^{TRIM, HALF, BIAS_RANGE, DRVP, DRVN, STROBE, AZ, CAL, MUTE, DONE, ERROR}) === 1'bx) flag(UNKNOWN, "");
        if (DRVP && DRVN) flag(DRIVE_OVERLAP, "");
        if ((CAL || AZ || STROBE || DRVP || DRVN || HALF) && !MUTE) flag(MUTE_CAL, "");
        if ((DRVP || DRVN || STROBE || AZ) && !CAL) flag(PINS_CAL, "");
        if ((DRVP || DRVN) && !HALF) flag(HALF_DRIVE, "");
        if (HALF && !CAL) flag(HALF_OUTSIDE, "");
        if (ERROR && !DONE) flag(ERROR_DONE, "");
        if (az_last && !AZ && (STROBE || strobe_last)) flag(AZ_STROBE, "");

        // Settling count, from EN's rise or a RANGE change. The RTL needs three CLK to see either
        // edge, and a range change may start its count part of the way through a drive period.
        if (EN && (!en_last || RANGE != range_last)) begin
            settle_clock = 0;
            settle_length = (RANGE ? SETTLE_HIGH : SETTLE_LOW) * 12 - (en_last ? 11 : 0);
        end else if (!EN) settle_clock = -1;
        else if (settle_clock >= 0) settle_clock++;
        if (settle_clock >= 4 && settle_clock < settle_length) begin
            if (!MUTE) flag(MUTE_SETTLE, "");
            if (CAL) flag(CAL_SETTLE, "");
        end

        // Calibration, from CAL's rise to DONE
        if (CAL) calibrating = 1'b1;
        if (DONE || !EN) calibrating = 1'b0;
        if (calibrating && !MUTE) flag(MUTE_CALIBRATION, "");

        // Drive period, aligned at each calibration's first DRVP rise (phase 1)
        if (!CAL) drive_phase = -1;
        else if (DRVP && !drvp_last && drive_phase < 0) drive_phase = 1;
        else if (drive_phase >= 0) drive_phase = (drive_phase + 1) % 12;
        if (drive_phase >= 0) begin
            if (DRVP && !(drive_phase >= 1 && drive_phase <= 4)) flag(DRIVE_PHASE, $sformatf(", DRVP at phase %0d", drive_phase));
            if (DRVN && !(drive_phase >= 7 && drive_phase <= 10)) flag(DRIVE_PHASE, $sformatf(", DRVN at phase %0d", drive_phase));
            if (STROBE && !(drive_phase <= 3 || (drive_phase >= 6 && drive_phase <= 9)))
                flag(DRIVE_PHASE, $sformatf(", STROBE at phase %0d", drive_phase));
            if (DRVP && !drvp_last && drive_phase != 1) flag(DRIVE_PHASE, $sformatf(", DRVP rose at phase %0d", drive_phase));
            if (DRVN && !drvn_last && drive_phase != 7) flag(DRIVE_PHASE, $sformatf(", DRVN rose at phase %0d", drive_phase));
        end

        range_steady = (RANGE == range_last) ? range_steady + 1 : 0;
        if ((CAL || DONE) && range_steady > 4 && BIAS_RANGE != RANGE) flag(BIAS_CAL, "");

        az_last = AZ;
        strobe_last = STROBE;
        drvp_last = DRVP;
        drvn_last = DRVN;
        en_last = EN;
        range_last = RANGE;
    end

    // STIMULUS
    task automatic select_range(input bit high);
        @(negedge CLK);
        RANGE = high;
        clock_hz = high ? HIGH_CLOCK_HZ : LOW_CLOCK_HZ;
    endtask

    task automatic set_offset(input bit high, input real ratio);
        if (high) f0_high_untrimmed = HIGH_CLOCK_HZ / 12.0 / ratio;
        else f0_low_untrimmed = LOW_CLOCK_HZ / 12.0 / ratio;
    endtask

    task automatic pulse_start();
        @(negedge CLK);
        START = 1'b1;
        clocks(3);
        START = 1'b0;
    endtask

    task automatic wait_done(input int limit, output int elapsed, output bit seen);
        elapsed = 0;
        seen = 1'b0;
        while (elapsed < limit && !seen) begin
            @(negedge CLK);
            elapsed++;
            seen = DONE;
        end
    endtask

    int codes_checked = 0, codes_next = 0;

    // Checks the code that a calibration reached against the trim law.
    task automatic check_code(input real ratio);
        real untrimmed;
        int best;
        untrimmed = RANGE ? f0_high_untrimmed : f0_low_untrimmed;
        best = nearest_code(untrimmed, clock_hz);
        codes_checked++;
        if (TRIM == best + 1 || TRIM == best - 1) codes_next++;
        if (!code_accepted(TRIM, untrimmed, clock_hz))
            fail($sformatf("offset %0.4f reached code %0d, nearest %0d", ratio, TRIM, best));
        expect_bit(ERROR, TRIM == 0 || TRIM == 127, $sformatf("ERROR at code %0d", TRIM));
    endtask

    // Watches one calibration from CAL's rise to DONE: AZ's length, the whole length and the code.
    task automatic follow_calibration(input real ratio, input int limit, output int elapsed);
        int az_clocks, length;
        bit seen;
        elapsed = 0;
        while (!CAL && elapsed < limit) begin
            @(negedge CLK);
            elapsed++;
        end
        if (!CAL) begin
            fail("no calibration started");
            return;
        end
        az_clocks = 0;
        while (AZ && az_clocks < 2 * ZERO_PERIODS * 12) begin
            @(negedge CLK);
            az_clocks++;
        end
        // From IDLE the auto-zero starts part of the way through a drive period.
        if (az_clocks < (ZERO_PERIODS - 1) * 12 || az_clocks > ZERO_PERIODS * 12 + 1)
            fail($sformatf("AZ high for %0d CLK", az_clocks));
        wait_done(2 * CALIBRATION_CLOCKS, length, seen);
        elapsed += az_clocks + length;
        if (!seen) begin
            fail("DONE never rose");
            return;
        end
        if (length < CALIBRATION_CLOCKS - ZERO_PERIODS * 12 - 6 || length > CALIBRATION_CLOCKS - ZERO_PERIODS * 12 + 6)
            fail($sformatf("calibration took %0d CLK after AZ, nominal %0d", length, CALIBRATION_CLOCKS - ZERO_PERIODS * 12));
        expect_bit(HALF, 1'b0, "HALF after DONE");
        clocks(1);
        expect_bit(MUTE, 1'b0, "MUTE after DONE");
        if (!scripted) check_code(ratio);
    endtask

    int lock_worst[2] = '{0, 0};             // low, high range, in CLK

    // EN and START rise together from EN low; checks the settling count and the lock time.
    task automatic calibrate_from_enable(input bit high, input real ratio, output int code);
        int elapsed, settle, bias_high;
        @(negedge CLK);
        EN = 1'b0;
        clocks(24);
        select_range(high);
        set_offset(high, ratio);
        clocks(2);
        EN = 1'b1;
        START = 1'b1;
        settle = 0;
        bias_high = -1;
        while (!CAL && settle < 100 * 12) begin
            @(negedge CLK);
            settle++;
            if (settle == 4) START = 1'b0;
            if (!BIAS_RANGE && bias_high < 0) bias_high = settle;
        end
        if (settle < (high ? SETTLE_HIGH : SETTLE_LOW) * 12 || settle > (high ? SETTLE_HIGH : SETTLE_LOW) * 12 + 6)
            fail($sformatf("calibration began %0d CLK after EN", settle));
        if (!high && (bias_high < SETTLE_LOW_START * 12 || bias_high > SETTLE_LOW_START * 12 + 6))
            fail($sformatf("BIAS_RANGE high for %0d CLK after EN", bias_high));
        follow_calibration(ratio, 1, elapsed);
        elapsed += settle;
        if (elapsed > lock_worst[high]) lock_worst[high] = elapsed;
        if (elapsed > LOCK_LIMIT * 12)
            fail($sformatf("lock took %0.1f drive periods", elapsed / 12.0));
        code = TRIM;
    endtask

    // START with EN high and the tuner idle.
    task automatic calibrate_from_idle(input real ratio, output int code);
        int elapsed;
        set_offset(RANGE, ratio);
        pulse_start();
        follow_calibration(ratio, 12, elapsed);
        code = TRIM;
    endtask

    task automatic expect_state(input logic done, input int code, input string when);
        expect_bit(DONE, done, {"DONE ", when});
        if (TRIM !== 7'(code)) fail($sformatf("TRIM %s is %0d, should be %0d", when, TRIM, code));
    endtask

    task automatic reset_pulse();
        monitoring = 1'b0;
        @(negedge CLK);
        RST_N = 1'b0;
        clocks(2);
        expect_state(1'b0, 64, "in reset");
        expect_bit(MUTE, 1'b1, "MUTE in reset");
        expect_bit(ERROR, 1'b0, "ERROR in reset");
        expect_bit(CAL, 1'b0, "CAL in reset");
        RST_N = 1'b1;
        clocks(1);
        monitoring = 1'b1;
    endtask

    // SEQUENCE
    int   code_high, code_low, code, elapsed;
    real  ratio;

    initial begin
        zero_ratio = find_zero();
        zero_slope_mv = DRIVE_MV * (crossing_sample(zero_ratio + 0.001) - crossing_sample(zero_ratio - 0.001)) / 0.002;

        // Reset with the clock running
        #1 RST_N = 1'b0;
        clocks(3);
        reset_pulse();

        // Votes: 20 decisions dropped against the step's outcome, then 8 of 15 keep a bit
        case_name = "votes";
        scripted = 1'b1;
        script_low = '{8, 7, 15, 0, 8, 7, 8};
        script_keep = '{1, 0, 1, 0, 1, 0, 1};
        calibrate_from_enable(1'b1, 1.0, code);
        if (code != 7'b1010101) fail($sformatf("code %0d, should be 85", code));
        script_low = '{7, 8, 0, 15, 7, 8, 7};
        script_keep = '{0, 1, 0, 1, 0, 1, 0};
        calibrate_from_idle(1.0, code);
        if (code != 7'b0101010) fail($sformatf("code %0d, should be 42", code));
        expect_bit(ERROR, 1'b0, "ERROR");
        scripted = 1'b0;

        // Offsets across the trim and past both rails, without offset and noise
        case_name = "sweep, high range";
        for (int point = 0; point < 38; point++) begin
            ratio = 0.6813 + point * 0.01973;
            calibrate_from_enable(1'b1, ratio, code);
        end

        // The same with offset and noise
        offset_mv = OFFSET_MV;
        noise_mv = NOISE_MV;
        case_name = "sweep with noise, high range";
        for (int point = 0; point < 12; point++) begin
            ratio = 0.6931 + point * 0.06271;
            calibrate_from_enable(1'b1, ratio, code);
        end
        case_name = "sweep with noise, low range";
        for (int point = 0; point < 20; point++) begin
            ratio = 0.6788 + point * 0.03943;
            calibrate_from_enable(1'b0, ratio, code);
        end

        // Near the midpoint between two codes, where the vote decides
        case_name = "near lock, high range";
        select_range(1'b1);
        clocks((SETTLE_HIGH + 1) * 12);
        for (int point = 0; point < 10; point++) begin
            ratio = (0.70 + (70.0 + 0.05 + point * 0.1) * TRIM_STEP) / zero_ratio;
            calibrate_from_idle(ratio, code);
        end

        // START during the settling count after EN
        for (int high = 1; high >= 0; high--) begin
            case_name = high ? "START in the settling count, high range" : "START in the settling count, low range";
            @(negedge CLK);
            EN = 1'b0;
            clocks(24);
            select_range(high);
            ratio = high ? 1.137 : 0.912;
            set_offset(high, ratio);
            clocks(2);
            EN = 1'b1;
            clocks((high ? 10 : 3) * 12);
            pulse_start();
            follow_calibration(ratio, 40 * 12, elapsed);
            if (elapsed < ((high ? SETTLE_HIGH - 10 : SETTLE_LOW - 3)) * 12 - 8)
                fail($sformatf("calibration began %0d CLK after START", elapsed));
            if (high) code_high = TRIM;
            else code_low = TRIM;
        end

        // START during a search is ignored
        case_name = "START during a search";
        select_range(1'b1);
        clocks(SETTLE_HIGH * 12 + 12);
        ratio = 0.8763;
        set_offset(1'b1, ratio);
        fork
            begin
                clocks(30);
                pulse_start();
                clocks(40 * 12);
                pulse_start();
                clocks(80 * 12);
                pulse_start();
            end
        join_none
        pulse_start();
        follow_calibration(ratio, 12, elapsed);
        code_high = TRIM;
        clocks(100 * 12);
        if (CAL || !DONE) fail("a second calibration followed");

        // EN low in a search leaves that range at mid-code and the other range as it was
        case_name = "EN low in a search";
        set_offset(1'b1, 1.211);
        pulse_start();
        clocks(80 * 12);
        if (!CAL) fail("no search running");
        EN = 1'b0;
        clocks(4);
        expect_state(1'b0, 64, "with EN low");
        expect_bit(CAL, 1'b0, "CAL with EN low");
        expect_bit(MUTE, 1'b1, "MUTE with EN low");
        EN = 1'b1;
        clocks((SETTLE_HIGH + 1) * 12);
        expect_state(1'b0, 64, "after EN, high range");
        expect_bit(MUTE, 1'b0, "MUTE after the settling count");
        select_range(1'b0);
        clocks((SETTLE_LOW + 1) * 12);
        expect_state(1'b1, code_low, "in the low range");
        select_range(1'b1);
        clocks((SETTLE_HIGH + 1) * 12);
        expect_state(1'b0, 64, "back in the high range");

        // RANGE switched after lock, from reset
        case_name = "RANGE after lock";
        reset_pulse();
        calibrate_from_enable(1'b1, 1.0437, code_high);
        select_range(1'b0);
        clocks(4);
        expect_bit(DONE, 1'b0, "DONE after RANGE falls");
        clocks((SETTLE_LOW + 1) * 12);
        expect_state(1'b0, 64, "in the uncalibrated low range");
        select_range(1'b1);
        clocks(4);
        expect_bit(MUTE, 1'b1, "MUTE after RANGE rises");
        clocks((SETTLE_HIGH + 1) * 12);
        expect_state(1'b1, code_high, "back in the high range");
        select_range(1'b0);
        clocks((SETTLE_LOW + 1) * 12);
        calibrate_from_idle(0.7718, code_low);
        select_range(1'b1);
        clocks((SETTLE_HIGH + 1) * 12);
        expect_state(1'b1, code_high, "in the high range after the low range's lock");
        select_range(1'b0);
        clocks((SETTLE_LOW + 1) * 12);
        expect_state(1'b1, code_low, "in the low range again");

        // Codes kept through EN low and a stopped clock
        case_name = "EN low and CLK stopped";
        @(negedge CLK);
        EN = 1'b0;
        clocks(4);
        stop_clock(5.0e6);
        clocks(4);
        EN = 1'b1;
        clocks((SETTLE_LOW + 1) * 12);
        expect_state(1'b1, code_low, "in the low range");
        select_range(1'b1);
        clocks((SETTLE_HIGH + 1) * 12);
        expect_state(1'b1, code_high, "in the high range");

        // Reset clears both ranges, also with CLK stopped
        case_name = "reset after lock, CLK stopped";
        monitoring = 1'b0;
        @(negedge CLK);
        clock_running = 1'b0;
        #1000 RST_N = 1'b0;
        #1000 expect_state(1'b0, 64, "in reset");
        expect_bit(MUTE, 1'b1, "MUTE in reset");
        expect_bit(BIAS_RANGE, 1'b1, "BIAS_RANGE in reset");
        expect_bit(CAL, 1'b0, "CAL in reset");
        #1000 RST_N = 1'b1;
        clock_running = 1'b1;
        clocks(1);
        monitoring = 1'b1;
        case_name = "reset after lock";
        clocks((SETTLE_HIGH + 1) * 12);
        expect_state(1'b0, 64, "in the high range");
        select_range(1'b0);
        clocks((SETTLE_LOW + 1) * 12);
        expect_state(1'b0, 64, "in the low range");

        // REPORT
        for (int monitor = 0; monitor < MONITORS; monitor++)
            if (monitor_count[monitor] > 0) begin
                failures++;
                failure_lines.push_back($sformatf("failure: %s, %0d CLK, %s", monitor_name[monitor],
                                                  monitor_count[monitor], monitor_first[monitor]));
            end
        $display("detector zero at f0 over CLK/12 of %0.5f, %0.3f mV per unit at T", zero_ratio, zero_slope_mv);
        $display("%0d codes checked, %0d of them next to the nearest", codes_checked, codes_next);
        $display("lock_periods_high = %0.1f", lock_worst[1] / 12.0);
        $display("lock_periods_low = %0.1f", lock_worst[0] / 12.0);
        foreach (failure_lines[line]) $display("%s", failure_lines[line]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
