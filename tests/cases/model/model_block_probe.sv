`timescale 1ns/1ns

// bagel_model from its block parameters alone: a 1 mV input step, with the IF printed after it.
module model_block_probe #(
    parameter real CONVERSION_S = 6e-3,
    parameter real RESISTANCE_OHM = 500.0,
    parameter real CAPACITANCE_F = 20e-12
);

    real  baseband_v = 0.0;
    logic cmp;
    real  if_v;

    bagel_model #(
        .CONVERSION_S   (CONVERSION_S),
        .RESISTANCE_OHM (RESISTANCE_OHM),
        .CAPACITANCE_F  (CAPACITANCE_F),
        .STEP_V         (1e-3)
    ) model (
        .baseband_v (baseband_v),
        .d          (6'd32),
        .done       (1'b1),
        .comp_clk   (1'b0),
        .cmp        (cmp),
        .if_v       (if_v)
    );

    initial begin
        #500 baseband_v = 1e-3;
        repeat (60) begin
            $strobe("probe step %0d %.12e %b", $time, if_v, cmp);
            #1;
        end
        #500 $strobe("probe settled %0d %.12e %b", $time, if_v, cmp);
        #1 $finish;
    end

endmodule
