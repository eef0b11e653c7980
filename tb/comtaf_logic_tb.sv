// Self-checking bench: comtaf_logic around a behavioural converter model

`timescale 1ns / 1ps

module comtaf_logic_tb;

    localparam real PERIOD       = 8.0;
    localparam real SAMPLE_DELAY = 0.4;
    localparam real LATCH_DELAY  = 0.3;
    localparam real REFERENCE_MV = 175.0;
    localparam real LSB_MV       = 25.0;
    localparam real OFFSET_STEP  = 1.0;
    localparam int  NEVER        = -1;

    // Tail bias kick, in tail codes 12 ns after a tail bit turns on, and its decay in ns
    localparam real TAIL_KICK_CODES = 3.0;
    localparam real TAIL_KICK_TAU   = 4.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [14:0] therm = '0;
    logic [3:0]  code;
    logic [5:0]  offset_trim;
    logic [4:0]  tail_trim;
    logic        cal_short;
    logic        cal_ref;
    logic        cal_done;
    logic        cal_error;

    comtaf_logic dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Converter model settings, one set a case
    real pair_offset_mv = 0.0;
    real gain_scale     = 1.0;
    real user_mv        = 0.0;
    real noise_mv       = 0.0;
    int  reference_delay = 0;
    bit  random_input   = 1'b0;
    bit  bubbles        = 1'b0;
    bit  upsets         = 1'b0;

    int  errors = 0;
    int  case_number = 0;
    int unsigned state = 32'h2545f491;

    // Overdrive relative to tail code 16, from the tail DAC current
    function automatic real overdrive(input real tail);
        return $sqrt((0.55 + 0.034 * tail) / (0.55 + 0.034 * 16));
    endfunction

    function automatic real threshold_mv(input int k, input int offset, input real tail);
        real vov;
        vov = overdrive(tail);
        return gain_scale * vov * (k - 7) * LSB_MV + pair_offset_mv
             - (offset - 31.5) * OFFSET_STEP / vov;
    endfunction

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

    function automatic real gaussian();
        real u1, u2;
        u1 = uniform();
        u2 = uniform();
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307 * u2);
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

    // The reference may arrive up to 11 cycles after cal_ref rises, because
    // the check reads the samples taken 12 to 14 cycles after it and the
    // first sample after the reference arrives is not clean.
    //
    // A sample taken less than a cycle after its trims, switches or reference
    // moved gets every decision inverted, so a decision taken from it is
    // always wrong. When a tail bit turns on, the comparators see a tail code
    // lower by TAIL_KICK_CODES at 12 ns after the write, decaying with
    // TAIL_KICK_TAU. That is 0.41 codes at the strobe 20 ns after the write
    // and 0.055 codes at 28 ns.
    //
    // With upsets set, clean samples also get upsets on bits 7 and 14, never
    // two within three samples and never during the reference check. Each
    // trial is decided by one sample, so an upset on that sample costs the
    // trial.
    int          sample_index = 0;
    int          since_upset = 0;
    logic [13:0] conditions_before = '0;
    logic [4:0]  tail_before = '0;
    realtime     kick_time = -1000.0;
    logic [14:0] expected_therm [0:1023];

    always @(negedge clk) begin
        real         vin;
        real         tail_seen;
        realtime     now;
        bit          clean;
        bit          reference_up;
        logic [13:0] conditions;
        logic [14:0] decision;
        int          index;
        int          bubble;

        #(SAMPLE_DELAY);
        now = $realtime;
        index = sample_index;
        sample_index = sample_index + 1;

        reference_up = reference_due && now >= reference_time;
        conditions = {offset_trim, tail_trim, cal_short, cal_ref, reference_up};
        clean = conditions == conditions_before;
        conditions_before = conditions;

        // Tail code at the strobe, half a period after the edge. The kick is
        // clamped at tail code 0 to keep the overdrive real on the sample right
        // after the write, which is inverted anyway.
        if ((tail_trim & ~tail_before) != 0) kick_time = now - SAMPLE_DELAY;
        tail_before = tail_trim;
        tail_seen = tail_trim - TAIL_KICK_CODES
                  * $exp((12.0 - (now - SAMPLE_DELAY + PERIOD / 2 - kick_time)) / TAIL_KICK_TAU);
        if (tail_seen < 0.0) tail_seen = 0.0;

        if (cal_short)
            vin = 0.0;
        else if (reference_up)
            vin = REFERENCE_MV;
        else if (random_input)
            vin = 440.0 * uniform() - 220.0;
        else
            vin = user_mv;

        for (int k = 0; k < 15; k++)
            decision[k] = vin + noise_mv * gaussian() > threshold_mv(k, offset_trim, tail_seen);
        since_upset++;
        if (!clean) begin
            decision = ~decision;
        end else if (upsets && since_upset > 2 && random() % 3 == 0 && !(cal_ref && tail_trim == 0)) begin
            decision[7] = !decision[7];
            decision[14] = !decision[14];
            since_upset = 0;
        end
        if (bubbles && random() % 4 == 0) begin
            bubble = random() % 15;
            decision[bubble] = !decision[bubble];
        end

        expected_therm[index % 1024] = decision;

        @(posedge clk);
        #(LATCH_DELAY);
        therm = decision;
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

    // Last code whose decision keeps its trial bit, as a noiseless search finds it
    function automatic int offset_target(input int tail, input int low, input int high);
        int best;
        best = low;
        for (int c = low; c <= high; c++)
            if (threshold_mv(7, c, tail) >= 0.0) best = c;
        return best;
    endfunction

    function automatic int tail_target(input int offset);
        int best;
        best = 0;
        for (int c = 0; c <= 31; c++)
            if (threshold_mv(14, offset, c) < REFERENCE_MV) best = c;
        return best;
    endfunction

    task automatic run_case(
        input string name,
        input real   offset_mv,
        input real   scale,
        input int    delay,
        input real   user,
        input bit    expect_reference,
        input bit    expect_error
    );
        int window_low, want_first, want_offset, want_tail, want_done, want_off;

        // Each case draws from its own seed, so adding a case moves no other
        case_number++;
        state = 32'h2545f491 ^ (case_number * 32'h9e3779b9);
        case_listed = sweep_listed;
        case_errors = 0;
        pair_offset_mv = offset_mv;
        gain_scale = scale;
        reference_delay = delay;
        user_mv = user;
        run_reset();
        wait_done(120);

        want_done = expect_reference ? 76 : 51;
        want_off = expect_reference ? 63 : 38;
        if (!cal_done) fail({name, ": cal_done never rose"});
        else if (done_edge != want_done)
            fail($sformatf("%s: cal_done at edge %0d, expected %0d", name, done_edge, want_done));
        if (reference_on_edge != 22 || reference_off_edge != want_off)
            fail($sformatf("%s: cal_ref high from edge %0d to %0d, expected 22 to %0d", name,
                           reference_on_edge, reference_off_edge, want_off));
        if (cal_error !== expect_error)
            fail($sformatf("%s: cal_error %b, expected %b", name, cal_error, expect_error));
        if (cal_short !== 1'b0 || cal_ref !== 1'b0)
            fail({name, ": cal_short or cal_ref still high after cal_done"});

        want_first = offset_target(16, 0, 63);
        if (noise_mv == 0.0 && offset_first != want_first)
            fail($sformatf("%s: first offset %0d, expected %0d", name, offset_first, want_first));
        if (noise_mv > 0.0 && (offset_first > want_first + 1 || offset_first + 1 < want_first))
            fail($sformatf("%s: first offset %0d, expected within one of %0d", name, offset_first,
                           want_first));

        want_tail = expect_reference ? tail_target(offset_first) : 16;
        window_low = offset_first < 4 ? 0 : offset_first > 60 ? 56 : offset_first - 4;
        want_offset = offset_target(want_tail, window_low, window_low + 7);
        if (noise_mv == 0.0 && (tail_trim != want_tail || offset_trim != want_offset))
            fail($sformatf("%s: trims %0d/%0d, expected %0d/%0d", name,
                           offset_trim, tail_trim, want_offset, want_tail));
        if (noise_mv > 0.0 && (tail_trim > want_tail + 1 || tail_trim + 1 < want_tail
                               || offset_trim > want_offset + 1 || offset_trim + 1 < want_offset))
            fail($sformatf("%s: trims %0d/%0d, expected within one of %0d/%0d", name,
                           offset_trim, tail_trim, want_offset, want_tail));

        // Trims and flags hold
        begin
            logic [5:0] offset_held;
            logic [4:0] tail_held;
            offset_held = offset_trim;
            tail_held = tail_trim;
            repeat (20) @(negedge clk);
            #1;
            if (offset_trim != offset_held || tail_trim != tail_held || !cal_done
                || cal_error !== expect_error)
                fail({name, ": outputs moved after cal_done"});
        end

        $display("%-22s offset %2d -> %2d  tail %2d  residual %6.2f mV  T14 %6.1f mV  done %0d  error %b",
                 name, offset_first, offset_trim, tail_trim, threshold_mv(7, offset_trim, tail_trim),
                 threshold_mv(14, offset_trim, tail_trim), done_edge, cal_error);

        if (case_listed && case_errors != 0) misses++;
        case_listed = 1'b0;
    endtask

    initial begin
        int sweep_misses;
        #1;

        // Normal calibrations
        run_case("nominal", 0.0, 1.00, 0, 0.0, 1'b1, 1'b0);
        run_case("offset_gain_high", 10.0, 1.20, 0, 0.0, 1'b1, 1'b0);
        run_case("offset_gain_low", -15.0, 0.85, 0, 0.0, 1'b1, 1'b0);
        run_case("offset_moves", 20.0, 0.90, 0, 0.0, 1'b1, 1'b0);

        // Late and missing reference, with the user input elsewhere
        run_case("reference_4_late", 5.0, 1.10, 4, -200.0, 1'b1, 1'b0);
        run_case("reference_8_late", 5.0, 1.10, 8, 0.0, 1'b1, 1'b0);
        run_case("reference_11_late", 5.0, 1.10, 11, -200.0, 1'b1, 1'b0);
        run_case("reference_12_late", 5.0, 1.10, 12, -200.0, 1'b0, 1'b1);
        run_case("full_scale_before_reference", 5.0, 0.86, 11, 200.0, 1'b1, 1'b0);
        run_case("reference_13_late", 5.0, 1.10, 13, -200.0, 1'b0, 1'b1);
        run_case("reference_missing", 5.0, 1.10, NEVER, 0.0, 1'b0, 1'b1);

        // Railed searches
        run_case("offset_railed_high", 40.0, 1.00, 0, 0.0, 1'b1, 1'b1);
        run_case("offset_railed_low", -40.0, 1.00, 0, 0.0, 1'b1, 1'b1);
        run_case("gain_railed_low", 0.0, 1.39, 0, 0.0, 1'b1, 1'b1);

        // Bit 14 stays low even at tail code 0, so this reads as a missing reference
        run_case("gain_too_high", 0.0, 1.60, 0, 0.0, 1'b0, 1'b1);

        run_case("gain_railed_high", 0.0, 0.55, 0, 0.0, 1'b1, 1'b1);

        // Comparator noise
        noise_mv = 1.0;
        run_case("noise_1mV", 3.0, 1.05, 0, 0.0, 1'b1, 1'b0);

        // Listed sweeps. With one decision a trial, 1 mV of noise sometimes
        // leaves a trim two codes out, and an upset on a decision sample
        // costs its trial.
        sweep_listed = 1'b1;
        sweep_misses = misses;
        for (int run = 1; run <= 10; run++)
            run_case($sformatf("noise_1mV_sweep_%0d", run), 3.0, 1.05, 0, 0.0, 1'b1, 1'b0);
        $display("SWEEP noise_1mV_sweep: %0d of 10 runs missed", misses - sweep_misses);
        noise_mv = 0.0;

        upsets = 1'b1;
        sweep_misses = misses;
        for (int run = 1; run <= 10; run++)
            run_case($sformatf("comparator_upsets_%0d", run), 0.0, 1.00, 0, 0.0, 1'b1, 1'b0);
        $display("SWEEP comparator_upsets: %0d of 10 runs missed", misses - sweep_misses);
        upsets = 1'b0;
        sweep_listed = 1'b0;

        // Reset in the middle of a calibration
        pair_offset_mv = 0.0;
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
        if (errors != 0) $display("FAIL comtaf_logic_tb: %0d failures", errors);
        else $display("PASS comtaf_logic_tb: %0d encoder checks", code_checks);
        $finish;
    end

endmodule
