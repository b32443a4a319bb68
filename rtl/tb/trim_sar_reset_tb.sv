// Reset of the trim controller, with unknown inputs held through reset
`timescale 1ns / 1ps

module trim_sar_reset_tb;

    localparam real CLOCK_PERIOD = 1.0e9 / 32768.0;
    localparam int HALF_PERIOD_CYCLES = 218;
    localparam int SIGN_DELAY_CYCLES = 5;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic start = 1'bx;
    logic tone = 1'bx;
    logic sign = 1'bx;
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

    int failures = 0;
    int checks = 0;
    bit watching = 1'b0;
    bit seen_unknown = 1'b0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("sar_reset_tb: FAIL %s", what);
        end
    endtask

    // unknown outputs, at any change and every clock edge
    always @(code or done or error or posedge clk or negedge clk)
        if (watching && !seen_unknown && ^{code, done, error} === 1'bx) begin
            seen_unknown = 1'b1;
            $display("sar_reset_tb: FAIL unknown output %b %b %b at %0.3f ms", code, done, error,
                     $realtime * 1.0e-6);
        end

    // tone and a delayed sign
    bit drive = 1'b0;
    int phase_count = 0;
    logic [SIGN_DELAY_CYCLES-1:0] sign_line = '0;
    bit sign_alive = 1'b1;

    always @(posedge clk)
        if (drive) begin
            #(CLOCK_PERIOD * 0.3);
            phase_count = phase_count + 1;
            if (phase_count >= HALF_PERIOD_CYCLES) begin
                phase_count = 0;
                tone = ~tone;
            end
            sign_line = {sign_line[SIGN_DELAY_CYCLES-2:0], tone};
            sign = sign_alive ? sign_line[SIGN_DELAY_CYCLES-1] : 1'b0;
        end

    task automatic expect_reset_values(input string when);
        check(code === 5'd16 && done === 1'b0 && error === 1'b0,
              $sformatf("%s: code %b done %b error %b, expected 16, 0, 0", when, code, done, error));
    endtask

    task automatic release_known();
        drive = 1'b0;
        @(negedge clk);
        start = 1'b0;
        tone = 1'b0;
        sign = 1'b0;
        sign_line = '0;
        phase_count = 0;
        drive = 1'b1;
        #(CLOCK_PERIOD * 0.1) rst_n = 1'b1;
    endtask

    task automatic pulse_start();
        @(negedge clk);
        start = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b0;
    endtask

    task automatic wait_done(input string name, output bit ended);
        ended = 1'b0;
        for (int i = 0; i < 20000 && !ended; i++) begin
            @(negedge clk);
            ended = done === 1'b1;
        end
        check(ended, {name, ": done never rose"});
    endtask

    initial begin
        bit ended;

        // reset asserted with every input unknown
        #(CLOCK_PERIOD * 0.25);
        watching = 1'b1;
        rst_n = 1'b0;
        #1;
        expect_reset_values("reset asserted before any clock");
        repeat (5) @(posedge clk);
        #1;
        expect_reset_values("reset held with unknown inputs");

        // release with known inputs and stay idle
        release_known();
        repeat (1000) @(negedge clk);
        expect_reset_values("idle after release");

        // a search ends with a known result
        pulse_start();
        wait_done("first search", ended);
        check(error === 1'b0, "first search: error raised");

        // asynchronous reset during a search
        pulse_start();
        repeat (3000) @(negedge clk);
        #(CLOCK_PERIOD * 0.2);
        drive = 1'b0;
        start = 1'bx;
        tone = 1'bx;
        sign = 1'bx;
        rst_n = 1'b0;
        #1;
        expect_reset_values("reset during a search, before the next clock");
        repeat (5) @(posedge clk);
        #1;
        expect_reset_values("reset held again with unknown inputs");

        // search after the second release
        release_known();
        repeat (20) @(negedge clk);
        expect_reset_values("idle after the second release");
        pulse_start();
        wait_done("second search", ended);
        check(error === 1'b0, "second search: error raised");

        // search with no sign
        sign_alive = 1'b0;
        pulse_start();
        wait_done("search without sign", ended);
        check(error === 1'b1 && code === 5'd16, "search without sign: no error with code 16");

        check(!seen_unknown, "an output was unknown after reset");
        $display("sar_reset_tb: summary checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
