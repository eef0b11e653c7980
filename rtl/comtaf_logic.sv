// Comtaf calibration search and thermometer encoder.
//
// After reset we trim the preamplifier offset with the inputs shorted, check
// that the +175 mV reference has arrived, trim the tail current against it,
// and touch up the offset again around its first result. Each trim bit is a
// successive-approximation trial decided by a majority of three comparator
// decisions. In parallel the thermometer word is counted into a binary code.
//
// Every register is clocked on the falling edge of clk. The track-and-hold
// samples about 0.4 ns after falling edge n, the comparators strobe that
// sample at rising edge n+1, therm_q takes it at falling edge n+1 and code
// shows it after falling edge n+2. So code lags the sampling edge by exactly
// two clock cycles.
//
// A trim written at falling edge m first reaches the searches in therm_q at
// edge m+2, from the sample taken just after edge m (only half a cycle of
// settling before its strobe). We treat edges m+1 and m+2 as the two settle
// cycles and vote at edges m+3, m+4 and m+5, which see the samples taken
// after edges m+1, m+2 and m+3. Each of those was sampled a full cycle or
// more after the trim changed and strobed 1.5 cycles or more after it. The
// next trial is written at edge m+5 together with the last vote.
//
// Counting falling edges from the release of rst_n (edge 1 is the first),
// the reset synchronizer takes edges 1 and 2, the offset search decides at
// edges 9 to 29, the reference check reads at edges 43 to 45, the gain search
// decides at edges 50 to 70, the touch-up decides at edges 79 to 89, and
// cal_done rises at edge 89. When the reference check fails, the gain search
// is skipped and cal_done rises at edge 64.

module comtaf_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] therm,
    output logic [3:0]  code,
    output logic [4:0]  offset_trim,
    output logic [4:0]  tail_trim,
    output logic        cal_short,
    output logic        cal_ref,
    output logic        cal_done,
    output logic        cal_error
);

    typedef enum logic [2:0] {
        START,
        OFFSET,
        CHECK,
        GAIN,
        TOUCH_WAIT,
        TOUCH,
        DONE
    } phase_t;

    localparam logic [4:0] MID_CODE = 5'd16;

    // Reset synchronizer
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Thermometer register and encoder
    logic [14:0] therm_q;
    logic [3:0]  ones;

    always_comb begin
        ones = 4'd0;
        for (int k = 0; k < 15; k++) ones = ones + 4'(therm_q[k]);
    end

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            therm_q <= '0;
            code    <= '0;
        end else begin
            therm_q <= therm;
            code    <= ones;
        end
    end

    // Decision logic
    phase_t     phase;
    logic [3:0] timer;
    logic [4:0] trial;
    logic [1:0] votes;
    logic [4:0] window_base;
    logic [2:0] fine;

    logic       probe;
    logic       majority;
    logic       offset_keep;
    logic [4:0] offset_next;
    logic [4:0] tail_next;
    logic [2:0] fine_next;
    logic [2:0] fine_trial;
    logic [4:0] fine_code;

    assign probe    = (phase == CHECK || phase == GAIN) ? therm_q[14] : therm_q[7];
    assign majority = (votes[1] & votes[0]) | (probe & (votes[1] | votes[0]));

    // A majority of ones on bit 7 means the offset code is too high, while a
    // majority of ones on bit 14 means the tail code is still too low.
    assign offset_keep = !majority;
    assign offset_next = offset_keep ? offset_trim : offset_trim & ~trial;
    assign tail_next   = majority ? tail_trim : tail_trim & ~trial;
    assign fine_next   = offset_keep ? fine : fine & ~trial[2:0];
    assign fine_trial  = fine_next | (trial[2:0] >> 1);
    assign fine_code   = window_base + {2'b00, fine_next};

    function automatic logic railed(input logic [4:0] value);
        return value == 5'd0 || value == 5'd31;
    endfunction

    // The touch-up searches a window of eight codes from four below the first
    // result, clamped to the DAC range, rather than the three LSBs. A first
    // result of 15 can then still move up to 18.
    function automatic logic [4:0] window_start(input logic [4:0] value);
        if (value < 5'd4)  return 5'd0;
        if (value > 5'd28) return 5'd24;
        return value - 5'd4;
    endfunction

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase       <= START;
            timer       <= '0;
            trial       <= '0;
            votes       <= '0;
            window_base <= '0;
            fine        <= '0;
            offset_trim <= MID_CODE;
            tail_trim   <= MID_CODE;
            cal_short   <= 1'b1;
            cal_ref     <= 1'b0;
            cal_done    <= 1'b0;
            cal_error   <= 1'b0;
        end else begin
            if (phase != DONE) begin
                votes <= {votes[0], probe};
                timer <= timer + 4'd1;
            end

            case (phase)
                START: begin
                    if (timer == 4'd1) begin
                        phase       <= OFFSET;
                        timer       <= '0;
                        trial       <= 5'b10000;
                        offset_trim <= 5'b10000;
                    end
                end

                OFFSET: begin
                    if (timer == 4'd4) begin
                        timer <= '0;
                        if (trial[0]) begin
                            phase       <= CHECK;
                            offset_trim <= offset_next;
                            tail_trim   <= 5'd0;
                            cal_short   <= 1'b0;
                            cal_ref     <= 1'b1;
                            if (railed(offset_next)) cal_error <= 1'b1;
                        end else begin
                            offset_trim <= offset_next | (trial >> 1);
                            trial       <= trial >> 1;
                        end
                    end
                end

                // Wait 13 cycles for the reference, then need three ones in a row
                CHECK: begin
                    if (timer == 4'd15) begin
                        timer <= '0;
                        if (votes == 2'b11 && probe) begin
                            phase     <= GAIN;
                            trial     <= 5'b10000;
                            tail_trim <= 5'b10000;
                        end else begin
                            phase     <= TOUCH_WAIT;
                            tail_trim <= MID_CODE;
                            cal_short <= 1'b1;
                            cal_ref   <= 1'b0;
                            cal_error <= 1'b1;
                            window_base <= window_start(offset_trim);
                        end
                    end
                end

                GAIN: begin
                    if (timer == 4'd4) begin
                        timer <= '0;
                        if (trial[0]) begin
                            phase       <= TOUCH_WAIT;
                            tail_trim   <= tail_next;
                            cal_short   <= 1'b1;
                            cal_ref     <= 1'b0;
                            window_base <= window_start(offset_trim);
                            if (railed(tail_next)) cal_error <= 1'b1;
                        end else begin
                            tail_trim <= tail_next | (trial >> 1);
                            trial     <= trial >> 1;
                        end
                    end
                end

                TOUCH_WAIT: begin
                    if (timer == 4'd3) begin
                        phase       <= TOUCH;
                        timer       <= '0;
                        trial       <= 5'b00100;
                        fine        <= 3'b100;
                        offset_trim <= window_base + 5'd4;
                    end
                end

                TOUCH: begin
                    if (timer == 4'd4) begin
                        timer <= '0;
                        if (trial[0]) begin
                            phase       <= DONE;
                            offset_trim <= fine_code;
                            cal_short   <= 1'b0;
                            cal_done    <= 1'b1;
                            if (railed(fine_code)) cal_error <= 1'b1;
                        end else begin
                            fine        <= fine_trial;
                            offset_trim <= window_base + {2'b00, fine_trial};
                            trial       <= trial >> 1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
