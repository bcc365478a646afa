// tonslope sequencer for d_cosim

// Pack the ports into one input and one output vector so that the
// generated bridge keeps the bit order. Note that d_cosim lists the
// bits of a vector port from the most significant one down.
module tonslope_sequencer_cosim #(
    parameter int CLOSE_PAIRS = 32
) (
    input  logic [9:0]  digital_in,
    output logic [21:0] digital_out
);

    tonslope_sequencer #(.CLOSE_PAIRS(CLOSE_PAIRS)) sequencer (
        .clk        (digital_in[0]),
        .rst_n      (digital_in[1]),
        .convert    (digital_in[2]),
        .trim_load  (digital_in[3]),
        .trim_in    (digital_in[8:4]),
        .cmp        (digital_in[9]),
        .rst        (digital_out[0]),
        .pd_int     (digital_out[1]),
        .pd_clamp   (digital_out[2]),
        .cal_int    (digital_out[3]),
        .cal_dump   (digital_out[4]),
        .ramp_pre   (digital_out[5]),
        .ramp_run   (digital_out[6]),
        .trim       (digital_out[11:7]),
        .code       (digital_out[19:12]),
        .valid      (digital_out[20]),
        .calibrated (digital_out[21])
    );

endmodule
