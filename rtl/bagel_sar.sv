`timescale 1ns/1ns

// Start-up offset trim: a 6-bit successive-approximation search that drives the
// trim DAC code d from the comparator's decisions, MSB first, two clock cycles a
// bit. Reset leaves d at mid-scale (100000), so the MSB trial makes no step. Each
// trial bit is set on a rising edge, so the IF has at least one whole cycle to
// settle; comp_en then gates exactly one high half of clk into the comparator,
// and the latched decision keeps or clears the bit on the following rising edge.
// After the LSB the code is held, done is asserted and the comparator clock stops.
module bagel_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmp,
    output logic [5:0] d,
    output logic       comp_en,
    output logic       done
);

    // Reset synchroniser
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Search state
    logic [5:0] trial;
    logic       decide;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            d      <= 6'b100000;
            trial  <= 6'd0;
            decide <= 1'b0;
            done   <= 1'b0;
        end else if (!done) begin
            if (trial == 6'd0) begin
                trial <= 6'b100000;
                d     <= 6'b100000;
            end else if (!decide) begin
                decide <= 1'b1;
            end else begin
                // cmp = 1: if_p still above if_n, so the trial bit stays
                decide <= 1'b0;
                trial  <= trial >> 1;
                d      <= (cmp ? d : d & ~trial) | (trial >> 1);
                done   <= trial[0];
            end
        end
    end

    // Comparator clock enable
    // Clocked on the falling edge, so clk AND comp_en is one clean high half cycle.
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n)
            comp_en <= 1'b0;
        else
            comp_en <= (trial != 6'd0) && !decide;
    end

endmodule
