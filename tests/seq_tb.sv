// Self-checking testbench of the sequencer: reset, wake timing, frame routing, codes and power-down
`timescale 1ns / 1ps
module seq_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pd = 1'b0;
    logic        cmp = 1'b0;
    logic [22:0] ctl;
    logic [7:0]  code;
    logic        valid;

    int passed = 0;
    int failed = 0;

    nanoamp_seq dut (.clk(clk), .rst_n(rst_n), .pd(pd), .cmp(cmp), .ctl(ctl), .code(code), .valid(valid));

    always #1250 clk = !clk;

    // control names, in bit order
    localparam int SAMPLE_A = 0, SAMPLE_B = 1, SAMPLE_C = 2, A_IN = 3, B_IN = 4, DUMMY_IN = 5;
    localparam int A_X = 6, B_X = 7, C_X = 8, X_PARK = 9, A_SUM = 10, B_SUM = 11, C_SUM = 12;
    localparam int A_PARK = 13, B_PARK = 14, C_PARK = 15, SUM_PARK = 16, CMP_IN = 17;
    localparam int CMP_RESET = 18, REF_ON = 19, REF_DUMP = 20, CLAMP_ON = 21, BIAS_DOWN = 22;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0t ns: %s (ctl=%b code=%h valid=%b)", $time, what, ctl, code, valid);
        end
    endtask

    // every terminal sits on exactly one net while converting
    task automatic check_routing(input int clock);
        check(ctl[A_IN] + ctl[A_X] + ctl[A_SUM] + ctl[A_PARK] == 1, $sformatf("A on one net, clock %0d", clock));
        check(ctl[B_IN] + ctl[B_X] + ctl[B_SUM] + ctl[B_PARK] == 1, $sformatf("B on one net, clock %0d", clock));
        check(ctl[C_X] + ctl[C_SUM] + ctl[C_PARK] == 1, $sformatf("C on one net, clock %0d", clock));
        check(ctl[A_IN] + ctl[B_IN] + ctl[DUMMY_IN] == 1, $sformatf("iin on one load, clock %0d", clock));
        check(ctl[REF_ON] + ctl[REF_DUMP] == 1, $sformatf("reference steered once, clock %0d", clock));
        check(!(ctl[SAMPLE_C] && !ctl[C_SUM]), $sformatf("C samples bus_sum only, clock %0d", clock));
        check(!(ctl[SUM_PARK] && (ctl[A_SUM] || ctl[B_SUM] || ctl[C_SUM])), $sformatf("bus_sum parked alone, clock %0d", clock));
        check(!(ctl[CMP_IN] && ctl[C_SUM]), $sformatf("comparator off bus_sum while C samples, clock %0d", clock));
    endtask

    // expected phase of a frame clock, written from the phase table
    function automatic int phase_of(input int clock);
        if (clock < 3) return 1;
        if (clock < 6) return 2;
        if (clock == 6) return 3;
        if (clock == 7) return 4;
        return (clock - 8) % 4 + 1;
    endfunction

    // clock edges until the first frame starts, every output known on the way, and every cell
    // sampling the park node once the bias is up
    task automatic check_wake(input string what);
        int edges;
        edges = 0;
        while (!ctl[A_IN]) begin
            @(posedge clk);
            #100;
            edges++;
            check(!$isunknown({ctl, code, valid}), {"outputs known during ", what});
            if (!ctl[BIAS_DOWN] && !ctl[A_IN])
                check(ctl[SAMPLE_A] && ctl[SAMPLE_B] && ctl[SAMPLE_C]
                      && ctl[A_PARK] && ctl[B_PARK] && ctl[C_PARK] && ctl[SUM_PARK],
                      {"every cell samples the park node during ", what});
        end
        check(edges == 27, $sformatf("first frame %0d edges after %s, expected 27", edges, what));
    endtask

    // one frame with the comparator answering for target; returns the loaded code
    task automatic run_frame(input logic [7:0] target, input bit check_table);
        int bit_index;
        for (int clock = 0; clock < 36; clock++) begin
            int phase;
            phase = phase_of(clock);
            bit_index = clock < 8 ? 0 : clock / 4 - 1;
            check(!ctl[BIAS_DOWN], "bias on while converting");
            if (check_table) begin
                check_routing(clock);
                check(ctl[SAMPLE_A] == (phase == 1), $sformatf("sample_a, clock %0d", clock));
                check(ctl[SAMPLE_B] == (phase == 2), $sformatf("sample_b, clock %0d", clock));
                check(ctl[SAMPLE_C] == (phase == 4), $sformatf("sample_c, clock %0d", clock));
                check(ctl[A_IN] == (clock < 3), $sformatf("a_in, clock %0d", clock));
                check(ctl[B_IN] == (clock >= 3 && clock < 6), $sformatf("b_in, clock %0d", clock));
                check(ctl[CMP_RESET] == (phase != 3), $sformatf("reset, clock %0d", clock));
                check(ctl[CMP_IN] == (phase == 2 || phase == 3), $sformatf("cmp_in, clock %0d", clock));
                check(ctl[CLAMP_ON] == (phase != 4), $sformatf("clamp on bus_sum, clock %0d", clock));
                check(ctl[SUM_PARK] == (phase == 1 || phase == 2), $sformatf("bus_sum park, clock %0d", clock));
                check(ctl[C_X] == (clock >= 8 && (phase == 1 || phase == 2)), $sformatf("c_x, clock %0d", clock));
                if (phase == 3) check(ctl[REF_ON], $sformatf("reference on in P3, clock %0d", clock));
                if (phase == 4) check(ctl[REF_ON] == target[7 - bit_index], $sformatf("reference follows D%0d", bit_index));
            end
            cmp = (phase == 3) ? target[7 - bit_index] : 1'b0;
            @(posedge clk);
            #100;
        end
        check(valid, "valid after the last clock of the frame");
        check(code == target, $sformatf("code %h for target %h", code, target));
    endtask

    initial begin
        logic [22:0] frozen;

        // reset
        #3000;
        check(!$isunknown({ctl, code, valid}), "outputs known in reset");
        check(ctl[BIAS_DOWN] && ctl[DUMMY_IN], "reset holds the bias down");
        rst_n = 1'b1;

        // wake after reset
        check_wake("reset");

        // frames back to back
        run_frame(8'haa, 1'b1);
        run_frame(8'h01, 1'b1);
        run_frame(8'hfe, 1'b1);
        run_frame(8'h00, 1'b0);
        run_frame(8'hff, 1'b0);
        run_frame(8'h55, 1'b0);
        @(posedge clk);
        #100;
        check(!valid, "valid lasts one clock");

        // power-down mid-frame
        repeat (5) @(posedge clk);
        pd = 1'b1;
        repeat (4) @(posedge clk);
        #100;
        check(ctl[BIAS_DOWN], "bias down after pd");
        check((ctl & ~((23'd1 << BIAS_DOWN) | (23'd1 << DUMMY_IN) | (23'd1 << CMP_RESET))) == 0, "every switch open in power-down");
        check(code == 8'h55, "code kept in power-down");
        frozen = ctl;
        repeat (10) @(posedge clk);
        check(ctl == frozen, "controls frozen in power-down");
        check(dut.gated_clk == 1'b0, "clock stopped in power-down");

        // release: same wake sequence
        @(negedge clk);
        pd = 1'b0;
        check_wake("release");
        run_frame(8'h80, 1'b1);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
