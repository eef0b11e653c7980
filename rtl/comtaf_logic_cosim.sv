// comtaf_logic with one input and one output vector for ngspice d_cosim

module comtaf_logic_cosim (
    input  logic [16:0] in_bits,
    output logic [18:0] out_bits
);

    // d_cosim lists each vector from its top bit, so port 0 is clk and the
    // first output is code[3].
    comtaf_logic logic_core (
        .clk         (in_bits[16]),
        .rst_n       (in_bits[15]),
        .therm       (in_bits[14:0]),
        .code        (out_bits[18:15]),
        .offset_trim (out_bits[14:9]),
        .tail_trim   (out_bits[8:4]),
        .cal_short   (out_bits[3]),
        .cal_ref     (out_bits[2]),
        .cal_done    (out_bits[1]),
        .cal_error   (out_bits[0])
    );

endmodule
