`timescale 1ns/1ps

// One input and one output vector, as ngspice's d_cosim maps its ports by position.
module bagel_sar_cosim (
    input  wire [2:0] inputs,
    output wire [7:0] outputs
);

    bagel_sar sar (
        .clk     (inputs[0]),
        .rst_n   (inputs[1]),
        .cmp     (inputs[2]),
        .d       (outputs[5:0]),
        .comp_en (outputs[6]),
        .done    (outputs[7])
    );

endmodule
