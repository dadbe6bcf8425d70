`timescale 1ns/1ns

// Scripted inputs to bagel_model, with the IF and the comparator printed at chosen instants.
module model_probe #(
    parameter real GAIN = 2.0,
    parameter real POLE_HZ = 10e6,
    parameter real OFFSET_V = 0.25e-3,
    parameter real STEP_V = 1e-3,
    parameter real COMPARATOR_OFFSET_V = 0.2e-3,
    parameter real TIME_STEP_S = 1e-9
);

    real        baseband_v = 0.0;
    logic [5:0] d = 6'd32;
    logic       done = 1'b1;
    logic       comp_clk = 1'b0;
    logic       cmp;
    real        if_v;

    bagel_model #(
        .GAIN                (GAIN),
        .POLE_HZ             (POLE_HZ),
        .OFFSET_V            (OFFSET_V),
        .STEP_V              (STEP_V),
        .COMPARATOR_OFFSET_V (COMPARATOR_OFFSET_V),
        .TIME_STEP_S         (TIME_STEP_S)
    ) model (
        .baseband_v (baseband_v),
        .d          (d),
        .done       (done),
        .comp_clk   (comp_clk),
        .cmp        (cmp),
        .if_v       (if_v)
    );

    task show(input string name);
        $strobe("probe %s %0d %.12e %b", name, $time, if_v, cmp);
    endtask

    initial begin
        // input step
        #500 baseband_v = 1e-3;
        repeat (100) begin
            show("step");
            #1;
        end
        #400 show("settled_gain");

        // one code up
        d = 6'd33;
        #500 show("settled_code");

        // search shift
        done = 1'b0;
        #500 show("settled_search");
        done = 1'b1;
        #500 show("settled_done");

        // comparator
        #100 comp_clk = 1'b1;
        #1 show("rise_high");
        #49 comp_clk = 1'b0;
        #50 d = 6'd34;
        #290 show("no_edge");
        #10 comp_clk = 1'b1;
        #1 show("rise_low");
        #49 d = 6'd32;
        #440 show("level_high");
        #10 comp_clk = 1'b0;
        #10 show("falling");
        #90 comp_clk = 1'b1;
        #1 show("rise_again");
        #49 comp_clk = 1'b0;
        baseband_v = 0.175e-3;
        #350 comp_clk = 1'b1;
        #1 show("below_threshold");
        #49 comp_clk = 1'b0;
        baseband_v = 0.275e-3;
        #350 comp_clk = 1'b1;
        #1 show("above_threshold");
        #49 $finish;
    end

endmodule
