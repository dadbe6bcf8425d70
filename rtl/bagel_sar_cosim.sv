// Keep the precision at 1 ns: the Icarus shim reports an error whenever ngspice
// takes back a time step longer than one tick, which a 1 ps tick turns into
// spurious errors at every rejected step near a logic edge.
`timescale 1ns/1ns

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
