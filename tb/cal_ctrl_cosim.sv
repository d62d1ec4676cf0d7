// Controller wrapper for ngspice d_cosim
`timescale 100ns / 100ns

module cal_ctrl_cosim (
    input  logic [3:0] din,
    output logic [9:0] dout
);

    cal_ctrl controller (
        .clk  (din[0]),
        .rst_n(din[1]),
        .en   (din[2]),
        .cmp  (din[3]),
        .cal  (dout[0]),
        .run  (dout[1]),
        .done (dout[2]),
        .strobe(dout[9]),
        .trim (dout[8:3])
    );

endmodule
