// Self-checking bench of the sequencer around the ideal real-number model: codes at the ends and
// middle of the range, power-down and reset in the middle of a conversion, and a stopped clock.
// The model runs with +ideal (no errors, no noise, threshold at zero), so every code is exact.
`timescale 1ns / 1ps

module logic_bench;

    localparam real CLOCK_NS = 2500.0;
    localparam int FRAME_CLOCKS = 36;
    localparam real WAKE_LIMIT_NS = 200000.0;

    localparam int A_IN = 3;
    localparam int CMP_RESET = 18;
    localparam int DUMMY_IN = 5;
    localparam int BIAS_DOWN = 22;
    localparam logic [22:0] OFF_CONTROLS = (23'd1 << BIAS_DOWN) | (23'd1 << CMP_RESET) | (23'd1 << DUMMY_IN);

    logic        clk = 1'b0;
    logic        clock_running = 1'b1;
    logic        rst_n = 1'b0;
    logic        pd = 1'b0;
    logic        cmp;
    logic [22:0] ctl;
    logic [7:0]  code;
    logic        valid;
    real         iin_na = 0.0;

    int failures = 0;
    int checks = 0;
    int valid_pulses = 0;
    int unknown_clocks = 0;

    nanoamp_seq sequencer (.clk, .rst_n, .pd, .cmp, .ctl, .code, .valid);
    nanoamp_analog_model analog (.ctl, .iin_na, .cmp);

    always #(CLOCK_NS / 2.0) if (clock_running) clk = !clk;

    always @(posedge valid) valid_pulses++;

    // no output may be unknown once reset has been released
    always @(posedge clk) begin
        if (rst_n === 1'b1 && $isunknown({ctl, code, valid})) begin
            unknown_clocks++;
            if (unknown_clocks == 1) $display("FAIL: unknown output at %0.1f us", $realtime / 1000.0);
        end
    end

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.1f us: %s (code=%0d valid=%b ctl=%b)", $realtime / 1000.0, what, code, valid, ctl);
        end
    endtask

    function automatic int ideal_code(input real current_na);
        if (current_na >= 510.0) return 255;
        if (current_na < 0.0) return 0;
        return int'($floor(current_na / 2.0));
    endfunction

    // waits for the next valid pulse, failing after a limit
    task automatic next_code(input real limit_ns, output bit seen);
        fork
            begin
                @(posedge valid);
                seen = 1;
            end
            begin
                #(limit_ns);
                seen = 0;
            end
        join_any
        disable fork;
        #(CLOCK_NS / 4.0);
    endtask

    // A code counts only from a frame that sampled the new input from its start. The input
    // changes just after a valid pulse, when the next frame has begun with A's sample.
    task automatic convert(input real current_na);
        bit seen;
        next_code(2.0 * FRAME_CLOCKS * CLOCK_NS, seen);
        iin_na = current_na;
        next_code(2.0 * FRAME_CLOCKS * CLOCK_NS, seen);
        check(seen, $sformatf("a code for %0.1f nA", current_na));
        check(code === 8'(ideal_code(current_na)),
              $sformatf("%0.1f nA gives %0d, not %0d", current_na, code, ideal_code(current_na)));
    endtask

    task automatic wait_clocks(input int clocks);
        repeat (clocks) @(posedge clk);
        #(CLOCK_NS / 4.0);
    endtask

    // stops the clock for 100 us at the given level, then checks the code of the frame it stopped
    task automatic stop_clock(input logic level);
        bit seen;
        if (level) @(posedge clk);
        else @(negedge clk);
        clock_running = 1'b0;
        #(100000.0);
        clock_running = 1'b1;
        next_code(2.0 * FRAME_CLOCKS * CLOCK_NS, seen);
        check(seen, $sformatf("a code after the clock restarts from %b", level));
        check(code === 8'(ideal_code(383.0)), $sformatf("code across a stop at %b is %0d", level, code));
    endtask

    real codes_na [9] = '{0.0, 1.0, 3.0, 255.0, 256.0, 341.0, 509.0, 511.0, 600.0};
    int  pulses_before;
    logic [7:0] code_before;
    real released_at;
    bit  seen;

    initial begin
        #(3.3 * CLOCK_NS) rst_n = 1'b1;

        // codes
        foreach (codes_na[k]) convert(codes_na[k]);

        // power-down in the middle of a conversion
        convert(341.0);
        iin_na = 509.0;
        wait_clocks(15);
        code_before = code;
        pulses_before = valid_pulses;
        pd = 1'b1;
        wait_clocks(3);
        check(ctl === OFF_CONTROLS, "controls at rest three clocks after pd");
        wait_clocks(2 * FRAME_CLOCKS);
        check(valid_pulses == pulses_before, "no valid pulse after pd");
        check(ctl === OFF_CONTROLS, "controls still at rest in power-down");
        check(code === code_before, "code kept through power-down");
        pd = 1'b0;
        released_at = $realtime;
        next_code(WAKE_LIMIT_NS, seen);
        check(seen, "a first code within 200 us of pd release");
        check(code === 8'(ideal_code(509.0)), $sformatf("first code after pd is %0d", code));
        $display("first code %0.1f us after pd release", ($realtime - released_at) / 1000.0);

        // reset in the middle of a conversion
        convert(3.0);
        iin_na = 256.0;
        wait_clocks(20);
        pulses_before = valid_pulses;
        #(CLOCK_NS / 3.0) rst_n = 1'b0;
        #1;
        check(ctl === OFF_CONTROLS && code === 8'd0 && valid === 1'b0, "outputs at rest in reset");
        wait_clocks(4);
        check(ctl === OFF_CONTROLS && valid_pulses == pulses_before, "outputs held in reset");
        rst_n = 1'b1;
        released_at = $realtime;
        next_code(WAKE_LIMIT_NS, seen);
        check(seen, "a first code within 200 us of reset release");
        check(code === 8'(ideal_code(256.0)), $sformatf("first code after reset is %0d", code));

        // clock stopped low, then high, in the middle of a conversion
        convert(127.0);
        iin_na = 383.0;
        wait_clocks(10);
        stop_clock(1'b0);
        wait_clocks(12);
        stop_clock(1'b1);
        convert(129.0);

        check(unknown_clocks == 0, $sformatf("%0d clocks with an unknown output", unknown_clocks));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a bench that stalls fails
    initial begin
        #(200.0e6);
        $display("FAIL: the bench did not finish");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
