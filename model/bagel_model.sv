`timescale 1ns/1ns

// Real-number model of BAGEL at the IF. The IF target is the converted input, the pre-trim
// offset, the trim DAC and the search shift; the IF follows it through one pole in discrete
// time, and the comparator decides on each rising edge of comp_clk. GAIN = G_c R_eff and
// POLE_HZ = 1 / (2 pi R_eff C_IF), with G_c the differential IF current per volt at rf with
// the IF held, and R_eff and C_IF one side of the IF; a bench may set GAIN and POLE_HZ itself.
module bagel_model #(
    parameter real CONVERSION_S = 6.5e-3,
    parameter real RESISTANCE_OHM = 540.0,
    parameter real CAPACITANCE_F = 30.7e-12,
    parameter real GAIN = CONVERSION_S * RESISTANCE_OHM,
    parameter real POLE_HZ = 1.0 / (2.0 * 3.14159265358979 * RESISTANCE_OHM * CAPACITANCE_F),
    parameter real OFFSET_V = 0.0,
    parameter real STEP_V = 1.28e-3,
    parameter real COMPARATOR_OFFSET_V = 0.0,
    parameter real TIME_STEP_S = 1e-9
) (
    input  real        baseband_v,
    input  logic [5:0] d,
    input  logic       done,
    input  logic       comp_clk,
    output logic       cmp,
    output real        if_v
);

    localparam real PI = 3.14159265358979;
    localparam real CENTRE_CODE = 31.5;
    localparam real STEP_NS = TIME_STEP_S * 1e9;
    localparam real ALPHA = 1.0 - $exp(-2.0 * PI * POLE_HZ * TIME_STEP_S);

    // Delays round to the 1 ns precision, so a fractional step would not match ALPHA.
    initial begin
        if (STEP_NS < 0.999 || $abs(STEP_NS - $rtoi(STEP_NS + 0.5)) > 1e-6)
            $fatal(1, "bagel_model: TIME_STEP_S = %g s is not a whole number of nanoseconds",
                   TIME_STEP_S);
        if (!(POLE_HZ > 0.0) || !(STEP_V > 0.0) || !(GAIN > 0.0))
            $fatal(1, "bagel_model: GAIN, POLE_HZ and STEP_V must be positive");
    end

    // IF target
    real dac_v;
    real shift_v;
    real target_v;

    assign dac_v = STEP_V * ($itor(d) - CENTRE_CODE);
    assign shift_v = done ? 0.0 : STEP_V / 2.0;
    assign target_v = GAIN * baseband_v + OFFSET_V - dac_v + shift_v;

    // IF pole
    initial begin
        if_v = 0.0;
        forever begin
            #(STEP_NS);
            if_v = if_v + ALPHA * (target_v - if_v);
        end
    end

    // Comparator
    initial cmp = 1'b0;

    always @(posedge comp_clk)
        cmp <= (if_v > COMPARATOR_OFFSET_V);

endmodule
