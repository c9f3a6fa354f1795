// Flat-vector wrapper of sar_ctrl for the ngspice d_cosim model.
`timescale 1ns/1ps

module sar_ctrl_cosim (
    input  wire [3:0]  din,   // {clk, rst, start, decision}
    output wire [24:0] dout   // {track, az, latch, preset, trial[9:0], code[9:0], done}
);

    // d_cosim puts the first node of a SPICE vector on the most significant bit.
    sar_ctrl controller (
        .clk      (din[3]),
        .rst      (din[2]),
        .start    (din[1]),
        .decision (din[0]),
        .track    (dout[24]),
        .az       (dout[23]),
        .latch    (dout[22]),
        .preset   (dout[21]),
        .trial    (dout[20:11]),
        .code     (dout[10:1]),
        .done     (dout[0])
    );

endmodule
