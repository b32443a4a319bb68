// Trim search against a behavioural model of the filter's phase at 75 Hz
`timescale 1ns / 1ps

module trim_sar_tb;

    localparam real CLOCK_PERIOD = 1.0e9 / 32768.0;
    localparam real STEP = 2000.0;
    localparam real TONE_HZ = 75.0;
    localparam real Q = 0.94;
    localparam real TAU = 4.0e-3;
    localparam real PI = 3.141592653589793;
    localparam int SETTLE_CYCLES = 1536;
    localparam int WINDOW_CYCLES = 2048;
    localparam int LAG_QUARTERS = 16;
    localparam real HALF_PERIOD_CYCLES = 32768.0 / (2.0 * TONE_HZ);
    localparam real MODEL_LAG_CYCLES = 3.96;

    // Ties are codes whose f0 lies within a fifth of a step of the midpoint
    // between two codes, where the clock-quantised phase may fall either way.
    localparam real TIE_BAND = 0.2;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic tone = 1'b0;
    logic sign = 1'b0;
    logic [4:0] code;
    logic done;
    logic error;

    trim_sar dut (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .tone(tone),
        .sign(sign),
        .code(code),
        .done(done),
        .error(error)
    );

    always #(CLOCK_PERIOD / 2.0) clk = ~clk;

    // filter model
    real f0_untrimmed = 75.0;
    real outside_lag = MODEL_LAG_CYCLES * CLOCK_PERIOD * 1.0e-9;
    real comparator_offset = 0.0;
    real noise_sd = 0.0;
    real tone_phase = 0.0;
    real phase = 0.0;
    bit tone_on = 1'b1;
    bit sign_on = 1'b1;
    bit sign_stuck = 1'b0;
    int noise_seed = 1;

    function automatic real filter_phase(input real f0_base, input logic [4:0] trial);
        real f0;
        f0 = f0_base * (52.0 + trial) / 68.0;
        return -$atan(Q * (TONE_HZ / f0 - f0 / TONE_HZ));
    endfunction

    real omega = 2.0 * PI * TONE_HZ;
    real ring = 1.0 - $exp(-STEP * 1.0e-9 / TAU);

    always #(STEP) begin
        real now;
        real delay;
        real level;
        now = $realtime * 1.0e-9;
        phase = phase + (filter_phase(f0_untrimmed, code) - phase) * ring;
        delay = -phase / omega + outside_lag;

        tone = tone_on ? $sin(omega * now + tone_phase) >= 0.0 : 1'b0;

        level = $sin(omega * (now - delay) + tone_phase);
        if (noise_sd > 0.0)
            level = level + noise_sd * $dist_normal(noise_seed, 0, 100000) / 100000.0;
        sign = sign_on ? level > comparator_offset : sign_stuck;
    end

    // unknown outputs
    int failures = 0;
    int checks = 0;
    bit watching = 1'b0;

    always @(negedge clk)
        if (watching && ^{code, done, error} === 1'bx) begin
            failures++;
            $display("sar_tb: FAIL unknown output at %0.3f ms", $realtime * 1.0e-6);
            watching = 1'b0;
        end

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("sar_tb: FAIL %s", what);
        end
    endtask

    // expected codes
    function automatic real code_position(input real f0_base);
        return 68.0 * TONE_HZ / f0_base - 52.0;
    endfunction

    function automatic int clamp_code(input int value);
        return value < 0 ? 0 : value > 31 ? 31 : value;
    endfunction

    function automatic int nearest_code(input real f0_base);
        return clamp_code($rtoi($floor(code_position(f0_base) + 0.5)));
    endfunction

    function automatic bit is_tie(input real f0_base, input int found);
        real position;
        real midpoint;
        position = code_position(f0_base);
        midpoint = $floor(position) + 0.5;
        return position > -0.5 && position < 31.5
            && (position - midpoint < TIE_BAND && midpoint - position < TIE_BAND)
            && (found == $rtoi($floor(position)) || found == $rtoi($floor(position)) + 1);
    endfunction

    // one search
    typedef enum {EXACT, WITHIN_ONE, FAILS} outcome_t;

    real start_time;
    real done_time;

    task automatic reset_model(input real f0_base);
        rst_n = 1'b0;
        f0_untrimmed = f0_base;
        phase = filter_phase(f0_base, 5'd16);
        repeat (3) @(posedge clk);
        #(CLOCK_PERIOD / 3.0) rst_n = 1'b1;
        repeat (700) @(posedge clk);
    endtask

    task automatic pulse_start();
        #(CLOCK_PERIOD * 0.37) start = 1'b1;
        start_time = $realtime;
        repeat (4) @(posedge clk);
        #(CLOCK_PERIOD * 0.21) start = 1'b0;
    endtask

    task automatic finish_search(input string name, input real f0_base, input outcome_t outcome);
        int expected;
        int held;
        bit ended;
        bit early;
        bit steady;
        real search_clocks;
        real shortest;
        real longest;

        // wait for done
        ended = 1'b0;
        early = 1'b0;
        for (int i = 0; i < 20000 && !ended; i++) begin
            @(negedge clk);
            if (done === 1'b1) begin
                ended = 1'b1;
                done_time = $realtime;
            end
        end
        check(ended, {name, ": done never rose"});
        if (!ended)
            return;

        search_clocks = (done_time - start_time) / CLOCK_PERIOD;
        expected = nearest_code(f0_base);

        // search time
        if (outcome == FAILS) begin
            shortest = SETTLE_CYCLES + 4.0 * HALF_PERIOD_CYCLES;
            longest = SETTLE_CYCLES + WINDOW_CYCLES + 8.0;
        end else begin
            shortest = 5.0 * (SETTLE_CYCLES + 4.0 * HALF_PERIOD_CYCLES);
            longest = 5.0 * (SETTLE_CYCLES + 5.0 * HALF_PERIOD_CYCLES + 2.0) + 8.0;
        end
        check(search_clocks >= shortest && search_clocks <= longest,
              $sformatf("%s: search took %0.1f clocks, outside %0.1f to %0.1f", name, search_clocks,
                        shortest, longest));

        // result
        case (outcome)
            EXACT: check(error === 1'b0 && (code == expected || is_tie(f0_base, code)),
                         $sformatf("%s: code %0d, nearest %0d, error %b", name, code, expected, error));
            WITHIN_ONE: check(error === 1'b0 && int'(code) - expected <= 1 && expected - int'(code) <= 1,
                              $sformatf("%s: code %0d, nearest %0d, error %b", name, code, expected, error));
            FAILS: check(error === 1'b1 && code == 5'd16,
                         $sformatf("%s: code %0d, error %b, expected error with code 16", name, code, error));
        endcase

        // result holds
        steady = 1'b1;
        held = code;
        repeat (600) begin
            @(negedge clk);
            if (done !== 1'b1 || code !== held[4:0])
                steady = 1'b0;
        end
        check(steady, {name, ": result did not hold"});

        if (outcome == FAILS)
            $display("sar_tb: case %-22s error %b code %2d, ended after %6.1f ms", name, error, code,
                     (done_time - start_time) * 1.0e-6);
        else
            $display("sar_tb: case %-22s f0 %6.2f Hz code %2d nearest %2d (position %6.2f), search %6.1f ms",
                     name, f0_base, code, expected, code_position(f0_base), (done_time - start_time) * 1.0e-6);
    endtask

    task automatic run_case(input string name, input real f0_base, input outcome_t outcome);
        reset_model(f0_base);
        pulse_start();

        // done falls with the synchronised start
        repeat (4) @(negedge clk);
        check(done === 1'b0 && error === 1'b0 && code == 5'd16, {name, ": search did not begin at code 16"});

        finish_search(name, f0_base, outcome);
    endtask

    task automatic defaults(input real offset);
        outside_lag = MODEL_LAG_CYCLES * CLOCK_PERIOD * 1.0e-9;
        comparator_offset = offset;
        noise_sd = 0.0;
        tone_on = 1'b1;
        sign_on = 1'b1;
        tone_phase = tone_phase + 1.3;
    endtask

    initial begin
        watching = 1'b1;

        // f0 across the range
        defaults(0.0);
        run_case("centre", 75.0, EXACT);
        defaults(0.0);
        run_case("low", 70.0, EXACT);
        defaults(0.0);
        run_case("high", 82.0, EXACT);
        defaults(0.0);
        run_case("very_low", 66.0, EXACT);
        defaults(0.0);
        run_case("very_high", 88.0, EXACT);
        defaults(0.0);
        run_case("slightly_high", 77.0, EXACT);

        // near a code boundary
        defaults(0.0);
        run_case("boundary_below", 68.0 * 75.0 / (52.0 + 12.3), EXACT);
        defaults(0.0);
        run_case("boundary_above", 68.0 * 75.0 / (52.0 + 12.7), EXACT);
        defaults(0.0);
        run_case("boundary_tie", 68.0 * 75.0 / (52.0 + 22.5), EXACT);

        // ends of the range
        defaults(0.0);
        run_case("code_0", 98.0, EXACT);
        defaults(0.0);
        run_case("code_31", 61.5, EXACT);
        defaults(0.0);
        run_case("saturated_at_0", 125.0, EXACT);
        defaults(0.0);
        run_case("saturated_at_31", 45.0, EXACT);

        // comparator offset
        defaults(0.05);
        run_case("comparator_offset", 72.0, EXACT);

        // missing inputs
        defaults(0.0);
        tone_on = 1'b0;
        run_case("missing_tone", 75.0, FAILS);
        defaults(0.0);
        sign_on = 1'b0;
        sign_stuck = 1'b0;
        run_case("missing_sign_low", 75.0, FAILS);
        defaults(0.0);
        sign_on = 1'b0;
        sign_stuck = 1'b1;
        run_case("missing_sign_high", 75.0, FAILS);

        // noisy sign
        defaults(0.0);
        noise_sd = 0.03;
        noise_seed = 17;
        run_case("noisy_sign", 73.0, WITHIN_ONE);
        defaults(0.02);
        noise_sd = 0.05;
        noise_seed = 29;
        run_case("noisy_sign_offset", 79.5, WITHIN_ONE);

        // outside lag off its nominal value
        defaults(0.0);
        outside_lag = (LAG_QUARTERS / 4.0 + 1.0) * CLOCK_PERIOD * 1.0e-9;
        run_case("outside_lag_plus_one", 71.0, WITHIN_ONE);
        defaults(0.0);
        outside_lag = (LAG_QUARTERS / 4.0 - 1.0) * CLOCK_PERIOD * 1.0e-9;
        run_case("outside_lag_minus_one", 80.0, WITHIN_ONE);

        // start during a search
        defaults(0.0);
        reset_model(69.0);
        pulse_start();
        repeat (2 * SETTLE_CYCLES + 1200) @(posedge clk);
        check(done === 1'b0, "restart: done rose early");
        pulse_start();
        repeat (4) @(negedge clk);
        check(done === 1'b0 && code == 5'd16, "restart: search did not return to code 16");
        finish_search("restart", 69.0, EXACT);

        // start after done
        pulse_start();
        repeat (4) @(negedge clk);
        check(done === 1'b0 && code == 5'd16, "second start: search did not return to code 16");
        finish_search("second_start", 69.0, EXACT);

        $display("sar_tb: summary checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
