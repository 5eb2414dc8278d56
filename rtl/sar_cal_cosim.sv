// Single-vector wrapper of sar_cal for the ngspice d_cosim model.
module sar_cal_cosim (
    input  logic [5:0] digital_in,   // rate[1], rate[0], track, rstn, clk, q
    output logic [8:0] digital_out   // shift, done, en, ~code[5], code[4:0]
);

    logic [5:0] code;

    // d_cosim drives every output low until the library first runs, also at the operating point.
    // Bit 5 leaves inverted so that the all-low vector is the reset state, and the instance
    // line inverts it back (~ on its node).
    assign digital_out[5]   = ~code[5];
    assign digital_out[4:0] = code[4:0];

    sar_cal sar (
        .clk   (digital_in[1]),
        .rstn  (digital_in[2]),
        .q     (digital_in[0]),
        .track (digital_in[3]),
        .rate  (digital_in[5:4]),
        .code  (code),
        .done  (digital_out[7]),
        .en    (digital_out[6]),
        .shift (digital_out[8])
    );

endmodule
