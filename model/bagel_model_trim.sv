`timescale 1ns/1ns

// Start-up trim of the model by bagel_sar: reset release, the search, and the IF once settled.
module bagel_model_trim #(
    parameter real GAIN = 3.5,
    parameter real POLE_HZ = 9.6e6,
    parameter real OFFSET_V = 0.0,
    parameter real STEP_V = 1.28e-3,
    parameter real COMPARATOR_OFFSET_V = 0.0,
    parameter integer RELEASE_NS = 200,
    parameter integer SETTLE_NS = 200,
    parameter integer TIMEOUT_NS = 5000
);

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cmp;
    logic [5:0] d;
    logic       comp_en;
    logic       done;
    real        if_v;
    wire        comp_clk = clk & comp_en;

    bagel_sar sar (
        .clk     (clk),
        .rst_n   (rst_n),
        .cmp     (cmp),
        .d       (d),
        .comp_en (comp_en),
        .done    (done)
    );

    bagel_model #(
        .GAIN                (GAIN),
        .POLE_HZ             (POLE_HZ),
        .OFFSET_V            (OFFSET_V),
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

    // 10 MHz clock, rising at 50 ns + k 100 ns as in the system bench
    initial begin
        #50;
        forever begin
            clk = 1'b1;
            #50;
            clk = 1'b0;
            #50;
        end
    end

    // Reset from power-up; the falling edge at 1 ns gives the asynchronous reset a clean edge.
    initial begin
        #1 rst_n = 1'b0;
        #(RELEASE_NS - 1) rst_n = 1'b1;
    end

    // Decisions
    always @(posedge comp_clk)
        $strobe("decision %0d %0d %.9e %0d", $time, d, if_v, cmp);

    // Result
    integer done_ns;

    initial begin
        wait (done === 1'b1);
        done_ns = $time;
        #(SETTLE_NS);
        $display("trim %0d %0d %.9e %0d", done_ns - RELEASE_NS, d, if_v, done);
        $finish;
    end

    initial begin
        #(TIMEOUT_NS);
        $display("timeout at %0d ns: done is %b", $time, done);
        $finish;
    end

endmodule
