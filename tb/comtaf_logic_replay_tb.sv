// Replay: the converter's recorded thermometer words through comtaf_logic.
//
// benches/convert.py records the comparators' words of a transistor run with
// the trims held at the codes of its own trim search, and this bench codes
// them with the product's logic. The logic first runs its calibration on a
// fixed word, because its trims are not used here; each recorded word is then
// put on therm half a cycle before a falling edge, as the comparators'
// latches hold it, and its code is read two falling edges later.
//
// +words=FILE   one 15-bit word a line, bit 14 first ($readmemb)
// +count=N      words in FILE, at most MAX_WORDS
// +codes=FILE   written: one decimal code a line, in the order of the words

`timescale 1ns / 1ps

module comtaf_logic_replay_tb;

    localparam int MAX_WORDS = 4096;
    localparam int CAL_LIMIT = 200;

    logic        clk = 1'b1;
    logic        rst_n = 1'b0;
    logic [14:0] therm = 15'h007f;
    logic [3:0]  code;
    logic [5:0]  offset_trim;
    logic [4:0]  tail_trim;
    logic        cal_short;
    logic        cal_ref;
    logic        cal_done;
    logic        cal_error;

    logic [14:0] words [MAX_WORDS];
    string       words_file;
    string       codes_file;
    int          count;
    int          out;

    comtaf_logic dut (.*);

    always #4 clk = ~clk;

    initial begin
        if (!$value$plusargs("words=%s", words_file) || !$value$plusargs("count=%d", count)
            || !$value$plusargs("codes=%s", codes_file)) begin
            $display("replay: +words, +count and +codes are all needed");
            $fatal(1);
        end
        if (count < 1 || count > MAX_WORDS) begin
            $display("replay: %0d words, where 1 to %0d fit", count, MAX_WORDS);
            $fatal(1);
        end
        for (int k = 0; k < MAX_WORDS; k++) words[k] = 'x;
        $readmemb(words_file, words, 0, count - 1);
        for (int k = 0; k < count; k++) begin
            if ($isunknown(words[k])) begin
                $display("replay: word %0d of %s is missing or not binary", k, words_file);
                $fatal(1);
            end
        end

        // Reset for two cycles, then the calibration on a fixed word
        repeat (2) @(negedge clk);
        @(posedge clk) rst_n = 1'b1;
        for (int cycle = 0; !cal_done; cycle++) begin
            if (cycle == CAL_LIMIT) begin
                $display("replay: cal_done never rose");
                $fatal(1);
            end
            @(posedge clk);
        end

        // Word k goes on at a rising edge; its code shows after the second falling edge that follows
        out = $fopen(codes_file, "w");
        if (out == 0) begin
            $display("replay: cannot write %s", codes_file);
            $fatal(1);
        end
        for (int k = 0; k < count + 2; k++) begin
            @(posedge clk);
            if (k >= 2) begin
                if ($isunknown(code)) begin
                    $display("replay: code of word %0d is unknown", k - 2);
                    $fatal(1);
                end
                $fdisplay(out, "%0d", code);
            end
            therm = k < count ? words[k] : 15'h007f;
        end
        $fclose(out);
        $display("replay: %0d words coded", count);
        $finish;
    end

endmodule
