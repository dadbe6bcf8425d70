`timescale 1ns/1ps

// Self-checking testbench of bagel_sar against a behavioural comparator and DAC.
module tb_bagel_sar;

    localparam real PERIOD_NS     = 100.0;
    localparam real STEP_MV       = 1.25;   // binary fraction, so boundary cases are exact
    localparam real CENTRE_CODE   = 31.5;
    localparam real CAL_LIMIT_NS  = 2000.0;
    localparam int  DONE_EDGE     = 15;     // rising edges from reset release to done
    localparam int  DECISIONS     = 6;
    localparam logic [5:0] RESET_CODE = 6'b100000;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       cmp = 1'bx;
    logic [5:0] d;
    logic       comp_en;
    logic       done;
    wire        comp_clk = clk & comp_en;

    bagel_sar dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .cmp     (cmp),
        .d       (d),
        .comp_en (comp_en),
        .done    (done)
    );

    // 10 MHz clock, rising at 50 ns + k 100 ns
    initial begin
        #(PERIOD_NS / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    // Behavioural comparator and DAC
    // if_p - if_n falls by one step per code, so a set bit pulls if_p down.
    real offset_mv = 0.0;

    function automatic real residual_mv(input real offset, input int code);
        return offset - STEP_MV * (real'(code) - CENTRE_CODE);
    endfunction

    // Start each calibration from an unknown latch, so a read before the first decision shows as X.
    always @(negedge rst_n) cmp <= 1'bx;

    logic decision;

    always @(posedge comp_clk) begin
        decision = residual_mv(offset_mv, d) > 0.0;
        #2 cmp = decision;
    end

    // Monitors
    int  failures = 0;
    int  evaluations = 0;
    real last_d_change = 0.0;
    real last_rise = 0.0;
    real comp_clk_rise = 0.0;
    bit  checking = 1'b0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t: %s", $realtime, what);
    endtask

    always @(posedge clk) last_rise = $realtime;

    always @(d) last_d_change = $realtime;

    always @(comp_en) begin
        if (rst_n === 1'b1 && clk !== 1'b0)
            fail("comp_en changed while clk is high");
    end

    always @(posedge comp_clk) begin
        evaluations++;
        comp_clk_rise = $realtime;
        if (comp_clk_rise != last_rise)
            fail("comparator clock did not start on a rising edge of clk");
        // The MSB trial holds the reset code, so its IF has settled since reset.
        if (evaluations == 1 ? comp_clk_rise - last_d_change < PERIOD_NS
                             : comp_clk_rise - last_d_change != PERIOD_NS)
            fail($sformatf("IF settling %0.3f ns before decision %0d, expected one cycle",
                           comp_clk_rise - last_d_change, evaluations));
        if (evaluations == 1 && d !== RESET_CODE)
            fail($sformatf("first decision on code %b, expected the reset code", d));
        if (done !== 1'b0)
            fail("comparator clocked after done");
    end

    always @(negedge comp_clk) begin
        if (rst_n === 1'b1 && $realtime - comp_clk_rise != PERIOD_NS / 2)
            fail($sformatf("comparator clock high for %0.3f ns", $realtime - comp_clk_rise));
    end

    // Reset code held from reset until the first decision
    always @(d) begin
        if (checking && (rst_n !== 1'b1 || evaluations == 0) && d !== RESET_CODE)
            fail($sformatf("code %b before the first decision, expected %b", d, RESET_CODE));
    end

    always @(clk or d or comp_en or done) begin
        if (checking && ($isunknown(d) || $isunknown(comp_en) || $isunknown(done)))
            fail($sformatf("unknown output d=%b comp_en=%b done=%b", d, comp_en, done));
    end

    // Expected code by linear scan, for monotonic DAC levels
    function automatic int scan_code(input real offset);
        int code = 0;
        for (int k = 1; k < 64; k++)
            if (residual_mv(offset, k) > 0.0)
                code = k;
        return code;
    endfunction

    // One calibration
    int cases = 0;

    task automatic calibrate(input real offset, input int expected, input real release_phase_ns);
        real release_time;
        real first_rise;
        real done_time;
        real wait_ns;
        int  cycles;

        cases++;
        rst_n = 1'b0;
        offset_mv = offset;
        #1;
        if (d !== RESET_CODE || comp_en !== 1'b0 || done !== 1'b0)
            fail("outputs not set to the reset state");
        #(PERIOD_NS * 3);

        // Release at a chosen phase of the clock
        wait_ns = release_phase_ns - ($realtime - PERIOD_NS * $floor($realtime / PERIOD_NS));
        if (wait_ns <= 0.0)
            wait_ns += PERIOD_NS;
        #(wait_ns);
        rst_n = 1'b1;
        release_time = $realtime;
        evaluations = 0;
        first_rise = release_time + (50.0 - release_phase_ns);
        if (first_rise <= release_time)
            first_rise += PERIOD_NS;

        cycles = 0;
        while (done !== 1'b1 && cycles < 40) begin
            @(posedge clk);
            #0.001;
            cycles++;
        end
        done_time = $realtime - 0.001;

        if (done !== 1'b1)
            fail("done never asserted");
        if (d !== 6'(expected))
            fail($sformatf("offset %0.4f mV: code %0d, expected %0d", offset, d, expected));
        if (scan_code(offset) != expected)
            fail($sformatf("offset %0.4f mV: case table says %0d, scan says %0d",
                           offset, expected, scan_code(offset)));
        if (evaluations != DECISIONS)
            fail($sformatf("%0d comparator decisions, expected %0d", evaluations, DECISIONS));
        if (done_time - release_time > CAL_LIMIT_NS)
            fail($sformatf("done %0.1f ns after reset release", done_time - release_time));
        if (done_time != first_rise + PERIOD_NS * (DONE_EDGE - 1))
            fail($sformatf("done at %0.1f ns, expected the rising edge at %0.1f ns",
                           done_time, first_rise + PERIOD_NS * (DONE_EDGE - 1)));

        // Held after done
        repeat (12) @(posedge clk);
        if (d !== 6'(expected) || done !== 1'b1 || comp_en !== 1'b0 || evaluations != DECISIONS)
            fail("code, done or comparator clock not held after done");

        $display("case %0d: offset %8.4f mV  release phase %4.1f ns  code %2d (expected %2d)  done after %6.1f ns  residual %7.4f mV",
                 cases, offset, release_phase_ns, d, expected, done_time - release_time,
                 residual_mv(offset, d));
    endtask

    // Reset in the middle of a search
    task automatic interrupted(input real offset, input int expected);
        cases++;
        rst_n = 1'b0;
        offset_mv = offset;
        #(PERIOD_NS * 3 + 20.0);
        rst_n = 1'b1;
        evaluations = 0;
        repeat (6) @(posedge clk);
        #(PERIOD_NS / 4);
        if (comp_en !== 1'b1 || clk !== 1'b1)
            fail("interrupted case: comparator clock not running at the reset point");
        rst_n = 1'b0;
        #0.001;
        if (d !== RESET_CODE || comp_en !== 1'b0 || done !== 1'b0)
            fail("reset did not return the outputs to the reset state at once");
        $display("case %0d: reset asserted during a decision, outputs back to the reset state at once", cases);
        calibrate(offset, expected, 20.0);
    endtask

    // Power-up: rst_n unknown, then asserted before the first clock edge
    initial begin
        $timeformat(-9, 3, " ns", 0);
        #0.5 rst_n = 1'b0;
        #0.5 checking = 1'b1;

        // Both signs, inside the range
        calibrate(  0.0,     31,  0.0);
        calibrate( 10.0,     39,  0.0);
        calibrate(-10.0,     23,  0.0);
        calibrate(  0.3,     31, 51.0);
        calibrate(-20.6,     15, 49.0);

        // Exactly at a code boundary, and just above it
        calibrate(  0.625,   31,  0.0);
        calibrate(  0.63,    32,  0.0);
        calibrate( 20.625,   47, 75.0);
        calibrate( 20.63,    48, 75.0);
        calibrate(-38.125,    0,  0.0);
        calibrate(-38.1,      1,  0.0);

        // Range ends
        calibrate( 39.375,   62, 51.0);
        calibrate( 39.4,     63, 51.0);
        calibrate( 60.0,     63,  0.0);
        calibrate(-39.375,    0, 49.0);
        calibrate(-60.0,      0,  0.0);

        interrupted(-5.0, 27);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

    // Run bound
    initial begin
        #(PERIOD_NS * 2000);
        $display("FAIL: run bound reached");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
