`timescale 1ns/1ns

// Reset test of bagel_sar around bagel_model: power-up from unknown inputs and state,
// then resets asserted in the middle of a search, each asynchronous to the clock.
module tb_bagel_sar_reset;

    localparam real STEP_V = 1.28e-3;
    localparam real OFFSET_V = 10.3e-3;
    localparam real COMPARATOR_OFFSET_V = -0.9e-3;
    localparam int  DONE_EDGE = 15;
    localparam int  SEARCH_EDGES = 40;
    localparam logic [5:0] RESET_CODE = 6'b100000;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       comparator_known = 1'b0;
    logic       model_cmp;
    wire        cmp = comparator_known ? model_cmp : 1'bx;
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
        .POLE_HZ             (8.0e6),
        .OFFSET_V            (OFFSET_V),
        .STEP_V              (STEP_V),
        .COMPARATOR_OFFSET_V (COMPARATOR_OFFSET_V)
    ) model (
        .baseband_v (0.0),
        .d          (d),
        .done       (done),
        .comp_clk   (comp_clk),
        .cmp        (model_cmp),
        .if_v       (if_v)
    );

    // The comparator's latch holds an unknown state until its first decision.
    always @(posedge comp_clk) comparator_known <= 1'b1;

    // Clock unknown until 30 ns, then 10 MHz rising at 50 ns + k 100 ns
    initial begin
        #30 clk = 1'b0;
        #20;
        forever begin
            clk = 1'b1;
            #50;
            clk = 1'b0;
            #50;
        end
    end

    // Unknown outputs at every clock edge once reset has been asserted
    int   unknown_outputs = 0;
    int   samples = 0;
    int   reset_failures = 0;
    logic checking = 1'b0;

    task automatic sample(input string where);
        samples++;
        // Icarus 13's $isunknown returns 1 for any concatenation, so each output is tested alone.
        if ($isunknown(d) || $isunknown(comp_en) || $isunknown(done)) begin
            unknown_outputs++;
            $display("UNKNOWN at %0t ns (%s): d=%b comp_en=%b done=%b", $time, where, d, comp_en, done);
        end
    endtask

    task automatic fail(input string what);
        reset_failures++;
        $display("FAIL at %0t ns: %s", $time, what);
    endtask

    always @(clk) begin
        if (checking) begin
            #1;
            sample(clk === 1'b1 ? "after a rising edge" : "after a falling edge");
        end
    end

    // Reference code of a search with the shift
    function automatic int reference_code();
        int code = 0;
        for (int bit_index = 5; bit_index >= 0; bit_index--)
            if (OFFSET_V - COMPARATOR_OFFSET_V > STEP_V * (real'(code | (1 << bit_index)) - 32.0))
                code |= 1 << bit_index;
        return code;
    endfunction

    // Reset asserted between clock edges, outputs at the reset state at once
    task automatic assert_reset(input string when);
        rst_n = 1'b0;
        checking = 1'b1;
        #1;
        sample(when);
        if (d !== RESET_CODE || comp_en !== 1'b0 || done !== 1'b0)
            fail($sformatf("%s: d=%b comp_en=%b done=%b, expected the reset state", when, d, comp_en, done));
        $display("reset %s at %0t ns", when, $time - 1);
    endtask

    // Release, reset code held through the synchroniser, then the search to its end
    int decisions = 0;

    always @(posedge comp_clk) decisions++;

    task automatic search(input string name, input int stop_edge);
        int edges = 0;
        int done_rises = 0;
        int expected = reference_code();

        rst_n = 1'b1;
        #1;
        sample("at release");
        decisions = 0;
        while (edges < SEARCH_EDGES && (stop_edge == 0 || edges < stop_edge)) begin
            @(posedge clk);
            edges++;
            #1;
            if (decisions == 0 && d !== RESET_CODE)
                fail($sformatf("%s: code %b at edge %0d before the first decision", name, d, edges));
            if (done === 1'b1 && edges < DONE_EDGE)
                fail($sformatf("%s: done at edge %0d", name, edges));
            if (done === 1'b1 && edges == DONE_EDGE)
                done_rises++;
            if (edges >= DONE_EDGE && done !== 1'b1)
                fail($sformatf("%s: no done at edge %0d", name, edges));
            if (edges > DONE_EDGE + 2)
                break;
        end
        if (stop_edge == 0) begin
            if (done_rises != 1 || d !== 6'(expected) || decisions != 6)
                fail($sformatf("%s: code %0d after %0d decisions, done %b, expected code %0d",
                               name, d, decisions, done, expected));
            $display("%s: code %0d (expected %0d) after %0d decisions, done at edge %0d",
                     name, d, expected, decisions, DONE_EDGE);
        end else
            $display("%s: stopped at edge %0d after %0d decisions, code %b", name, edges, decisions, d);
    endtask

    initial begin
        // Power-up with inputs and state unknown
        #13 assert_reset("at power-up, clock and comparator unknown");
        #314 search("search after power-up", 0);
        #237 assert_reset("after done");
        #263 search("search started again", 8);

        // Reset during a decision, with comp_en and clk high
        #23;
        if (comp_en !== 1'b1 || clk !== 1'b1)
            fail("the reset does not fall in a decision");
        assert_reset("in a decision");
        #241 search("search after the reset in a decision", 11);

        // Reset just after a new trial code, while the IF settles
        #17;
        if (clk !== 1'b1 || comp_en !== 1'b0)
            fail("the reset does not fall in a settling cycle");
        assert_reset("while the IF settles");
        #158 search("search after the reset while settling", 0);

        repeat (5) @(posedge clk);
        #1;
        if (d !== 6'(reference_code()) || done !== 1'b1 || comp_en !== 1'b0)
            fail("code, done or comp_en not held after the last search");
        $display("samples = %0d", samples);
        $display("reset_failures = %0d", reset_failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
