// jamrect controller for d_cosim

module jamrect_ctrl_cosim (
    input  wire [7:0] in,
    output wire [6:0] out
);

    jamrect_ctrl controller (
        .clk           (in[0]),
        .rst_n         (in[1]),
        .en            (in[2]),
        .force_mode    (in[3]),
        .force_parallel(in[4]),
        .decision      (in[5]),
        .abort         (in[6]),
        .ready         (in[7]),
        .parallel      (out[0]),
        .hold_a        (out[1]),
        .hold_b        (out[2]),
        .strobe        (out[3]),
        .guard_on      (out[4]),
        .ldo_off       (out[5]),
        .stages4       (out[6])
    );

endmodule
