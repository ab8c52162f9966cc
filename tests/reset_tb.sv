// Reset test of the sequencer: counts clocks on which any output is unknown after reset is asserted
`timescale 1ns / 1ps
module reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        pd = 1'bx;
    logic        cmp = 1'bx;
    logic [22:0] ctl;
    logic [7:0]  code;
    logic        valid;
    int          unknowns = 0;
    int          samples = 0;

    nanoamp_seq dut (.clk(clk), .rst_n(rst_n), .pd(pd), .cmp(cmp), .ctl(ctl), .code(code), .valid(valid));

    always #1250 clk = !clk;

    task automatic sample();
        samples++;
        if ($isunknown({ctl, code, valid})) begin
            unknowns++;
            $display("unknown output at %0t ns: ctl=%b code=%b valid=%b", $time, ctl, code, valid);
        end
    endtask

    initial begin
        // inputs unknown, then reset asserted with the clock running
        #4000;
        rst_n = 1'b0;
        #100;
        repeat (4) begin
            @(posedge clk);
            #100;
            sample();
        end

        // release into a wake and two frames, cmp toggling
        pd = 1'b0;
        cmp = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (110) begin
            @(posedge clk);
            #100;
            sample();
            cmp = !cmp;
        end

        // power-down and release
        pd = 1'b1;
        repeat (10) begin
            @(posedge clk);
            #100;
            sample();
        end
        pd = 1'b0;
        repeat (40) begin
            @(posedge clk);
            #100;
            sample();
        end

        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
