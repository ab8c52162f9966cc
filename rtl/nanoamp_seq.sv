// Sequencer of the switched-current converter.
// A frame of 36 clocks runs bit 0 with three-clock sampling phases and bits 1 to 7 with one clock a phase.
// Every switch control comes straight from a flip-flop, so the analog side never sees a decode glitch.
// pd is synchronised, turns the bias off and stops the clock; after release (or reset) the bias gets
// 24 clocks before the first frame, and the result loads into code with a one-clock valid pulse.
module nanoamp_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        pd,
    input  logic        cmp,
    output logic [22:0] ctl,
    output logic [7:0]  code,
    output logic        valid
);

    // control bit positions
    localparam int SAMPLE_A = 0;
    localparam int SAMPLE_B = 1;
    localparam int SAMPLE_C = 2;
    localparam int A_IN = 3;
    localparam int B_IN = 4;
    localparam int DUMMY_IN = 5;
    localparam int A_X = 6;
    localparam int B_X = 7;
    localparam int C_X = 8;
    localparam int X_PARK = 9;
    localparam int A_SUM = 10;
    localparam int B_SUM = 11;
    localparam int C_SUM = 12;
    localparam int A_PARK = 13;
    localparam int B_PARK = 14;
    localparam int C_PARK = 15;
    localparam int SUM_PARK = 16;
    localparam int CMP_IN = 17;
    localparam int CMP_RESET = 18;
    localparam int REF_ON = 19;
    localparam int REF_DUMP = 20;
    localparam int CLAMP_ON = 21;
    localparam int BIAS_DOWN = 22;

    localparam int FRAME_CLOCKS = 36;
    localparam int WAKE_CLOCKS = 24;

    typedef enum logic [1:0] {
        OFF  = 2'd0,
        WAKE = 2'd1,
        RUN  = 2'd2
    } state_t;

    typedef enum logic [1:0] {
        P1 = 2'd0,
        P2 = 2'd1,
        P3 = 2'd2,
        P4 = 2'd3
    } phase_t;

    state_t      state, state_next;
    logic [5:0]  count, count_next;
    logic [7:0]  decision, decision_next;
    logic [22:0] ctl_next;
    logic        pd_meta, pd_sync;
    logic        clock_enable, enable_latched, gated_clk;

    // pd synchroniser on the free-running clock
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_meta <= 1'b1;
            pd_sync <= 1'b1;
        end else begin
            pd_meta <= pd;
            pd_sync <= pd_meta;
        end
    end

    // clock gate
    assign clock_enable = !(state == OFF && pd_sync);

    always_latch begin
        if (!clk) enable_latched = clock_enable;
    end

    assign gated_clk = clk & enable_latched;

    function automatic logic [2:0] bit_of(input logic [5:0] clock);
        if (clock < 6'd8) return 3'd0;
        return 3'(clock[5:2] - 4'd1);
    endfunction

    function automatic phase_t phase_of(input logic [5:0] clock);
        if (clock < 6'd3) return P1;
        if (clock < 6'd6) return P2;
        return phase_t'(clock[1:0]);
    endfunction

    function automatic logic [22:0] controls(input state_t st, input logic [5:0] clock,
                                             input logic [7:0] decided);
        logic [22:0] c;
        logic        first_bit;
        phase_t      phase;

        c = '0;
        first_bit = (clock < 6'd8);
        phase = phase_of(clock);

        case (st)
            OFF: begin
                c[BIAS_DOWN] = 1'b1;
                c[CMP_RESET] = 1'b1;
                c[DUMMY_IN] = 1'b1;
            end

            // Every cell samples the park node while the bias settles, so none enters the
            // first frame holding what its capacitor had at power-up.
            WAKE: begin
                c[SAMPLE_A] = 1'b1;
                c[SAMPLE_B] = 1'b1;
                c[SAMPLE_C] = 1'b1;
                c[CMP_RESET] = 1'b1;
                c[DUMMY_IN] = 1'b1;
                c[A_PARK] = 1'b1;
                c[B_PARK] = 1'b1;
                c[C_PARK] = 1'b1;
                c[SUM_PARK] = 1'b1;
                c[X_PARK] = 1'b1;
                c[REF_DUMP] = 1'b1;
                c[CLAMP_ON] = 1'b1;
            end

            default: begin
                c[CMP_RESET] = (phase != P3);
                c[CMP_IN] = (phase == P2 || phase == P3);
                c[DUMMY_IN] = !(first_bit && (phase == P1 || phase == P2));
                c[X_PARK] = first_bit || phase == P3 || phase == P4;

                // The clamp leaves bus_sum while C samples and rests on the park node, so
                // neither its current nor its recovery reaches C's sample.
                c[CLAMP_ON] = (phase != P4);

                case (phase)
                    P1: begin
                        c[SAMPLE_A] = 1'b1;
                        c[A_IN] = first_bit;
                        c[A_X] = !first_bit;
                        c[C_X] = !first_bit;
                        c[C_PARK] = first_bit;
                        c[B_PARK] = 1'b1;
                        c[SUM_PARK] = 1'b1;
                        c[REF_DUMP] = 1'b1;
                    end
                    P2: begin
                        c[SAMPLE_B] = 1'b1;
                        c[B_IN] = first_bit;
                        c[B_X] = !first_bit;
                        c[C_X] = !first_bit;
                        c[C_PARK] = first_bit;
                        c[A_PARK] = 1'b1;
                        c[SUM_PARK] = 1'b1;
                        c[REF_DUMP] = 1'b1;
                    end
                    P3: begin
                        c[A_SUM] = 1'b1;
                        c[B_SUM] = 1'b1;
                        c[C_PARK] = 1'b1;
                        c[REF_ON] = 1'b1;
                    end
                    default: begin
                        c[A_SUM] = 1'b1;
                        c[B_SUM] = 1'b1;
                        c[C_SUM] = 1'b1;
                        c[SAMPLE_C] = 1'b1;
                        c[REF_ON] = decided[bit_of(clock)];
                        c[REF_DUMP] = !decided[bit_of(clock)];
                    end
                endcase
            end
        endcase
        return c;
    endfunction

    // next state
    always_comb begin
        state_next = state;
        count_next = count;
        decision_next = decision;

        case (state)
            OFF: begin
                if (!pd_sync) begin
                    state_next = WAKE;
                    count_next = '0;
                end
            end

            WAKE: begin
                if (pd_sync) begin
                    state_next = OFF;
                end else if (count == 6'(WAKE_CLOCKS - 1)) begin
                    state_next = RUN;
                    count_next = '0;
                end else begin
                    count_next = count + 6'd1;
                end
            end

            default: begin
                if (phase_of(count) == P3) decision_next[bit_of(count)] = cmp;

                if (pd_sync) begin
                    state_next = OFF;
                end else if (count == 6'(FRAME_CLOCKS - 1)) begin
                    count_next = '0;
                    decision_next = '0;
                end else begin
                    count_next = count + 6'd1;
                end
            end
        endcase

        ctl_next = controls(state_next, count_next, decision_next);
    end

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            count <= '0;
            decision <= '0;
            ctl <= controls(OFF, 6'd0, 8'd0);
            code <= '0;
            valid <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            decision <= decision_next;
            ctl <= ctl_next;
            valid <= 1'b0;

            // bit 0 is the MSB
            if (state == RUN && count == 6'(FRAME_CLOCKS - 1)) begin
                code <= {decision[0], decision[1], decision[2], decision[3],
                         decision[4], decision[5], decision[6], decision[7]};
                valid <= !pd_sync;
            end
        end
    end

endmodule
