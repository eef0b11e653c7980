// Reset test: every output of comtaf_logic must be known from reset onwards

`timescale 1ns / 1ps

module comtaf_logic_reset_tb;

    logic        clk;
    logic        rst_n;
    logic [14:0] therm;
    logic [3:0]  code;
    logic [5:0]  offset_trim;
    logic [4:0]  tail_trim;
    logic        cal_short;
    logic        cal_ref;
    logic        cal_done;
    logic        cal_error;

    int errors = 0;
    int checks = 0;
    int unknown_bits = 0;
    int done_edge = 0;

    comtaf_logic dut (.*);

    task automatic check_known(input string when);
        checks++;
        unknown_bits += $countbits({code, offset_trim, tail_trim, cal_short, cal_ref, cal_done, cal_error}, 'x, 'z);
        if ($isunknown({code, offset_trim, tail_trim, cal_short, cal_ref, cal_done, cal_error}))
            $display("FAIL %s at %0t: code %b offset_trim %b tail_trim %b flags %b%b%b%b", when,
                     $time, code, offset_trim, tail_trim, cal_short, cal_ref, cal_done, cal_error);
    endtask

    initial begin
        clk = 1'b0;
        rst_n = 1'b1;
        therm = 15'h007f;

        // Reset with the clock stopped
        #1 rst_n = 1'b0;
        #1 check_known("asynchronous reset");

        // Clock running in reset, then calibration
        fork
            forever #4 clk = ~clk;
        join_none
        repeat (3) @(negedge clk);
        #1 check_known("reset with clock");
        @(posedge clk);
        #1 rst_n = 1'b1;

        // Bit 14 is high through the reference check at tail code 0 and random
        // in the gain search, so the five-cycle gain trials run as well.
        for (int count = 1; count <= 120; count++) begin
            @(negedge clk);
            #1 check_known("calibration");
            if (cal_done && done_edge == 0) done_edge = count;
            therm = {$urandom} % 2 ? 15'h00ff : 15'h007f;
            therm[14] = cal_ref && (tail_trim == 5'd0 || {$urandom} % 2);
        end
        if (!cal_done) begin
            $display("FAIL cal_done never rose");
            errors++;
        end else if (done_edge != 94) begin
            $display("FAIL cal_done at edge %0d, expected 94", done_edge);
            errors++;
        end

        // Unknown bits are a figure that make and signoff judge. Any other failure
        // has no figure of its own, so it ends the run with an error.
        $display("logic_reset_failures = %0d", errors);
        $display("logic_reset_unknown_bits = %0d", unknown_bits);
        if (errors != 0) $fatal(1, "comtaf_logic_reset_tb: %0d failures", errors);
        if (unknown_bits != 0) $display("FAIL comtaf_logic_reset_tb: %0d unknown output bits", unknown_bits);
        else $display("PASS comtaf_logic_reset_tb: %0d checks", checks);
        $finish;
    end

endmodule
