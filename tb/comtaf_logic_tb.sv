// Self-checking bench: comtaf_logic inside the real-number model, with converter errors made around it

`timescale 1ns / 1ps

module comtaf_logic_tb;

    localparam real PERIOD       = 8.0;
    localparam real SAMPLE_DELAY = 0.4;
    localparam real LATCH_DELAY  = 0.3;
    localparam real REFERENCE    = 0.175;
    localparam int  NEVER        = -1;

    // Calibration as specified, at the converter's input
    localparam real OFFSET_LIMIT_MV = 6.0;
    localparam real TOP_LIMIT_MV    = 12.5;

    // Timeline of the logic, in falling edges after the release of rst_n
    localparam int DONE_EDGE            = 94;
    localparam int REFERENCE_ON_EDGE    = 28;
    localparam int REFERENCE_OFF_EDGE   = 74;
    localparam int DONE_EDGE_NO_GAIN    = 64;
    localparam int REFERENCE_OFF_NO_GAIN = 44;

    // Tail bias kick, in tail codes 12 ns after a tail bit turns on, and its decay in ns
    localparam real TAIL_KICK_CODES = 3.0;
    localparam real TAIL_KICK_TAU   = 4.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    real         vin = 0.0;
    logic [3:0]  code;
    logic [14:0] therm;
    logic [5:0]  offset_trim;
    logic [4:0]  tail_trim;
    logic        cal_short;
    logic        cal_ref;
    logic        cal_done;
    logic        cal_error;

    real         noise_scale = 0.0;
    int unsigned noise_seed = 1;
    real         overdrive_scale = 1.0;
    real         pair_offset = 0.0;
    logic [14:0] therm_flip = '0;

    // The parameter file comes from +parameters=FILE
    comtaf_adc_model #(
        .SAMPLE_DELAY(SAMPLE_DELAY),
        .LATCH_DELAY(LATCH_DELAY)
    ) model (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Converter errors and input, one set a case
    real gain_scale      = 1.0;
    real user_input      = 0.0;
    real noise_mv        = 0.0;
    int  reference_delay = 0;
    bit  random_input    = 1'b0;
    bit  bubbles         = 1'b0;
    bit  upsets          = 1'b0;
    int  upset_edge      = 0;

    int  errors = 0;
    int  case_number = 0;
    int unsigned state = 32'h2545f491;

    // xorshift32, so every simulator draws the same sequence
    function automatic int unsigned random();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    function automatic real uniform();
        return (random() % 1000000 + 0.5) / 1000000.0;
    endfunction

    // Model thresholds as the searches see them, with the centre state off
    function automatic real threshold(input int k, input int offset, input int tail, input real scale,
                                      input real shift);
        return model.threshold_at(k, offset, tail, 0, scale, shift);
    endfunction

    function automatic real held_short();
        return model.hold_short;
    endfunction

    function automatic real held_reference();
        return model.hold_gain * REFERENCE + model.hold_zero;
    endfunction

    // Overdrive between tail codes, for the kick
    function automatic real overdrive_at(input real tail, input int centre);
        int  low;
        real fraction;
        low = int'($floor(tail));
        if (low >= 31) return model.overdrive(31, centre);
        fraction = tail - low;
        return model.overdrive(low, centre)
             + fraction * (model.overdrive(low + 1, centre) - model.overdrive(low, centre));
    endfunction

    // Edge count from the release of rst_n
    int  edge_count = 0;
    int  done_edge = 0;
    int  reference_on_edge = 0;
    int  reference_off_edge = 0;
    int  offset_first = 0;

    always @(negedge clk) begin
        if (rst_n) edge_count <= edge_count + 1;
    end

    always @(posedge cal_done) begin
        #0.1;
        done_edge = edge_count;
    end

    always @(posedge cal_ref) begin
        #0.1;
        offset_first = offset_trim;
        reference_on_edge = edge_count;
    end

    always @(negedge cal_ref) begin
        #0.1;
        reference_off_edge = edge_count;
    end

    realtime reference_time = 0;
    bit      reference_due = 1'b0;

    always @(posedge cal_ref) begin
        reference_due = reference_delay != NEVER;
        reference_time = $realtime + reference_delay * PERIOD;
    end

    always @(negedge cal_ref) reference_due = 1'b0;

    // Converter input: the reference once it has arrived, else the user's
    // input. It is set just after each falling edge, where the reference
    // arrives, and just after each sample, where a random input moves on.
    real random_level = 0.0;

    function automatic void drive_input();
        if (reference_due && $realtime >= reference_time)
            vin = REFERENCE;
        else if (random_input)
            vin = random_level;
        else
            vin = user_input;
    endfunction

    always @(negedge clk) begin
        #0.01;
        drive_input();
    end

    // The reference may arrive up to 11 cycles after cal_ref rises, because
    // the check reads the samples taken 12 to 14 cycles after it and the
    // first sample after the reference arrives is not clean.
    //
    // The model's thresholds settle far within a cycle, so the bench makes
    // the hazards that the logic's timing avoids. A sample taken less than a
    // cycle after its trims, switches or reference moved gets every decision
    // inverted, so a decision taken from it is wrong. Note that the model's
    // track-and-hold can itself hold only part of an input step (at tt about
    // two thirds of it, 0.39 ns after the step), and the inversion then
    // makes a decision right when the step crosses the threshold. A case
    // that needs a wrong decision at an input step therefore keeps the input
    // before the step on the same side of the threshold as the input after
    // it. When a tail bit turns on, the overdrive scale makes the comparators
    // see a tail code lower by TAIL_KICK_CODES at 12 ns after the write,
    // decaying with TAIL_KICK_TAU. That is 0.41 codes at the strobe 20 ns
    // after the write and 0.055 codes at 28 ns.
    //
    // With upsets set, clean samples also get upsets on bits 7 and 14, never
    // two within three samples and never during the reference check. Each
    // trial is decided by one sample, so an upset on that sample costs the
    // trial. With upset_edge set, the one decision taken at that edge is
    // inverted. Inversions, upsets and bubbles reach the logic through the
    // model's therm_flip mask.
    int          sample_index = 0;
    int          since_upset = 0;
    logic [13:0] conditions_before = '0;
    logic [4:0]  tail_before = '0;
    realtime     kick_time = -1000.0;
    logic [14:0] expected_therm [0:1023];

    always @(negedge clk) begin
        realtime     edge_time;
        real         kick;
        real         tail_seen;
        bit          clean;
        bit          reference_up;
        logic [13:0] conditions;
        logic [14:0] flip;
        int          index;
        int          bubble;

        // Just after the model's sample
        edge_time = $realtime;
        #(SAMPLE_DELAY + 0.05);
        index = sample_index;
        sample_index = sample_index + 1;

        reference_up = reference_due && edge_time + SAMPLE_DELAY >= reference_time;
        conditions = {offset_trim, tail_trim, cal_short, cal_ref, reference_up};
        clean = conditions == conditions_before;
        conditions_before = conditions;

        // Tail kick at this sample's strobe, half a period after the edge
        if ((tail_trim & ~tail_before) != 0) kick_time = edge_time;
        tail_before = tail_trim;
        kick = TAIL_KICK_CODES * $exp((12.0 - (edge_time + PERIOD / 2 - kick_time)) / TAIL_KICK_TAU);
        if (kick < 1.0e-6) begin
            overdrive_scale = gain_scale;
        end else begin
            tail_seen = tail_trim - kick;
            if (tail_seen < 0.0) tail_seen = 0.0;
            overdrive_scale = gain_scale * overdrive_at(tail_seen, cal_done)
                            / model.overdrive(tail_trim, cal_done);
        end

        flip = '0;
        since_upset++;
        if (!clean) begin
            flip = '1;
        end else if (upsets && since_upset > 2 && random() % 3 == 0 && !(cal_ref && tail_trim == 0)) begin
            flip[7] = 1'b1;
            flip[14] = 1'b1;
            since_upset = 0;
        end
        // The decision at edge n reads the sample taken after edge n-2
        if (upset_edge != 0 && edge_count + 2 == upset_edge) begin
            flip[7] = !flip[7];
            flip[14] = !flip[14];
        end
        if (bubbles && random() % 4 == 0) begin
            bubble = random() % 15;
            flip[bubble] = !flip[bubble];
        end
        therm_flip = flip;

        if (random_input) random_level = 0.440 * uniform() - 0.220;
        drive_input();

        @(posedge clk);
        #(LATCH_DELAY + 0.05);
        expected_therm[index % 1024] = therm;
    end

    // Encoder: the sample taken after falling edge n shows on code after edge n+2
    bit check_code = 1'b0;
    int code_checks = 0;

    always @(negedge clk) begin
        int index;
        #(SAMPLE_DELAY / 2);
        index = sample_index - 2;
        if (check_code && index >= 0) begin
            code_checks++;
            if (code !== 4'($countones(expected_therm[index % 1024]))) begin
                $display("FAIL encoder: code %0d, expected %0d from therm %b", code,
                         $countones(expected_therm[index % 1024]), expected_therm[index % 1024]);
                errors++;
            end
        end
    end

    // Runs of a listed sweep are cases that the design is known to miss at
    // times. They still run and print, and each failing run counts in
    // logic_bench_listed_misses rather than in the failures.
    int misses = 0;
    int case_errors = 0;
    bit case_listed = 1'b0;
    bit sweep_listed = 1'b0;

    task automatic fail(input string message);
        if (case_listed) begin
            $display("MISS %s", message);
            case_errors++;
        end else begin
            $display("FAIL %s", message);
            errors++;
        end
    endtask

    task automatic run_reset();
        rst_n = 1'b0;
        @(negedge clk);
        @(negedge clk);
        if (offset_trim !== 6'd32 || tail_trim !== 5'd16 || cal_short !== 1'b1
            || cal_ref !== 1'b0 || cal_done !== 1'b0 || cal_error !== 1'b0)
            fail("reset values");
        @(posedge clk);
        #1;
        edge_count = 0;
        done_edge = 0;
        reference_on_edge = 0;
        reference_off_edge = 0;
        rst_n = 1'b1;
    endtask

    task automatic wait_done(input int limit);
        int start;
        start = edge_count;
        while (!cal_done && edge_count < start + limit) @(negedge clk);
        #1;
    endtask

    // Codes a noiseless successive-approximation search finds. A trial bit
    // stays while the midscale threshold is at or above the shorted input,
    // or while the top threshold is below the reference.
    function automatic int offset_target(input int tail, input int low, input int bits, input real scale,
                                         input real shift);
        int found;
        found = 0;
        for (int n = bits - 1; n >= 0; n--)
            if (threshold(7, low + found + (1 << n), tail, scale, shift) >= held_short())
                found += 1 << n;
        return low + found;
    endfunction

    // A gain decision is strobed 28 ns after its trial was written, so it
    // still sees 0.055 codes of the kick
    function automatic int tail_target(input int offset, input real scale, input real shift);
        real kick;
        real tail_seen;
        real scale_seen;
        int  found;
        int  trial;
        kick = TAIL_KICK_CODES * $exp((12.0 - (3 * PERIOD + PERIOD / 2)) / TAIL_KICK_TAU);
        found = 0;
        for (int n = 4; n >= 0; n--) begin
            trial = found + (1 << n);
            tail_seen = trial - kick;
            scale_seen = scale * overdrive_at(tail_seen, 0) / model.overdrive(trial, 0);
            if (threshold(14, offset, trial, scale_seen, shift) < held_reference()) found = trial;
        end
        return found;
    endfunction

    // Gain scale that puts the top threshold on the reference at tail code
    // tail, after the offset search at that scale
    function automatic real gain_at(input int tail, input real shift);
        real scale;
        real overdrive_part;
        real rest;
        int  offset;
        scale = 1.0;
        for (int pass = 0; pass < 3; pass++) begin
            offset = offset_target(16, 0, 6, scale, shift);
            rest = threshold(14, offset, tail, 0.0, shift);
            overdrive_part = threshold(14, offset, tail, 1.0, shift) - rest;
            scale = (held_reference() - rest) / overdrive_part;
        end
        return scale;
    endfunction

    // Pair offset that leaves the midscale threshold 8 mV beyond the offset DAC's reach
    function automatic real offset_beyond(input int offset, input real direction);
        return held_short() - threshold(7, offset, 16, 1.0, 0.0) + direction * 0.008;
    endfunction

    // Pair offset that leaves the top threshold at tail code 0 8 mV below the reference
    function automatic real top_below_reference(input int offset, input real scale);
        return held_reference() - threshold(14, offset, 0, scale, 0.0) - 0.008;
    endfunction

    // Offset codes 31 and 32 both leave the offset DAC at zero
    function automatic bit within_one_level(input int code, input int target);
        int level, target_level;
        level = code > 31 ? code - 1 : code;
        target_level = target > 31 ? target - 1 : target;
        return level <= target_level + 1 && level + 1 >= target_level;
    endfunction

    // Middle and top transitions at the converter's input, in the centre
    // state, where the converter runs after calibration
    function automatic real offset_mv();
        return 1.0e3 * (model.threshold_at(7, offset_trim, tail_trim, 1, gain_scale, pair_offset)
                        - model.hold_zero) / model.hold_gain;
    endfunction

    function automatic real top_error_mv();
        return 1.0e3 * ((model.threshold_at(14, offset_trim, tail_trim, 1, gain_scale, pair_offset)
                         - model.hold_zero) / model.hold_gain - REFERENCE);
    endfunction

    // Every case runs in one process, so Verilator expands the case body once
    string case_name;
    real   case_offset_mv;
    real   case_scale;
    int    case_delay;
    real   case_user_mv;
    bit    case_reference;
    bit    case_error;
    bit    case_request = 1'b0;

    // Cases judged only by their outcome, and what they end with
    bit    outcome_only = 1'b0;
    bit    quiet = 1'b0;
    int    silent_runs = 0;
    int    error_runs = 0;
    int    end_first, end_offset, end_tail;
    bit    end_error;

    task automatic run_case(
        input string name,
        input real   offset_mv,
        input real   scale,
        input int    delay,
        input real   user_mv,
        input bit    expect_reference,
        input bit    expect_error
    );
        case_name = name;
        case_offset_mv = offset_mv;
        case_scale = scale;
        case_delay = delay;
        case_user_mv = user_mv;
        case_reference = expect_reference;
        case_error = expect_error;
        case_request = 1'b1;
        wait (!case_request);
    endtask

    always begin
        int  window_low, want_first, want_offset, want_tail, want_done, want_off;
        real offset_end, top_end;
        bit  in_specification;
        bit  reference_passed;

        wait (case_request);

        // Each case draws from its own seed, so adding a case moves no other
        case_number++;
        state = 32'h2545f491 ^ (case_number * 32'h9e3779b9);
        noise_seed = case_number;
        case_listed = sweep_listed;
        case_errors = 0;
        pair_offset = case_offset_mv * 1.0e-3;
        gain_scale = case_scale;
        reference_delay = case_delay;
        user_input = case_user_mv * 1.0e-3;
        noise_scale = noise_mv * 1.0e-3 / model.noise(7);
        run_reset();
        wait_done(120);

        // A run judged by its outcome may also fail the reference check
        reference_passed = case_reference;
        if (outcome_only && cal_error && done_edge == DONE_EDGE_NO_GAIN) reference_passed = 1'b0;
        want_done = reference_passed ? DONE_EDGE : DONE_EDGE_NO_GAIN;
        want_off = reference_passed ? REFERENCE_OFF_EDGE : REFERENCE_OFF_NO_GAIN;
        if (!cal_done) fail({case_name, ": cal_done never rose"});
        else if (done_edge != want_done)
            fail($sformatf("%s: cal_done at edge %0d, expected %0d", case_name, done_edge, want_done));
        if (reference_on_edge != REFERENCE_ON_EDGE || reference_off_edge != want_off)
            fail($sformatf("%s: cal_ref high from edge %0d to %0d, expected %0d to %0d", case_name,
                           reference_on_edge, reference_off_edge, REFERENCE_ON_EDGE, want_off));
        if (!outcome_only && cal_error !== case_error)
            fail($sformatf("%s: cal_error %b, expected %b", case_name, cal_error, case_error));
        if (cal_short !== 1'b0 || cal_ref !== 1'b0)
            fail({case_name, ": cal_short or cal_ref still high after cal_done"});

        want_first = offset_target(16, 0, 6, gain_scale, pair_offset);
        want_tail = reference_passed ? tail_target(offset_first, gain_scale, pair_offset) : 16;
        window_low = offset_first < 4 ? 0 : offset_first > 60 ? 56 : offset_first - 4;
        want_offset = offset_target(want_tail, window_low, 3, gain_scale, pair_offset);
        if (!outcome_only && noise_mv == 0.0) begin
            if (offset_first != want_first)
                fail($sformatf("%s: first offset %0d, expected %0d", case_name, offset_first, want_first));
            if (tail_trim != want_tail || offset_trim != want_offset)
                fail($sformatf("%s: trims %0d/%0d, expected %0d/%0d", case_name,
                               offset_trim, tail_trim, want_offset, want_tail));
        end
        if (!outcome_only && noise_mv > 0.0) begin
            if (!within_one_level(offset_first, want_first))
                fail($sformatf("%s: first offset %0d, expected within one of %0d", case_name, offset_first,
                               want_first));
            if (tail_trim > want_tail + 1 || tail_trim + 1 < want_tail
                || !within_one_level(offset_trim, want_offset))
                fail($sformatf("%s: trims %0d/%0d, expected within one of %0d/%0d", case_name,
                               offset_trim, tail_trim, want_offset, want_tail));
        end

        // Trims and flags hold
        begin
            logic [5:0] offset_held;
            logic [4:0] tail_held;
            logic       error_held;
            offset_held = offset_trim;
            tail_held = tail_trim;
            error_held = cal_error;
            repeat (20) @(negedge clk);
            #1;
            if (offset_trim != offset_held || tail_trim != tail_held || !cal_done || cal_error !== error_held)
                fail({case_name, ": outputs moved after cal_done"});
        end

        // Outcome: within specification, or cal_error
        offset_end = offset_mv();
        top_end = top_error_mv();
        in_specification = offset_end <= OFFSET_LIMIT_MV && offset_end >= -OFFSET_LIMIT_MV
                        && top_end <= TOP_LIMIT_MV && top_end >= -TOP_LIMIT_MV;
        if (cal_error) error_runs++;
        if (!in_specification && !cal_error) begin
            silent_runs++;
            fail($sformatf("%s: silently out of specification, offset %.2f mV, T14 %.2f mV", case_name,
                           offset_end, top_end + REFERENCE * 1.0e3));
        end

        if (!quiet)
            $display("%-27s offset %2d -> %2d  tail %2d  offset %6.2f mV  T14 %6.2f mV  done %0d  error %b",
                     case_name, offset_first, offset_trim, tail_trim, offset_end, top_end + REFERENCE * 1.0e3,
                     done_edge, cal_error);

        end_first = offset_first;
        end_offset = offset_trim;
        end_tail = tail_trim;
        end_error = cal_error;
        if (case_listed && case_errors != 0) misses++;
        case_listed = 1'b0;
        case_request = 1'b0;
    end

    // One decision inverted. The inverted trial changes its search's result,
    // so the case must end elsewhere than the clean run or with cal_error,
    // which shows that the decision was hit.
    int clean_first, clean_offset, clean_tail;

    task automatic run_upset(input string name, input real offset_mv, input real scale, input int edge_number,
                             input bit expect_reference);
        outcome_only = 1'b1;
        upset_edge = edge_number;
        run_case(name, offset_mv, scale, 0, 0.0, expect_reference, 1'b0);
        upset_edge = 0;
        outcome_only = 1'b0;
        if (!end_error && end_first == clean_first && end_offset == clean_offset && end_tail == clean_tail)
            fail($sformatf("%s: the decision at edge %0d changed nothing", name, edge_number));
    endtask

    // Every trial of every search and check, at the decision edges of the logic's timeline
    task automatic run_upsets(input string prefix, input real offset_mv, input real scale);
        for (int k = 0; k < 6; k++)
            run_upset($sformatf("%soffset_%0d", prefix, k + 1), offset_mv, scale, 8 + 4 * k, 1'b1);
        for (int k = 0; k < 3; k++)
            run_upset($sformatf("%sreference_%0d", prefix, k + 1), offset_mv, scale, 42 + k, 1'b0);
        for (int k = 0; k < 5; k++)
            run_upset($sformatf("%sgain_%0d", prefix, k + 1), offset_mv, scale, 49 + 5 * k, 1'b1);
        run_upset({prefix, "tail_check"}, offset_mv, scale, REFERENCE_OFF_EDGE, 1'b1);
        for (int k = 0; k < 3; k++)
            run_upset($sformatf("%stouch_up_%0d", prefix, k + 1), offset_mv, scale, 82 + 4 * k, 1'b1);
        run_upset({prefix, "offset_check"}, offset_mv, scale, DONE_EDGE, 1'b1);
    endtask

    initial begin
        int  sweep_misses;
        int  sweep_errors;
        int  sweep_silent;
        int  sweep_runs;
        real gain_low_rail;
        real gain_above_range;
        real gain_high_rail;
        real offset_high_rail;
        real offset_low_rail;

        // The model reads its file at time zero
        #1;
        if (model.noise(7) <= 0.0) $fatal(1, "comtaf_logic_tb: the model gives comparator 7 no noise");

        // Rails from the model: the gain at which the search ends between tail
        // codes 0 and 1, 15 % beyond the gain at which tail 0 still reaches
        // the reference, 30 % below the gain at tail 31, and pair offsets
        // beyond the offset DAC's ends
        gain_low_rail = $sqrt(gain_at(0, 0.0) * gain_at(1, 0.0));
        gain_above_range = 1.15 * gain_at(0, 0.0);
        gain_high_rail = 0.70 * gain_at(31, 0.0);
        offset_high_rail = 1.0e3 * offset_beyond(63, 1.0);
        offset_low_rail = 1.0e3 * offset_beyond(0, -1.0);

        // The low offset codes can lift the top threshold several times as far
        // as the midscale one (at tt, code 0 lifts T14 by 187 mV and T7 by
        // 60 mV at tail code 0). We go deeper when needed, so the reference
        // check still passes at code 0 and the rest of the calibration runs.
        if (top_below_reference(0, 1.0) < offset_low_rail * 1.0e-3)
            offset_low_rail = 1.0e3 * top_below_reference(0, 1.0);
        $display("rails: gain %.3f, %.3f and %.3f, pair offset %.1f and %.1f mV", gain_low_rail,
                 gain_above_range, gain_high_rail, offset_high_rail, offset_low_rail);

        // Normal calibrations
        run_case("nominal", 0.0, 1.00, 0, 0.0, 1'b1, 1'b0);
        clean_first = end_first;
        clean_offset = end_offset;
        clean_tail = end_tail;
        run_case("offset_gain_high", 10.0, 1.20, 0, 0.0, 1'b1, 1'b0);
        run_case("offset_gain_low", -15.0, 0.85, 0, 0.0, 1'b1, 1'b0);
        run_case("offset_moves", 20.0, 0.90, 0, 0.0, 1'b1, 1'b0);

        // Late and missing reference, with the user input elsewhere
        run_case("reference_4_late", 5.0, 1.10, 4, -200.0, 1'b1, 1'b0);
        run_case("reference_8_late", 5.0, 1.10, 8, 0.0, 1'b1, 1'b0);
        run_case("reference_11_late", 5.0, 1.10, 11, -200.0, 1'b1, 1'b0);

        // The reference arrives on the first sample that the check reads. The
        // input before it lies above the reference, so even a partly tracked
        // sample lies above the top threshold and its inversion fails the check.
        run_case("reference_12_late", 5.0, 1.10, 12, 200.0, 1'b0, 1'b1);

        run_case("full_scale_before_reference", 5.0, 0.86, 11, 200.0, 1'b1, 1'b0);
        run_case("reference_13_late", 5.0, 1.10, 13, -200.0, 1'b0, 1'b1);
        run_case("reference_missing", 5.0, 1.10, NEVER, 0.0, 1'b0, 1'b1);

        // Railed searches
        run_case("offset_railed_high", offset_high_rail, 1.00, 0, 0.0, 1'b1, 1'b1);
        run_case("offset_railed_low", offset_low_rail, 1.00, 0, 0.0, 1'b1, 1'b1);
        run_case("gain_railed_low", 0.0, gain_low_rail, 0, 0.0, 1'b1, 1'b1);

        // Bit 14 stays low even at tail code 0, so this reads as a missing reference
        run_case("gain_too_high", 0.0, gain_above_range, 0, 0.0, 1'b0, 1'b1);

        run_case("gain_railed_high", 0.0, gain_high_rail, 0, 0.0, 1'b1, 1'b1);

        // Comparator noise, scaled to 1 mV on comparator 7
        noise_mv = 1.0;
        run_case("noise_1mV", 3.0, 1.05, 0, 0.0, 1'b1, 1'b0);

        // Listed sweeps, judged by their outcome. With one decision a trial,
        // 1 mV of noise sometimes leaves a trim two codes out or fails a
        // check, and an upset on a decision sample costs its trial.
        sweep_listed = 1'b1;
        outcome_only = 1'b1;
        sweep_misses = misses;
        sweep_errors = error_runs;
        for (int run = 1; run <= 10; run++)
            run_case($sformatf("noise_1mV_sweep_%0d", run), 3.0, 1.05, 0, 0.0, 1'b1, 1'b0);
        $display("SWEEP noise_1mV_sweep: %0d of 10 runs missed, %0d ended with cal_error", misses - sweep_misses,
                 error_runs - sweep_errors);
        noise_mv = 0.0;

        upsets = 1'b1;
        sweep_misses = misses;
        sweep_errors = error_runs;
        for (int run = 1; run <= 10; run++)
            run_case($sformatf("comparator_upsets_%0d", run), 0.0, 1.00, 0, 0.0, 1'b1, 1'b0);
        $display("SWEEP comparator_upsets: %0d of 10 runs missed, %0d ended with cal_error", misses - sweep_misses,
                 error_runs - sweep_errors);
        upsets = 1'b0;
        outcome_only = 1'b0;
        sweep_listed = 1'b0;

        // Reset in the middle of a calibration
        pair_offset = 0.0;
        gain_scale = 1.0;
        reference_delay = 0;
        run_reset();
        repeat (45) @(negedge clk);
        #1;
        if (cal_ref !== 1'b1 || tail_trim == 5'd0)
            fail("the reset came outside the gain search");
        rst_n = 1'b0;
        #1;
        if (offset_trim !== 6'd32 || tail_trim !== 5'd16 || cal_short !== 1'b1 || cal_ref !== 1'b0)
            fail("asynchronous reset in the gain search");
        run_case("after_reset", 0.0, 1.00, 0, 0.0, 1'b1, 1'b0);

        // Comparator noise as measured, where the checks must pass. Without a
        // pair offset the touch-up ends next to the offset DAC's two zero codes.
        noise_mv = 1.0e3 * model.noise(7);
        for (int run = 1; run <= 10; run++)
            run_case($sformatf("noise_measured_%0d", run), 0.0, 1.00, 0, 0.0, 1'b1, 1'b0);
        for (int run = 11; run <= 20; run++)
            run_case($sformatf("noise_measured_%0d", run), 3.0, 1.05, 0, 0.0, 1'b1, 1'b0);
        noise_mv = 0.0;

        // One wrong decision at each trial, at the model's tt parameters
        sweep_silent = silent_runs;
        sweep_errors = error_runs;
        run_upsets("upset_", 0.0, 1.00);
        $display("UPSETS single_decisions: %0d of 19 ended silently out of specification, %0d with cal_error",
                 silent_runs - sweep_silent, error_runs - sweep_errors);

        // Listed: the same upsets across the trim ranges. The checks bracket
        // a result within two codes, so a wrong last trial can leave it one
        // code off. Near the ends of the ranges a code is a coarse step, and
        // one code off can lie just outside the specification.
        sweep_listed = 1'b1;
        quiet = 1'b1;
        sweep_misses = misses;
        sweep_errors = error_runs;
        sweep_runs = case_number;
        for (int i = 0; i < 6; i++) begin
            for (int j = 0; j < 5; j++) begin
                real   offset_mv;
                real   scale;
                string prefix;
                offset_mv = -24.0 + 12.0 * i;
                scale = 0.70 + 0.15 * j;
                // 0 mV at x1.00 is the set above
                if (i == 2 && j == 2) continue;
                prefix = $sformatf("range_%0dmV_x%.2f_", int'(offset_mv), scale);
                outcome_only = 1'b1;
                run_case({prefix, "clean"}, offset_mv, scale, 0, 0.0, 1'b1, 1'b0);
                outcome_only = 1'b0;
                clean_first = end_first;
                clean_offset = end_offset;
                clean_tail = end_tail;
                run_upsets(prefix, offset_mv, scale);
            end
        end
        $display("SWEEP single_upsets_across_range: %0d of %0d runs missed, %0d ended with cal_error",
                 misses - sweep_misses, case_number - sweep_runs, error_runs - sweep_errors);
        quiet = 1'b0;
        sweep_listed = 1'b0;

        // Encoder with random inputs and bubbles
        random_input = 1'b1;
        bubbles = 1'b1;
        check_code = 1'b1;
        repeat (400) @(negedge clk);
        check_code = 1'b0;

        if (code_checks < 300) fail($sformatf("encoder checked only %0d codes", code_checks));
        // The failure count is judged by make and by signoff, so failures end the
        // run normally. A crash or a missing figure then means the bench did not run.
        $display("logic_bench_failures = %0d", errors);
        $display("logic_bench_listed_misses = %0d", misses);
        $display("logic_bench_silent_runs = %0d", silent_runs);
        if (errors != 0) $display("FAIL comtaf_logic_tb: %0d failures", errors);
        else $display("PASS comtaf_logic_tb: %0d encoder checks", code_checks);
        $finish;
    end

endmodule
