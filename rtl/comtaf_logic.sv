// Comtaf calibration search and thermometer encoder.
//
// After reset we trim the preamplifier offset with the inputs shorted, check
// that the +175 mV reference has arrived, trim the tail current against it,
// and touch up the offset again in a window around its first result. Each
// trim bit is a successive-approximation trial settled by one comparator
// decision. In parallel the thermometer word is counted into a binary code.
//
// Both the gain search and the touch-up end with one more trial, which
// checks their result. The last search trial has decided one side of the
// result, and the check trial decides the other side one DAC step further
// out. The two decisions must differ, which brackets the target within two
// steps, so after one wrong decision anywhere in the searches the result is
// still within a step of its target or cal_error rises. The extra step of
// slack keeps a marginal decision, such as one taken while the tail line
// still kicks or one that noise can flip, from failing a good calibration. A
// touch-up that ends on its window's first or last code also raises
// cal_error, because the first offset result was then wrong.
//
// Every register is clocked on the falling edge of clk. The track-and-hold
// samples about 0.4 ns after falling edge n, the comparators strobe that
// sample at rising edge n+1, therm_q takes it at falling edge n+1 and code
// shows it after falling edge n+2. So code lags the sampling edge by exactly
// two clock cycles.
//
// An offset trim written at falling edge m is decided at edge m+4, where
// therm_q holds the sample taken after edge m+2, strobed about 20 ns after
// the change. At the fast, hot corner the offset DAC takes longer than a
// cycle to settle when its units switch, and the sample strobed 12 ns after
// the change still read the code before. The next trial is written at the
// decision edge.
//
// A tail trim needs longer. When a tail bit turns on, its mirror unit kicks
// the shared gate line, and 12 ns later the top threshold can still be a few
// tail codes off. So a gain trial written at edge m is decided at edge m+5,
// from the sample taken after edge m+3 and strobed about 28 ns after the
// write, when the error is below a tenth of a code.
//
// Counting falling edges from the release of rst_n (edge 1 is the first):
//   edges 1 and 2    reset synchronizer
//   edge 4           first offset trial (code 32, the reset value)
//   edges 8 to 28    offset decisions, every fourth edge
//   edge 28          short off, cal_ref up, tail_trim 0
//   edges 42 to 44   reference check reads bit 14 (samples taken 12 to 14
//                    cycles after cal_ref rose)
//   edge 44          first gain trial (tail code 16)
//   edges 49 to 69   gain decisions, every fifth edge, the last one writing
//                    the tail check trial
//   edge 74          tail check decision, final tail code back on, short
//                    on, cal_ref down
//   edge 78          first touch-up trial, so the shorted input has settled
//                    for five cycles by the first decision sample
//   edges 82 to 90   touch-up decisions, the last one writing the offset
//                    check trial
//   edge 94          offset check decision, final offset code back on, and
//                    cal_done rises at edge 94
// When the reference check fails, the gain search and its check are skipped,
// the short goes back on at edge 44 and cal_done rises at edge 64.

module comtaf_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [14:0] therm,
    output logic [3:0]  code,
    output logic [5:0]  offset_trim,
    output logic [4:0]  tail_trim,
    output logic        cal_short,
    output logic        cal_ref,
    output logic        cal_done,
    output logic        cal_error
);

    typedef enum logic [3:0] {
        START,
        OFFSET,
        REFERENCE,
        GAIN,
        TAIL_CHECK,
        TOUCH_WAIT,
        TOUCH,
        OFFSET_CHECK,
        DONE
    } phase_t;

    localparam logic [5:0] OFFSET_MID = 6'd32;
    localparam logic [4:0] TAIL_MID   = 5'd16;

    // Timer value at a decision edge
    localparam logic [3:0] TRIAL_LAST = 4'd3;
    localparam logic [3:0] GAIN_LAST  = 4'd4;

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
    logic [5:0] trial;
    logic [1:0] history;
    logic [5:0] window_base;
    logic [2:0] fine;
    logic [5:0] result;
    logic       result_probe;

    logic       probe;
    logic       offset_keep;
    logic [5:0] offset_next;
    logic [4:0] tail_next;
    logic [2:0] fine_next;
    logic [2:0] fine_trial;
    logic [5:0] fine_code;
    logic [5:0] offset_check_code;
    logic [4:0] tail_check_code;

    assign probe = (phase == REFERENCE || phase == GAIN || phase == TAIL_CHECK) ? therm_q[14] : therm_q[7];

    // A one on bit 7 means the offset code is too high, while a one on bit 14
    // means the tail code is still too low.
    assign offset_keep = !probe;
    assign offset_next = offset_keep ? offset_trim : offset_trim & ~trial;
    assign tail_next   = probe ? tail_trim : tail_trim & ~trial[4:0];
    assign fine_next   = offset_keep ? fine : fine & ~trial[2:0];
    assign fine_trial  = fine_next | (trial[2:0] >> 1);
    assign fine_code   = window_base + {3'b000, fine_next};

    // Check codes: two steps above a kept last trial, which is the result, or
    // two below a cleared one, one below the result. They stop at the DAC's
    // ends.
    assign offset_check_code = offset_two_steps(offset_trim, offset_keep);
    assign tail_check_code   = probe ? (tail_trim > 5'd29 ? 5'd31 : tail_trim + 5'd2)
                                     : (tail_trim < 5'd2 ? 5'd0 : tail_trim - 5'd2);

    // The offset DAC is sign and magnitude, and codes 31 and 32 both give it
    // zero current. Its steps are counted as levels 0 to 62, with the codes
    // from 32 up moved down by one, or a check next to the middle would land
    // on the same threshold as the result.
    function automatic logic [5:0] offset_two_steps(input logic [5:0] value, input logic up);
        logic [5:0] level;
        level = value > 6'd31 ? value - 6'd1 : value;
        if (up) level = level > 6'd60 ? 6'd62 : level + 6'd2;
        else    level = level < 6'd2 ? 6'd0 : level - 6'd2;
        return level > 6'd31 ? level + 6'd1 : level;
    endfunction

    function automatic logic offset_railed(input logic [5:0] value);
        return value == 6'd0 || value == 6'd63;
    endfunction

    function automatic logic tail_railed(input logic [4:0] value);
        return value == 5'd0 || value == 5'd31;
    endfunction

    // The touch-up searches a window of eight codes from four below the first
    // result, clamped to the DAC range, rather than the three LSBs. A first
    // result of 31 can then still move up to 34.
    function automatic logic [5:0] window_start(input logic [5:0] value);
        if (value < 6'd4)  return 6'd0;
        if (value > 6'd60) return 6'd56;
        return value - 6'd4;
    endfunction

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase        <= START;
            timer        <= '0;
            trial        <= '0;
            history      <= '0;
            window_base  <= '0;
            fine         <= '0;
            result       <= '0;
            result_probe <= 1'b0;
            offset_trim  <= OFFSET_MID;
            tail_trim    <= TAIL_MID;
            cal_short    <= 1'b1;
            cal_ref      <= 1'b0;
            cal_done     <= 1'b0;
            cal_error    <= 1'b0;
        end else begin
            if (phase != DONE) begin
                history <= {history[0], probe};
                timer   <= timer + 4'd1;
            end

            case (phase)
                START: begin
                    if (timer == 4'd1) begin
                        phase       <= OFFSET;
                        timer       <= '0;
                        trial       <= 6'b100000;
                        offset_trim <= OFFSET_MID;
                    end
                end

                OFFSET: begin
                    if (timer == TRIAL_LAST) begin
                        timer <= '0;
                        if (trial[0]) begin
                            phase       <= REFERENCE;
                            offset_trim <= offset_next;
                            tail_trim   <= 5'd0;
                            cal_short   <= 1'b0;
                            cal_ref     <= 1'b1;
                            if (offset_railed(offset_next)) cal_error <= 1'b1;
                        end else begin
                            offset_trim <= offset_next | (trial >> 1);
                            trial       <= trial >> 1;
                        end
                    end
                end

                // Wait 13 cycles for the reference, then need three ones in a row
                REFERENCE: begin
                    if (timer == 4'd15) begin
                        timer <= '0;
                        if (history == 2'b11 && probe) begin
                            phase     <= GAIN;
                            trial     <= 6'b010000;
                            tail_trim <= TAIL_MID;
                        end else begin
                            phase       <= TOUCH_WAIT;
                            tail_trim   <= TAIL_MID;
                            cal_short   <= 1'b1;
                            cal_ref     <= 1'b0;
                            cal_error   <= 1'b1;
                            window_base <= window_start(offset_trim);
                        end
                    end
                end

                GAIN: begin
                    if (timer == GAIN_LAST) begin
                        timer <= '0;
                        if (trial[0]) begin
                            phase        <= TAIL_CHECK;
                            tail_trim    <= tail_check_code;
                            result       <= {1'b0, tail_next};
                            result_probe <= probe;
                            if (tail_railed(tail_next)) cal_error <= 1'b1;
                        end else begin
                            tail_trim <= tail_next | (trial[4:0] >> 1);
                            trial     <= trial >> 1;
                        end
                    end
                end

                // Five cycles as well, because the check code can turn tail bits on
                TAIL_CHECK: begin
                    if (timer == GAIN_LAST) begin
                        phase       <= TOUCH_WAIT;
                        timer       <= '0;
                        tail_trim   <= result[4:0];
                        cal_short   <= 1'b1;
                        cal_ref     <= 1'b0;
                        window_base <= window_start(offset_trim);
                        if (probe == result_probe) cal_error <= 1'b1;
                    end
                end

                TOUCH_WAIT: begin
                    if (timer == 4'd3) begin
                        phase       <= TOUCH;
                        timer       <= '0;
                        trial       <= 6'b000100;
                        fine        <= 3'b100;
                        offset_trim <= window_base + 6'd4;
                    end
                end

                TOUCH: begin
                    if (timer == TRIAL_LAST) begin
                        timer <= '0;
                        if (trial[0]) begin
                            phase        <= OFFSET_CHECK;
                            offset_trim  <= offset_check_code;
                            result       <= fine_code;
                            result_probe <= probe;
                            if (offset_railed(fine_code) || fine_next == 3'b000 || fine_next == 3'b111)
                                cal_error <= 1'b1;
                        end else begin
                            fine        <= fine_trial;
                            offset_trim <= window_base + {3'b000, fine_trial};
                            trial       <= trial >> 1;
                        end
                    end
                end

                OFFSET_CHECK: begin
                    if (timer == TRIAL_LAST) begin
                        phase       <= DONE;
                        offset_trim <= result;
                        cal_short   <= 1'b0;
                        cal_done    <= 1'b1;
                        if (probe == result_probe) cal_error <= 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule
