`timescale 1ns/1ns

// Self-checking testbench of bagel_sar around the real-number model bagel_model.
// Every case is its own SAR and model, with its own pre-trim offset, comparator
// offset and reset release phase, on one shared 10 MHz clock.

package sar_model_tally;
    int failed_checks = 0;
    int checked_cases = 0;
endpackage

module sar_model_case #(
    parameter int  INDEX = 0,
    parameter real STEP_V = 1.28e-3,
    parameter real POLE_HZ = 8.0e6,
    parameter real DISTANCE_V = 0.0,           // pre-trim offset less the comparator offset
    parameter real COMPARATOR_OFFSET_V = 0.0,
    parameter real RELEASE_NS = 320.0
) (
    input logic clk
);

    import sar_model_tally::*;

    localparam real PERIOD_NS = 100.0;
    localparam real RESET_NS = 7.0;
    localparam real CHECK_NS = 3400.0;
    localparam real CAL_LIMIT_NS = 2000.0;
    localparam int  DONE_EDGE = 15;             // two synchroniser edges, one to load, two a bit
    localparam int  DECISIONS = 6;
    localparam logic [5:0] RESET_CODE = 6'b100000;

    logic       rst_n = 1'bx;
    logic       cmp;
    logic [5:0] d;
    logic       comp_en;
    logic       done;
    wire        comp_clk = clk & comp_en;
    real        if_v;

    bagel_sar sar (
        .clk     (clk),
        .rst_n   (rst_n),
        .cmp     (cmp),
        .d       (d),
        .comp_en (comp_en),
        .done    (done)
    );

    bagel_model #(
        .GAIN                (3.5),
        .POLE_HZ             (POLE_HZ),
        .OFFSET_V            (DISTANCE_V + COMPARATOR_OFFSET_V),
        .STEP_V              (STEP_V),
        .COMPARATOR_OFFSET_V (COMPARATOR_OFFSET_V)
    ) model (
        .baseband_v (0.0),
        .d          (d),
        .done       (done),
        .comp_clk   (comp_clk),
        .cmp        (cmp),
        .if_v       (if_v)
    );

    int failures = 0;

    task automatic fail(input string what);
        failures++;
        failed_checks++;
        $display("FAIL case %0d at %0t ns: %s", INDEX, $time, what);
    endtask

    // Reference search
    // With the shift the search sees DISTANCE_V - STEP_V (code - 32) against the threshold,
    // and it keeps a trial bit while that is still positive.
    function automatic logic keeps(input int code);
        return DISTANCE_V > STEP_V * (real'(code) - 32.0);
    endfunction

    function automatic int reference_code();
        int code = 0;
        for (int bit_index = 5; bit_index >= 0; bit_index--)
            if (keeps(code | (1 << bit_index)))
                code |= 1 << bit_index;
        return code;
    endfunction

    // Power-up and reset release
    logic released = 1'b0;

    initial begin
        #(RESET_NS) rst_n = 1'b0;
        #(RELEASE_NS - RESET_NS) rst_n = 1'b1;
        released = 1'b1;
    end

    // Unknown outputs at every clock edge
    always @(clk) begin
        if ($time > RESET_NS) begin
            #1;
            // Icarus 13's $isunknown returns 1 for any concatenation, so each output is tested alone.
            if ($isunknown(d) || $isunknown(comp_en) || $isunknown(done))
                fail($sformatf("unknown output d=%b comp_en=%b done=%b", d, comp_en, done));
        end
    end

    // Done at the fifteenth rising edge after release, and only there
    int   edges = 0;
    int   done_rises = 0;
    int   done_edge = 0;
    real  done_ns = -1.0;
    logic settled = 1'b0;
    logic [5:0] final_code;

    always @(posedge done) done_rises++;

    always @(posedge clk) begin
        if (released) begin
            edges++;
            #1;
            if (done !== (edges >= DONE_EDGE))
                fail($sformatf("done=%b at rising edge %0d after release", done, edges));
            if (edges == DONE_EDGE) begin
                done_ns = $realtime;
                done_edge = edges;
                final_code = d;
                settled = 1'b1;
            end
        end
    end

    // Code held and comparator clock stopped after done
    always @(d) begin
        if (settled)
            fail($sformatf("code moved to %0d after done", d));
    end

    always @(comp_en) begin
        if (settled)
            fail("comp_en changed after done");
        else if (released && clk !== 1'b0)
            fail("comp_en changed while clk is high");
    end

    // Each decision on the reference's trial code, one settled cycle after the code moved
    int  decisions = 0;
    int  code = 32;
    real last_d_change = 0.0;

    always @(d) last_d_change = $realtime;

    always @(posedge comp_clk) begin
        int trial_bit;

        decisions++;
        if (settled)
            fail("comparator clocked after done");
        if (decisions > DECISIONS)
            fail($sformatf("decision %0d, expected %0d in all", decisions, DECISIONS));
        else begin
            trial_bit = DECISIONS - decisions;
            if (d !== 6'(code))
                fail($sformatf("decision %0d on code %0d, expected %0d", decisions, d, code));
            if ($realtime - last_d_change < PERIOD_NS)
                fail($sformatf("decision %0d only %0.1f ns after the code moved",
                               decisions, $realtime - last_d_change));
            if (!keeps(code))
                code &= ~(1 << trial_bit);
            if (trial_bit > 0)
                code |= 1 << (trial_bit - 1);
        end
    end

    // Final check
    initial begin
        int  expected;
        real residual;
        logic in_range;
        logic result_ok;

        #(CHECK_NS);
        expected = reference_code();
        residual = if_v - COMPARATOR_OFFSET_V;
        in_range = DISTANCE_V > -32.0 * STEP_V && DISTANCE_V <= 32.0 * STEP_V;

        if (!settled)
            fail("search did not end");
        else begin
            if (done_ns - RELEASE_NS > CAL_LIMIT_NS)
                fail($sformatf("done %0.1f ns after release", done_ns - RELEASE_NS));
            if (final_code !== 6'(expected))
                fail($sformatf("code %0d, expected %0d", final_code, expected));
        end
        if (done_rises != 1)
            fail($sformatf("done rose %0d times", done_rises));
        if (decisions != DECISIONS)
            fail($sformatf("%0d decisions, expected %0d", decisions, DECISIONS));
        if (d !== final_code || done !== 1'b1 || comp_en !== 1'b0)
            fail("code, done or comp_en not held to the end");

        // within half a step inside the range, the end code beyond it
        result_ok = in_range ? (residual <= STEP_V / 2.0 && residual >= -STEP_V / 2.0)
                             : (DISTANCE_V > 0.0 ? d === 6'd63 && residual > 0.0
                                                 : d === 6'd0 && residual < 0.0);
        if (!result_ok)
            fail($sformatf("residual %0.4f mV at code %0d is not what the %s allows",
                           residual * 1e3, d, in_range ? "range" : "end code"));

        $display("case %0d: offset %0.4f mV, comparator offset %0.4f mV, release %0.0f ns, code %0d (expected %0d), done at edge %0d, residual %0.4f mV, %0d failures",
                 INDEX, (DISTANCE_V + COMPARATOR_OFFSET_V) * 1e3, COMPARATOR_OFFSET_V * 1e3,
                 RELEASE_NS, d, expected, done_edge, residual * 1e3, failures);
        checked_cases++;
    end

endmodule

module tb_bagel_sar_model;

    localparam real STEP_V = 1.28e-3;
    // The slowest IF pole of the corners (8.25 MHz at ss_cold) rounded down, so that the
    // bench settles no better than the transistors do.
    localparam real POLE_HZ = 8.0e6;
    localparam int  BOUNDARY_CASES = 140;
    localparam int  DISTANCES = BOUNDARY_CASES + 6;
    localparam int  COMPARATORS = 3;
    localparam int  CASES = DISTANCES * COMPARATORS;
    localparam real END_NS = 3500.0;

    // Comparator offsets of both signs and unequal size
    function automatic real comparator_offset(input int index);
        real value;
        case (index)
            0:       value = -3.3e-3;
            1:       value = 0.0;
            default: value = 2.1e-3;
        endcase
        return value;
    endfunction

    // Distances from the threshold: a quarter and three quarters of a step past each code
    // boundary from three steps below the range to three above it, then far beyond both ends.
    // Every case stays a quarter step clear of each decision, because one cycle after a
    // 16-step trial the IF at this pole is still about 0.1 step short of settled.
    function automatic real distance(input int index);
        real value;
        if (index < BOUNDARY_CASES)
            value = STEP_V * (real'(index / 2 - 35) + (index % 2 == 1 ? 0.75 : 0.25));
        else
            case (index - BOUNDARY_CASES)
                0:       value = 60e-3;
                1:       value = -60e-3;
                2:       value = 0.2;
                3:       value = -0.2;
                4:       value = 32.0 * STEP_V + 0.1e-3;
                default: value = -32.0 * STEP_V - 0.1e-3;
            endcase
        return value;
    endfunction

    // Release phases before, just after and between the rising edges at 50 ns + k 100 ns
    function automatic real release_ns(input int index);
        real value;
        case (index % 4)
            0:       value = 320.0;
            1:       value = 349.0;
            2:       value = 351.0;
            default: value = 380.0;
        endcase
        return value;
    endfunction

    logic clk = 1'b0;

    initial begin
        #50;
        forever begin
            clk = 1'b1;
            #50;
            clk = 1'b0;
            #50;
        end
    end

    for (genvar i = 0; i < CASES; i++) begin : cases
        sar_model_case #(
            .INDEX               (i),
            .STEP_V              (STEP_V),
            .POLE_HZ             (POLE_HZ),
            .DISTANCE_V          (distance(i % DISTANCES)),
            .COMPARATOR_OFFSET_V (comparator_offset(i / DISTANCES)),
            .RELEASE_NS          (release_ns(i))
        ) check (
            .clk (clk)
        );
    end

    // Totals, with every case that never reached its final check as a failure
    initial begin
        int unchecked;

        #(END_NS);
        unchecked = CASES - sar_model_tally::checked_cases;
        for (int i = 0; i < unchecked; i++)
            $display("FAIL: a case was never checked");
        $display("cases = %0d", CASES);
        $display("failures = %0d", sar_model_tally::failed_checks + unchecked);
        $finish;
    end

endmodule
