// Model bench: the sequencer's RTL around the real-number model, converting a coherent sine, a
// slow ramp or a list of fixed levels drawn out of the pin. Each code goes to a file, one a line.
`timescale 1ns / 1ps

module model_bench;

    localparam real CLOCK_NS = 2500.0;
    localparam int FRAME_CLOCKS = 36;
    localparam real PI = 3.141592653589793;

    // sine: -0.2 dBFS about mid-scale, 241 cycles in 2048 conversions
    localparam int SINE_SAMPLES = 2048;
    localparam int SINE_CYCLES = 241;
    localparam real MID_SCALE_NA = 256.0;
    localparam real SINE_AMPLITUDE_NA = 256.0 * 0.977237220955810;

    // ramp: 32 conversions a code, from below code 0 to above code 255
    localparam real RAMP_START_NA = -6.0;
    localparam real RAMP_STOP_NA = 518.0;
    localparam int RAMP_PER_CODE = 32;
    localparam int RAMP_SAMPLES = int'((RAMP_STOP_NA - RAMP_START_NA) / 2.0) * RAMP_PER_CODE;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        pd = 1'b0;
    logic        cmp;
    logic [22:0] ctl;
    logic [7:0]  code;
    logic        valid;
    real         iin_na = 0.0;

    nanoamp_seq sequencer (.clk, .rst_n, .pd, .cmp, .ctl, .code, .valid);
    nanoamp_analog_model analog (.ctl, .iin_na, .cmp);

    always #(CLOCK_NS / 2.0) clk = !clk;

    string record, path;
    int    samples, written, file;
    real   frame_ns;
    real   levels [$];

    function automatic real input_at(input real t_ns);
        if (record == "levels") return levels[written < samples ? written : samples - 1];
        if (record == "sine")
            return MID_SCALE_NA + SINE_AMPLITUDE_NA
                   * $sin(2.0 * PI * SINE_CYCLES * t_ns / (SINE_SAMPLES * frame_ns));
        return RAMP_START_NA + (RAMP_STOP_NA - RAMP_START_NA) * t_ns / (RAMP_SAMPLES * frame_ns);
    endfunction

    always @(posedge clk) begin
        if (valid === 1'b1) begin
            $fdisplay(file, "%0d", code);
            written++;
            if (written == samples) begin
                $fclose(file);
                $display("conversions = %0d", written);
                $finish;
            end
        end else if (rst_n && (valid !== 1'b0 || ^code === 1'bx)) begin
            $fatal(1, "model bench: valid or code unknown at %t", $realtime);
        end
    end

    // The input moves on each rising edge, before the controls that end a sample. A level takes
    // over one clock after the valid pulse that ends the frame before its own, two clocks before
    // A's sample of it ends.
    always @(posedge clk) iin_na = input_at($realtime);

    task automatic read_levels();
        string level_path;
        int level_file;
        real level;
        if (!$value$plusargs("levels=%s", level_path)) $fatal(1, "model bench: give +levels=FILE");
        level_file = $fopen(level_path, "r");
        if (level_file == 0) $fatal(1, "model bench: cannot open %s", level_path);
        while ($fscanf(level_file, "%f", level) == 1) levels.push_back(level);
        if (!$feof(level_file)) $fatal(1, "model bench: %s holds something other than levels", level_path);
        $fclose(level_file);
        if (levels.size() == 0) $fatal(1, "model bench: %s holds no level", level_path);
    endtask

    initial begin
        frame_ns = FRAME_CLOCKS * CLOCK_NS;
        if (!$value$plusargs("record=%s", record) || !(record == "sine" || record == "ramp" || record == "levels"))
            $fatal(1, "model bench: give +record=sine, +record=ramp or +record=levels");
        if (!$value$plusargs("codes=%s", path)) $fatal(1, "model bench: give +codes=FILE");
        if (record == "levels") read_levels();
        samples = record == "sine" ? SINE_SAMPLES : record == "ramp" ? RAMP_SAMPLES : levels.size();
        written = 0;
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "model bench: cannot write %s", path);

        #(3.3 * CLOCK_NS) rst_n = 1'b1;

        // the whole record plus wake and one frame, so that a stalled sequencer fails
        #((samples + 2) * frame_ns + 30 * CLOCK_NS);
        $fatal(1, "model bench: %0d of %0d codes", written, samples);
    end

endmodule
