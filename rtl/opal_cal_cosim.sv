// Single-vector wrapper of opal_cal for the ngspice d_cosim model.
module opal_cal_cosim (
    input  logic [3:0] din,     // {cmp, en, rst_n, clk}
    output logic [8:0] dout     // {sense, done, strobe, samp_b, samp_a, code}
);

    opal_cal cal (
        .clk   (din[0]),
        .rst_n (din[1]),
        .en    (din[2]),
        .cmp   (din[3]),
        .code  (dout[3:0]),
        .samp_a(dout[4]),
        .samp_b(dout[5]),
        .strobe(dout[6]),
        .done  (dout[7]),
        .sense (dout[8])
    );

endmodule
