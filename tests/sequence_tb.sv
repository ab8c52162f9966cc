// Logs the sequencer's controls for tests/sequence_test.py
module sequence_tb;
    parameter int WIDTH = 23;
    parameter int CLOCKS = 72;

    logic             clk = 1'b0, rst_n = 1'b0, pd = 1'b1, cmp = 1'b0;
    logic [WIDTH-1:0] ctl;
    logic [7:0]       code;
    logic             valid;
    logic             schedule [CLOCKS];

    nanoamp_seq dut (.clk, .rst_n, .pd, .cmp, .ctl, .code, .valid);

    always #5 clk = ~clk;

    always @(posedge clk) $display("%0t edge", $time);
    always @(ctl or valid) $display("%0t ctl %b valid %b", $time, ctl, valid);

    // cmp changes at falling edges, so it never races the edge that registers a decision
    initial begin
        $readmemb("cmp.mem", schedule);
        #22 rst_n = 1'b1;
        #20 pd = 1'b0;
        @(posedge valid);
        for (int i = 0; i < CLOCKS; i++) begin
            @(negedge clk);
            cmp = schedule[i];
        end
        @(posedge clk);
        #1 $display("done");
        $finish(0);
    end

    initial begin
        #100000 $display("timeout");
        $finish(0);
    end
endmodule
