`timescale 1ns/1ns

// One baseband tone through bagel_model, with the input and the IF printed every nanosecond.
module bagel_model_tone #(
    parameter real GAIN = 3.5,
    parameter real POLE_HZ = 9.6e6,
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
        .GAIN    (GAIN),
        .POLE_HZ (POLE_HZ)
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
        #(RECORD_START_NS);
        repeat (STOP_NS - RECORD_START_NS + 1) begin
            $strobe("sample %0d %.9e %.9e", $time, baseband_v, if_v);
            #1;
        end
        $finish;
    end

endmodule
