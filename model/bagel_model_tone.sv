`timescale 1ns/1ns

// One baseband tone through bagel_model from its block parameters, with the model's gain and
// pole printed once and the input and the IF every nanosecond.
module bagel_model_tone #(
    parameter real CONVERSION_S = 6.5e-3,
    parameter real RESISTANCE_OHM = 540.0,
    parameter real CAPACITANCE_F = 30.7e-12,
    parameter real TONE_HZ = 1e6,
    parameter real AMPLITUDE_V = 1e-3,
    parameter integer RECORD_START_NS = 1000,
    parameter integer STOP_NS = 2000
);

    localparam real PI = 3.14159265358979;

    real  baseband_v = 0.0;
    real  if_v;
    logic cmp;

    // Code at the centre with done high, so the DAC adds only a DC term of half a step.
    bagel_model #(
        .CONVERSION_S   (CONVERSION_S),
        .RESISTANCE_OHM (RESISTANCE_OHM),
        .CAPACITANCE_F  (CAPACITANCE_F)
    ) model (
        .baseband_v (baseband_v),
        .d          (6'd32),
        .done       (1'b1),
        .comp_clk   (1'b0),
        .cmp        (cmp),
        .if_v       (if_v)
    );

    // Baseband tone
    always #1 baseband_v = AMPLITUDE_V * $sin(2.0 * PI * TONE_HZ * $realtime * 1e-9);

    // Record
    initial begin
        $display("parameters %.9e %.9e", model.GAIN, model.POLE_HZ);
        #(RECORD_START_NS);
        repeat (STOP_NS - RECORD_START_NS + 1) begin
            $strobe("sample %0d %.9e %.9e", $time, baseband_v, if_v);
            #1;
        end
        $finish;
    end

endmodule
