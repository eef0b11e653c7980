// Comtaf real-number model.
//
// The track-and-hold, the preamplifier core and the comparators are written
// as their equations in the held domain, around the project's own
// comtaf_logic, so the model calibrates itself as the converter does. Every
// threshold comes from tables measured in block runs and read from a text
// file of `name i j k value` lines. After a trim change the thresholds move
// to their new values with the core's drain time constant.

`timescale 1ns / 1ps

module comtaf_adc_model #(
    parameter string PARAMETER_FILE = "",
    parameter real   SAMPLE_DELAY   = 0.4,
    parameter real   LATCH_DELAY    = 0.3
) (
    input  logic        clk,
    input  logic        rst_n,
    input  real         vin,
    output logic [3:0]  code,
    output logic [14:0] therm,
    output logic [5:0]  offset_trim,
    output logic [4:0]  tail_trim,
    output logic        cal_short,
    output logic        cal_ref,
    output logic        cal_done,
    output logic        cal_error,

    // Comparator noise as a multiple of the file's sigmas. The draw restarts
    // from noise_seed at every strobe while rst_n is low.
    input  real         noise_scale = 0.0,
    input  int unsigned noise_seed  = 1,

    // Bench-only errors for the logic bench. Their defaults leave the model
    // as measured, and product figures never set them.
    input  real         overdrive_scale = 1.0,
    input  real         pair_offset     = 0.0,
    input  logic [14:0] therm_flip      = '0
);

    localparam int COMPARATORS = 15;
    localparam int TAILS       = 32;
    localparam int OFFSETS     = 64;

    // Parameter table layout
    localparam int AT_OVERDRIVE    = 6;
    localparam int AT_TAP          = AT_OVERDRIVE + TAILS * 2;
    localparam int AT_SLOPE        = AT_TAP + COMPARATORS * TAILS * 2;
    localparam int AT_OFFSET_SHIFT = AT_SLOPE + COMPARATORS * TAILS * 2;
    localparam int AT_THRESHOLD    = AT_OFFSET_SHIFT + COMPARATORS * OFFSETS * 2;
    localparam int AT_NOISE        = AT_THRESHOLD + COMPARATORS;
    localparam int AT_CURVATURE    = AT_NOISE + COMPARATORS;
    localparam int ENTRIES         = AT_CURVATURE + COMPARATORS * TAILS * 2;

    comtaf_logic logic_block (
        .clk,
        .rst_n,
        .therm,
        .code,
        .offset_trim,
        .tail_trim,
        .cal_short,
        .cal_ref,
        .cal_done,
        .cal_error
    );

    real entry [ENTRIES];
    bit  given [ENTRIES];
    bit  loaded = 1'b0;

    real hold_gain, hold_zero, hold_short, memory;
    real track_tau_ns, drain_tau_ns;

    function automatic real overdrive(input int tail, input int centre);
        return entry[AT_OVERDRIVE + tail * 2 + centre];
    endfunction

    function automatic real tap(input int k, input int tail, input int centre);
        return entry[AT_TAP + (k * TAILS + tail) * 2 + centre];
    endfunction

    function automatic real slope(input int k, input int tail, input int centre);
        return entry[AT_SLOPE + (k * TAILS + tail) * 2 + centre];
    endfunction

    function automatic real curvature(input int k, input int tail, input int centre);
        return entry[AT_CURVATURE + (k * TAILS + tail) * 2 + centre];
    endfunction

    function automatic real offset_shift(input int k, input int offset, input int centre);
        return entry[AT_OFFSET_SHIFT + (k * OFFSETS + offset) * 2 + centre];
    endfunction

    function automatic real threshold(input int k);
        return entry[AT_THRESHOLD + k];
    endfunction

    function automatic real noise(input int k);
        return entry[AT_NOISE + k];
    endfunction

    // Held input that moves comparator k's differential by change from its
    // transition, on the parabola d = slope * u + curvature * u^2 / 2. Far
    // trials of the searches head for the parabola's top, where the root's
    // sensitivity grows without bound, and past it there is no root. We clamp
    // where the parabola's slope has fallen to half its value at the
    // transition, before the top, which keeps the root finite and keeps its
    // sign, all that such a trial needs.
    function automatic real input_change(input int k, input int tail, input int centre, input real change);
        real s, reach;
        s = slope(k, tail, centre);
        reach = s * s + 2.0 * curvature(k, tail, centre) * change;
        if (reach < 0.25 * s * s) reach = 0.25 * s * s;
        return 2.0 * change / (s + $sqrt(reach));
    endfunction

    // Threshold of comparator k in the held domain, with the bench-only
    // overdrive scale and pair offset given explicitly
    function automatic real threshold_at(input int k, input int offset, input int tail,
                                         input int centre, input real scale, input real shift);
        return scale * overdrive(tail, centre) * tap(k, tail, centre)
             + input_change(k, tail, centre, threshold(k) - offset_shift(k, offset, centre))
             + shift;
    endfunction

    function automatic real target(input int k, input int offset, input int tail, input int centre);
        return threshold_at(k, offset, tail, centre, overdrive_scale, pair_offset);
    endfunction

    // Parameter file reader
    function automatic string table_name(input int n);
        case (n)
            0:  return "hold_gain";
            1:  return "hold_zero";
            2:  return "hold_short";
            3:  return "track_tau";
            4:  return "memory";
            5:  return "drain_tau";
            6:  return "overdrive";
            7:  return "tap";
            8:  return "slope";
            9:  return "offset_shift";
            10: return "threshold";
            11: return "noise";
            default: return "curvature";
        endcase
    endfunction

    // Sizes of the three indexes and the first entry of a table, or known low for an unknown name
    task automatic table_shape(input string name, output bit known, output int size_i,
                               output int size_j, output int size_k, output int base);
        known = 1'b1;
        size_i = 1;
        size_j = 1;
        size_k = 1;
        base = 0;
        // An if chain, because Icarus matches string case items by their first bits
        if (name == "hold_gain") base = 0;
        else if (name == "hold_zero") base = 1;
        else if (name == "hold_short") base = 2;
        else if (name == "track_tau") base = 3;
        else if (name == "memory") base = 4;
        else if (name == "drain_tau") base = 5;
        else if (name == "overdrive") begin
            base = AT_OVERDRIVE;
            size_i = TAILS;
            size_j = 2;
        end else if (name == "tap") begin
            base = AT_TAP;
            size_i = COMPARATORS;
            size_j = TAILS;
            size_k = 2;
        end else if (name == "slope") begin
            base = AT_SLOPE;
            size_i = COMPARATORS;
            size_j = TAILS;
            size_k = 2;
        end else if (name == "offset_shift") begin
            base = AT_OFFSET_SHIFT;
            size_i = COMPARATORS;
            size_j = OFFSETS;
            size_k = 2;
        end else if (name == "threshold") begin
            base = AT_THRESHOLD;
            size_i = COMPARATORS;
        end else if (name == "noise") begin
            base = AT_NOISE;
            size_i = COMPARATORS;
        end else if (name == "curvature") begin
            base = AT_CURVATURE;
            size_i = COMPARATORS;
            size_j = TAILS;
            size_k = 2;
        end else begin
            known = 1'b0;
        end
    endtask

    function automatic int table_of(input int at);
        if (at < AT_OVERDRIVE) return at;
        if (at < AT_TAP) return 6;
        if (at < AT_SLOPE) return 7;
        if (at < AT_OFFSET_SHIFT) return 8;
        if (at < AT_THRESHOLD) return 9;
        if (at < AT_NOISE) return 10;
        if (at < AT_CURVATURE) return 11;
        return 12;
    endfunction

    // Name and indexes of an entry, for messages
    task automatic entry_name(input int at, output string text);
        bit known;
        int size [3];
        int base;
        int offset;
        table_shape(table_name(table_of(at)), known, size[0], size[1], size[2], base);
        offset = at - base;
        text = $sformatf("%s %0d %0d %0d", table_name(table_of(at)), offset / (size[1] * size[2]),
                         offset / size[2] % size[1], offset % size[2]);
    endtask

    function automatic bit is_digit(input byte c);
        return c >= "0" && c <= "9";
    endfunction

    function automatic bit is_index(input string word);
        if (word.len() == 0 || word.len() > 6) return 1'b0;
        for (int i = 0; i < word.len(); i++)
            if (!is_digit(word[i])) return 1'b0;
        return 1'b1;
    endfunction

    // Decimal number: sign, digits with at most one point, optional exponent
    function automatic bit is_number(input string word);
        int i;
        int digits;
        int exponent_digits;
        i = 0;
        digits = 0;
        exponent_digits = 0;
        if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
        while (i < word.len() && is_digit(word[i])) begin
            i++;
            digits++;
        end
        if (i < word.len() && word[i] == ".") begin
            i++;
            while (i < word.len() && is_digit(word[i])) begin
                i++;
                digits++;
            end
        end
        if (digits == 0) return 1'b0;
        if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
            i++;
            if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
            while (i < word.len() && is_digit(word[i])) begin
                i++;
                exponent_digits++;
            end
            if (exponent_digits == 0) return 1'b0;
        end
        return i == word.len();
    endfunction

    // Space, tab, line feed and carriage return, as codes because Icarus reads "\r" as "r"
    function automatic bit is_blank(input byte c);
        return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;
    endfunction

    task automatic load(input string file);
        int    fd;
        int    line_number;
        int    count;
        int    index [3];
        int    size [3];
        int    base;
        int    at;
        int    start;
        bit    known;
        real   value;
        string line;
        string text;
        string word [6];

        fd = $fopen(file, "r");
        if (fd == 0) $fatal(1, "comtaf_adc_model: cannot open parameter file '%s'", file);
        for (int n = 0; n < ENTRIES; n++) given[n] = 1'b0;

        line_number = 0;
        while ($fgets(line, fd) != 0) begin
            line_number++;

            // Split on blanks
            count = 0;
            start = -1;
            for (int i = 0; i <= line.len(); i++) begin
                if (i == line.len() || is_blank(line[i])) begin
                    if (start >= 0) begin
                        if (count < 6) word[count] = line.substr(start, i - 1);
                        count++;
                        start = -1;
                    end
                end else if (start < 0) begin
                    start = i;
                end
            end

            if (count == 0 || word[0][0] == "#") continue;
            if (count != 5 || !is_index(word[1]) || !is_index(word[2]) || !is_index(word[3])
                || !is_number(word[4]))
                $fatal(1, "comtaf_adc_model: %s line %0d cannot be parsed: %s", file, line_number, line);
            table_shape(word[0], known, size[0], size[1], size[2], base);
            if (!known)
                $fatal(1, "comtaf_adc_model: %s line %0d names no parameter: %s", file, line_number, line);

            for (int n = 0; n < 3; n++) begin
                text = word[n + 1];
                void'($sscanf(text, "%d", index[n]));
                if (index[n] >= size[n])
                    $fatal(1, "comtaf_adc_model: %s line %0d has an index out of range: %s", file,
                           line_number, line);
            end
            text = word[4];
            void'($sscanf(text, "%f", value));

            at = base + (index[0] * size[1] + index[1]) * size[2] + index[2];
            if (given[at])
                $fatal(1, "comtaf_adc_model: %s line %0d repeats %s %0d %0d %0d", file, line_number,
                       word[0], index[0], index[1], index[2]);
            entry[at] = value;
            given[at] = 1'b1;
        end
        $fclose(fd);

        // Every index of every table, in one flat loop that Verilator does not unroll
        for (int n = 0; n < ENTRIES; n++) begin
            if (!given[n]) begin
                entry_name(n, text);
                $fatal(1, "comtaf_adc_model: %s gives no %s", file, text);
            end
        end

        hold_gain    = entry[0];
        hold_zero    = entry[1];
        hold_short   = entry[2];
        track_tau_ns = entry[3] * 1.0e9;
        memory       = entry[4];
        drain_tau_ns = entry[5] * 1.0e9;

        if (track_tau_ns <= 0.0 || drain_tau_ns <= 0.0)
            $fatal(1, "comtaf_adc_model: %s: track_tau and drain_tau must be positive", file);
        for (int n = AT_SLOPE; n < AT_OFFSET_SHIFT; n++)
            if (entry[n] == 0.0) $fatal(1, "comtaf_adc_model: %s: a slope is zero", file);
    endtask

    initial therm = '0;

    initial begin
        string file;
        file = PARAMETER_FILE;
        void'($value$plusargs("parameters=%s", file));
        if (file == "") $fatal(1, "comtaf_adc_model: no parameter file (+parameters=FILE)");
        load(file);
        loaded = 1'b1;
        retarget();
    end

    // Drift records: a second file, given by +parameters_after=FILE, replaces
    // every table when calibration ends, as if the converter's temperature or
    // supply moved after it had calibrated
    initial begin
        string later;
        if ($value$plusargs("parameters_after=%s", later)) begin
            @(posedge cal_done);
            load(later);
            retarget();
        end
    end

    // Track-and-hold. The tracked input is piecewise constant between events,
    // so one exponential step per event is exact for any spacing.
    real     tracked       = 0.0;
    real     track_input   = 0.0;
    realtime track_time    = 0.0;
    bit      tracking      = 1'b1;
    real     held          = 0.0;
    real     held_previous = 0.0;

    function automatic void track_until(input realtime now);
        if (tracking && loaded)
            tracked += (track_input - tracked) * (1.0 - $exp(-(now - track_time) / track_tau_ns));
        track_time = now;
    endfunction

    always @(vin or cal_short) begin
        track_until($realtime);
        track_input = cal_short === 1'b1 ? 0.0 : vin;
    end

    always @(negedge clk) begin
        #(SAMPLE_DELAY);
        track_until($realtime);
        tracking = 1'b0;
        held_previous = held;
        held = cal_short === 1'b1 ? hold_short : hold_gain * tracked + hold_zero;
    end

    // Trims forced once calibration ends (+offset_after=N, +tail_after=N), as
    // if the DACs were driven from outside, to compare the model at another
    // calibration's codes
    int offset_forced = -1;
    int tail_forced   = -1;

    initial begin
        void'($value$plusargs("offset_after=%d", offset_forced));
        void'($value$plusargs("tail_after=%d", tail_forced));
        if (offset_forced >= OFFSETS || tail_forced >= TAILS)
            $fatal(1, "comtaf_adc_model: forced trims %0d and %0d are out of range", offset_forced, tail_forced);
    end

    function automatic int offset_code();
        return cal_done === 1'b1 && offset_forced >= 0 ? offset_forced : int'(offset_trim);
    endfunction

    function automatic int tail_code();
        return cal_done === 1'b1 && tail_forced >= 0 ? tail_forced : int'(tail_trim);
    endfunction

    // Drain settling: each change of the trims or of the centre state leaves
    // a residue on every threshold that decays with drain_tau
    real     residue [COMPARATORS];
    realtime change_time = 0.0;
    bit      trims_known = 1'b0;
    int      offset_before, tail_before, centre_before;

    function automatic void retarget();
        real decay;
        // Not $isunknown, which Icarus gets wrong on a concatenation in a condition
        if (!loaded || (^{offset_trim, tail_trim, cal_done}) === 1'bx) begin
            trims_known = 1'b0;
            return;
        end
        decay = $exp(-($realtime - change_time) / drain_tau_ns);
        for (int k = 0; k < COMPARATORS; k++) begin
            if (trims_known)
                residue[k] = target(k, offset_before, tail_before, centre_before) + residue[k] * decay
                           - target(k, offset_code(), tail_code(), cal_done);
            else
                residue[k] = 0.0;
        end
        change_time   = $realtime;
        offset_before = offset_code();
        tail_before   = tail_code();
        centre_before = cal_done;
        trims_known   = 1'b1;
    endfunction

    always @(offset_trim or tail_trim or cal_done) retarget();

    // Noise: Box-Muller on xorshift32, so both simulators draw the same numbers
    int unsigned state = 32'h2545f491;

    function automatic int unsigned random();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return state;
    endfunction

    function automatic real gaussian();
        real u1, u2;
        u1 = (random() % 1000000 + 0.5) / 1000000.0;
        u2 = (random() % 1000000 + 0.5) / 1000000.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // Comparators strobe on the rising edge, then the T/H tracks again
    always @(posedge clk) begin
        real         x;
        real         decay;
        real         noise_draw;
        logic [14:0] decision;

        if (rst_n !== 1'b1) begin
            state = noise_seed ^ 32'h2545f491;
            if (state == 0) state = 32'h2545f491;
        end

        x = held + memory * (held_previous - held);
        decision = '0;
        if (trims_known) begin
            decay = $exp(-($realtime - change_time) / drain_tau_ns);
            for (int k = 0; k < COMPARATORS; k++) begin
                noise_draw = noise_scale == 0.0 ? 0.0 : noise_scale * noise(k) * gaussian();
                decision[k] = x + noise_draw > target(k, offset_code(), tail_code(), cal_done) + residue[k] * decay;
            end
        end
        therm <= #(LATCH_DELAY) decision ^ therm_flip;

        track_until($realtime);
        tracking = 1'b1;
    end

endmodule
