// Model harness: calibration, then a sine or a list of DC levels, one code a sample

`timescale 1ns / 1ps

module comtaf_model_tb;

    localparam real SAMPLE_DELAY = 0.4;
    localparam real LATCH_DELAY  = 0.3;
    localparam real REFERENCE    = 0.175;
    localparam int  CAL_LIMIT    = 200;
    localparam int  LEAD_CYCLES  = 4;
    localparam int  STEPS        = 32;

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
    int unsigned seed = 1;

    comtaf_adc_model #(
        .SAMPLE_DELAY(SAMPLE_DELAY),
        .LATCH_DELAY(LATCH_DELAY)
    ) model (
        .clk,
        .rst_n,
        .vin,
        .code,
        .therm,
        .offset_trim,
        .tail_trim,
        .cal_short,
        .cal_ref,
        .cal_done,
        .cal_error,
        .noise_scale,
        .noise_seed(seed),
        .overdrive_scale(1.0),
        .pair_offset(0.0),
        .therm_flip(15'd0)
    );

    // Settings
    int    period_ps = 8000;
    real   period;
    int    noise_on = 0;
    string codes_file;
    string levels_file;
    bit    sine = 1'b0;
    int    sine_cycles;
    int    samples;
    real   amplitude;
    real   level [$];

    // Clock in whole ps, so falling edges stay exactly one period apart
    bit clock_on = 1'b0;

    initial begin
        wait (clock_on);
        forever begin
            #((period_ps - period_ps / 2) / 1000.0) clk = 1'b1;
            #((period_ps / 2) / 1000.0) clk = 1'b0;
        end
    end

    task automatic read_levels(input string file);
        int    fd;
        int    line_number;
        int    count;
        int    start;
        real   value;
        string line;
        string first;
        string word;

        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "comtaf_model_tb: cannot open levels file '%s'", file);
        line_number = 0;
        while ($fgets(line, fd) != 0) begin
            line_number++;
            count = 0;
            start = -1;
            for (int i = 0; i <= line.len(); i++) begin
                if (i == line.len() || model.is_blank(line[i])) begin
                    if (start >= 0) begin
                        word = line.substr(start, i - 1);
                        if (count == 0) first = word;
                        count++;
                        start = -1;
                    end
                end else if (start < 0) begin
                    start = i;
                end
            end
            if (count == 0 || first[0] == "#") continue;
            if (count != 1 || !model.is_number(word))
                $fatal(1, "comtaf_model_tb: %s line %0d cannot be parsed: %s", file, line_number, line);
            void'($sscanf(word, "%f", value));
            level.push_back(value);
        end
        $fclose(fd);
        if (level.size() == 0) $fatal(1, "comtaf_model_tb: %s holds no levels", file);
    endtask

    // Input: the reference while cal_ref asks for it, then the stimulus
    bit      stimulus_on = 1'b0;
    realtime start_time;

    always @(cal_ref) if (!stimulus_on) vin = cal_ref === 1'b1 ? REFERENCE : 0.0;

    initial begin
        real frequency;
        real step;

        wait (stimulus_on);
        if (sine) begin
            frequency = real'(sine_cycles) / samples / period;
            step = period / STEPS;
            forever begin
                vin = amplitude * $sin(6.283185307179586 * frequency * ($realtime - start_time));
                #(step);
            end
        end else begin
            // Each level is applied just after the sample before its own
            #(SAMPLE_DELAY + 0.1);
            foreach (level[n]) begin
                vin = level[n];
                @(negedge clk);
                #(SAMPLE_DELAY + 0.1);
            end
        end
    end

    initial begin
        int          fd;
        int          cycle;
        int          done_cycle;
        logic [14:0] word [4];

        void'($value$plusargs("period_ps=%d", period_ps));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("noise=%d", noise_on));
        if (period_ps < 2000) $fatal(1, "comtaf_model_tb: period_ps %0d is too short", period_ps);
        if (noise_on != 0 && noise_on != 1) $fatal(1, "comtaf_model_tb: +noise must be 0 or 1");
        period = period_ps / 1000.0;
        noise_scale = noise_on;

        if (!$value$plusargs("codes=%s", codes_file))
            $fatal(1, "comtaf_model_tb: no output file (+codes=FILE)");

        if ($value$plusargs("levels=%s", levels_file)) begin
            read_levels(levels_file);
            samples = level.size();
        end else if ($value$plusargs("sine_cycles=%d", sine_cycles)) begin
            sine = 1'b1;
            if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("amplitude=%f", amplitude))
                $fatal(1, "comtaf_model_tb: a sine needs +samples and +amplitude");
            if (samples < 2 || sine_cycles < 1)
                $fatal(1, "comtaf_model_tb: sine of %0d cycles in %0d samples", sine_cycles, samples);
        end else begin
            $fatal(1, "comtaf_model_tb: no stimulus (+sine_cycles with +samples and +amplitude, or +levels)");
        end

        fd = $fopen(codes_file, "w");
        if (fd == 0) $fatal(1, "comtaf_model_tb: cannot open '%s' for writing", codes_file);

        // Reset, released between edges
        clock_on = 1'b1;
        repeat (2) @(negedge clk);
        @(posedge clk);
        #1;
        rst_n = 1'b1;

        // Calibration, counting falling edges from the release
        cycle = 0;
        while (cal_done !== 1'b1) begin
            if (cycle == CAL_LIMIT)
                $fatal(1, "comtaf_model_tb: no cal_done within %0d cycles", CAL_LIMIT);
            @(negedge clk);
            #0.1;
            cycle++;
        end
        done_cycle = cycle;

        $display("cal_done_cycle = %0d", done_cycle);
        $display("offset_trim = %0d", offset_trim);
        $display("tail_trim = %0d", tail_trim);
        $display("cal_error = %0d", cal_error);

        // Sample n is taken just after falling edge n of the record and shows
        // on code two edges later
        repeat (LEAD_CYCLES - 1) @(negedge clk);
        start_time = $realtime + period;
        stimulus_on = 1'b1;
        @(negedge clk);

        for (int n = 0; n < samples + 2; n++) begin
            #0.1;
            if (n >= 2) $fdisplay(fd, "%0d %0d %b", n - 2, code, word[(n - 2) % 4]);
            if (n < samples) begin
                @(posedge clk);
                #(LATCH_DELAY + 0.1);
                word[n % 4] = therm;
            end
            @(negedge clk);
        end

        $fclose(fd);
        $display("samples = %0d", samples);
        $finish;
    end

endmodule
