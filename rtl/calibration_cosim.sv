// -----------------------------------------------------------------------------
// calibration_cosim.sv    vector wrapper of calibration for d_cosim
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The XSPICE node lists map most significant bit first, so the instance reads
// [clk rst_n trip armed] and [code4 code3 code2 code1 code0 mask done fail].
module calibration_cosim (
    input  logic [3:0] in,
    output logic [7:0] out
);

    calibration core (
        .clk   (in[3]),
        .rst_n (in[2]),
        .trip  (in[1]),
        .armed (in[0]),
        .code  (out[7:3]),
        .mask  (out[2]),
        .done  (out[1]),
        .fail  (out[0])
    );

endmodule
