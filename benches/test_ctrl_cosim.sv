`timescale 1ns / 1ps

// d_cosim maps one input and one output vector in order, first bit first
module test_ctrl_cosim (
    input  logic [2:0] pins,
    output logic [4:0] outputs
);

    test_ctrl control (
        .CLK(pins[2]),
        .RST_N(pins[1]),
        .TEST(pins[0]),
        .COMP_EN(outputs[4]),
        .TEST_BIAS(outputs[3]),
        .NORM(outputs[2]),
        .REV(outputs[1]),
        .KICK(outputs[0])
    );

endmodule
