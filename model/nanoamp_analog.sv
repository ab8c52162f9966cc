// Real-number model of nanoamp_analog, driven by the sequencer's switch controls.
// Cells A, B and C each keep the current on their terminal when their sampling switch opens, and
// source it back with the held error of their own block run, plus the noise of the transfer.
// The comparator decides on the net current into bus_sum against the threshold that its block run
// found after the same two previous decisions. Currents are in nA, signed as the signal runs:
// A and B hold the input or the residue, C holds 2R less the reference when it was on.
module nanoamp_analog_model (
    input  logic [22:0] ctl,
    input  real         iin_na,
    output logic        cmp
);

    localparam int SAMPLE_A = 0;
    localparam int SAMPLE_B = 1;
    localparam int SAMPLE_C = 2;
    localparam int A_IN = 3;
    localparam int B_IN = 4;
    localparam int A_X = 6;
    localparam int B_X = 7;
    localparam int C_X = 8;
    localparam int A_SUM = 10;
    localparam int B_SUM = 11;
    localparam int C_SUM = 12;
    localparam int CMP_RESET = 18;
    localparam int REF_ON = 19;

    localparam int POINTS = 64;

    // held error against sampled current, one curve for each cell and source
    typedef enum int {
        A_FROM_PIN = 0,
        A_FROM_BUS = 1,
        B_FROM_PIN = 2,
        B_FROM_BUS = 3,
        C_FIRST_READ = 4,
        C_SECOND_READ = 5,
        PIN_LOSS = 6,
        CURVES = 7
    } curve_t;

    real curve_x [CURVES][POINTS];
    real curve_y [CURVES][POINTS];
    int  curve_size [CURVES];

    real reference_na;
    real threshold_na [4];
    real sample_noise_na;
    real driver_noise_na;
    real line_noise_na;
    bit  ideal;
    bit  noisy;
    int  seed;

    real a_sampled, b_sampled, c_sampled;
    real line_noise;
    logic [22:0] last;
    logic [1:0] history;
    int  c_reads;

    // parameters
    function automatic void add_point(input curve_t curve, input real x, input real y);
        int n;
        n = curve_size[curve];
        if (n == POINTS) $fatal(1, "model: more than %0d points in curve %0d", POINTS, curve);

        // insertion keeps each curve sorted by current
        while (n > 0 && curve_x[curve][n - 1] > x) begin
            curve_x[curve][n] = curve_x[curve][n - 1];
            curve_y[curve][n] = curve_y[curve][n - 1];
            n--;
        end
        curve_x[curve][n] = x;
        curve_y[curve][n] = y;
        curve_size[curve]++;
    endfunction

    function automatic real lookup(input curve_t curve, input real x);
        int n;
        n = curve_size[curve];
        if (x <= curve_x[curve][0]) return curve_y[curve][0];
        if (x >= curve_x[curve][n - 1]) return curve_y[curve][n - 1];
        for (int k = 1; k < n; k++)
            if (x <= curve_x[curve][k])
                return curve_y[curve][k - 1] + (curve_y[curve][k] - curve_y[curve][k - 1])
                       * (x - curve_x[curve][k - 1]) / (curve_x[curve][k] - curve_x[curve][k - 1]);
        return curve_y[curve][n - 1];
    endfunction

    task automatic read_parameters(input string path);
        int file, found;
        string key, cell_name, source, previous;
        real hold_us, nominal, sampled, held, error, value;
        bit  have_reference, have_sample, have_driver, have_line;
        bit  have_threshold [4];

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open %s", path);
        while (!$feof(file)) begin
            found = $fscanf(file, "%s", key);
            if (found != 1) break;
            // CELL SOURCE PREVIOUS_P3 HOLD_US NOMINAL SAMPLED HELD ERROR
            if (key == "A" || key == "B" || key == "C") begin
                cell_name = key;
                if ($fscanf(file, "%s %s %f %f %f %f %f", source, previous, hold_us, nominal,
                            sampled, held, error) != 7)
                    $fatal(1, "model: short cell line in %s", path);
                if (cell_name == "C") begin
                    if (source != "bus_sum") $fatal(1, "model: C sampled from %s", source);

                    // C's terminal current is the negative of the residue it holds
                    add_point(hold_us < 3.75 ? C_FIRST_READ : C_SECOND_READ, -sampled, -error);
                end else if (source == "iin") begin
                    add_point(cell_name == "A" ? A_FROM_PIN : B_FROM_PIN, sampled, error);
                    add_point(PIN_LOSS, nominal, sampled - nominal);
                end else if (source == "bus_x") begin
                    add_point(cell_name == "A" ? A_FROM_BUS : B_FROM_BUS, sampled, error);
                end else begin
                    $fatal(1, "model: %s sampled from %s", cell_name, source);
                end

            // threshold PREVIOUS_DECISIONS NET_NA, the older decision in the higher bit
            end else if (key == "threshold") begin
                int history_code;
                if ($fscanf(file, "%d %f", history_code, value) != 2 || history_code < 0 || history_code > 3)
                    $fatal(1, "model: bad threshold line in %s", path);
                threshold_na[history_code] = value;
                have_threshold[history_code] = 1;
            end else if (key == "reference") begin
                if ($fscanf(file, "%f", reference_na) != 1) $fatal(1, "model: bad reference in %s", path);
                have_reference = 1;
            end else if (key == "sample_noise") begin
                if ($fscanf(file, "%f", sample_noise_na) != 1) $fatal(1, "model: bad noise in %s", path);
                have_sample = 1;
            end else if (key == "driver_noise") begin
                if ($fscanf(file, "%f", driver_noise_na) != 1) $fatal(1, "model: bad noise in %s", path);
                have_driver = 1;
            end else if (key == "line_noise") begin
                if ($fscanf(file, "%f", line_noise_na) != 1) $fatal(1, "model: bad noise in %s", path);
                have_line = 1;
            end else begin
                $fatal(1, "model: unknown key %s in %s", key, path);
            end
        end
        $fclose(file);

        for (int curve = 0; curve < CURVES; curve++)
            if (curve_size[curve] < 2) $fatal(1, "model: curve %0d has under two points", curve);
        for (int history_code = 0; history_code < 4; history_code++)
            if (!have_threshold[history_code])
                $fatal(1, "model: no threshold after decisions %02b", history_code[1:0]);
        if (!(have_reference && have_sample && have_driver && have_line))
            $fatal(1, "model: %s lacks the reference or a noise figure", path);
    endtask

    // $random(seed) as the standard's rtl_dist_uniform gives it
    // We write the generator out because Verilator's $random(seed) runs another sequence, and a
    // seed must give the same record in Icarus and Verilator. The arithmetic follows IEEE 1364
    // step by step, since the low bits of a draw come from its rounding.
    function automatic int random_int();
        int unsigned state;
        real c, r;
        state = seed == 0 ? 32'd259341593 : seed;
        state = state * 32'd69069 + 32'd1;
        seed = state;
        c = 1.0 + real'(state >> 9) * 0.00000011920928955078125;
        c = c + c * 0.00000011920928955078125;
        c = 4294967295.0 * (c - 1.0) - 2147483648.0;
        r = (c + 2147483648.0) / 4294967295.0;
        r = r * 4294967296.0 - 2147483648.0;
        return int'(r >= 0.0 ? longint'($floor(r)) : -longint'($floor(1.0 - r)));
    endfunction

    // Gaussian draw, Box-Muller on the seeded generator
    // Callers keep each draw in a statement of its own, in the order Icarus takes them, because C++
    // leaves the order of a sum's operands open and the Verilator build could draw in another order.
    function automatic real gaussian(input real sigma);
        real u1, u2;
        if (!noisy) return 0.0;
        u1 = (real'($unsigned(random_int()) % 32'd1048576) + 0.5) / 1048576.0;
        u2 = (real'($unsigned(random_int()) % 32'd1048576) + 0.5) / 1048576.0;
        return sigma * $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    initial begin
        string path;
        ideal = $test$plusargs("ideal");
        noisy = !ideal && !$test$plusargs("noiseless");
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (ideal) begin
            reference_na = 512.0;
            foreach (threshold_na[k]) threshold_na[k] = 0.0;
            for (int curve = 0; curve < CURVES; curve++) begin
                add_point(curve_t'(curve), 0.0, 0.0);
                add_point(curve_t'(curve), 1.0, 0.0);
            end
        end else begin
            if (!$value$plusargs("parameters=%s", path)) $fatal(1, "model: give +parameters=FILE or +ideal");
            read_parameters(path);
        end
        a_sampled = 0.0;
        b_sampled = 0.0;
        c_sampled = 0.0;
        history = 2'b00;
        c_reads = 0;
        last = ctl;
        cmp = 1'b0;
    end

    // currents that each cell sources while it holds
    // A and B remember whether they last took the pin or the bus, for their held error.
    bit a_from_pin, b_from_pin;

    function automatic real held_a();
        return a_sampled + lookup(a_from_pin ? A_FROM_PIN : A_FROM_BUS, a_sampled);
    endfunction

    function automatic real held_b();
        return b_sampled + lookup(b_from_pin ? B_FROM_PIN : B_FROM_BUS, b_sampled);
    endfunction

    // C is read twice after each sample, in the next bit's P1 and P2
    function automatic real held_c();
        return c_sampled + lookup(c_reads == 0 ? C_FIRST_READ : C_SECOND_READ, c_sampled);
    endfunction

    // pin current that reaches a sampling cell, less what the source's 100 MOhm returns
    function automatic real pin();
        return iin_na + lookup(PIN_LOSS, iin_na);
    endfunction

    // what A or B takes from the pin, or from bus_x while C drives it, with the transfer's noise
    function automatic real taken(input bit from_pin, input bit from_c);
        real current;
        current = 0.0;
        if (from_pin) current = pin();
        else if (from_c) current = held_c() + gaussian(driver_noise_na);
        current = current + gaussian(sample_noise_na);
        return current + line_noise;
    endfunction

    // net current into bus_sum from the cells routed to it and the reference
    function automatic real bus_sum(input logic [22:0] routing);
        real net;
        net = 0.0;
        if (routing[A_SUM]) net += held_a();
        if (routing[B_SUM]) net += held_b();
        if (routing[REF_ON]) net -= reference_na;
        return net;
    endfunction

    // sampling ends
    // The controls of the phase that just ended decide where each cell's current came from. One
    // cell's sample ends at a time, so the J line's noise is drawn once for each sample.
    always @(ctl) begin
        if ((last[SAMPLE_A] && !ctl[SAMPLE_A]) || (last[SAMPLE_B] && !ctl[SAMPLE_B])
                || (last[SAMPLE_C] && !ctl[SAMPLE_C]))
            line_noise = gaussian(line_noise_na);

        if (last[SAMPLE_A] && !ctl[SAMPLE_A]) begin
            a_sampled = taken(last[A_IN], last[A_X] && last[C_X]);
            a_from_pin = last[A_IN];
        end

        if (last[SAMPLE_B] && !ctl[SAMPLE_B]) begin
            b_sampled = taken(last[B_IN], last[B_X] && last[C_X]);
            b_from_pin = last[B_IN];
        end

        // C's read count moves on once A has taken its first copy
        if (last[C_X] && last[SAMPLE_A] && !ctl[SAMPLE_A]) c_reads = 1;

        if (last[SAMPLE_C] && !ctl[SAMPLE_C]) begin
            c_sampled = 0.0;
            if (last[C_SUM]) begin
                c_sampled = bus_sum(last) + gaussian(driver_noise_na);
                c_sampled = c_sampled + gaussian(driver_noise_na);
            end
            c_sampled = c_sampled + gaussian(sample_noise_na);
            c_sampled = c_sampled + line_noise;
            c_reads = 0;
        end

        // the decision of a P3 is the comparator's output when its reset closes
        if (!last[CMP_RESET] && ctl[CMP_RESET]) history = {history[0], cmp};

        last = ctl;

        // comparator, resting low in reset
        cmp = 1'b0;
        if (!ctl[CMP_RESET]) cmp = bus_sum(ctl) >= threshold_na[history];
    end

endmodule
