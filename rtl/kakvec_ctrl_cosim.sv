// Wrapper of kakvec_ctrl for ngspice d_cosim with Icarus, pins packed into vectors.
`timescale 1ns / 1ps

// The Icarus shim in ngspice handles ports of at most 32 bits, so the outputs
// are split in two vectors. Ports reach d_cosim most significant bit first.
module kakvec_ctrl_cosim (
    input  logic [17:0] din,   // clk, rst_n, div[6:0], chop, quad, gain[1:0], trim[4:0]
    output logic [6:0]  dout,  // ck, ckin, sync, gsel[3:0]
    output logic [31:0] tsel
);

    kakvec_ctrl ctrl (
        .clk   (din[17]),
        .rst_n (din[16]),
        .div   (din[15:9]),
        .chop  (din[8]),
        .quad  (din[7]),
        .gain  (din[6:5]),
        .trim  (din[4:0]),
        .ck    (dout[6]),
        .ckin  (dout[5]),
        .sync  (dout[4]),
        .gsel  (dout[3:0]),
        .tsel  (tsel)
    );

endmodule
