// Bench sequencer of the cdac, one step of Eq. (1) a clock after two clocks of top-plate sampling.

`timescale 1ns/10ps

module sar_sequencer #(
    parameter STEPS = 12,
    parameter SAMPLING = 2            // clocks of sampling
) (
    input wire clk,
    input wire comp,                  // top above vcm
    output reg sample,
    output reg [1:STEPS] en,          // delayed outside, so that sel settles first
    output reg [1:STEPS] sel,
    output reg [1:STEPS] d
);

    localparam PERIODS = SAMPLING + STEPS;

    integer period;                   // clock period within the conversion
    integer next;
    integer k;

    initial begin
        period = 0;
        sample = 1'b1;
        en = 0;
        sel = 0;
        d = 0;
    end

    always @(posedge clk) begin
        // DECISION OF THE STEP THAT ENDS HERE
        if (period >= SAMPLING)
            d[period - SAMPLING + 1] <= comp;

        next = (period + 1) % PERIODS;
        period <= next;

        // SAMPLING, every group back to vcm
        if (next == 0) begin
            sample <= 1'b1;
            en <= 0;
        end

        // STEP k: group 1 to vrefp, group k to vrefn after a 1 and to vrefp after a 0
        if (next >= SAMPLING) begin
            k = next - SAMPLING + 1;
            sample <= 1'b0;
            sel[k] <= (k == 1) ? 1'b1 : ~comp;
            en[k] <= 1'b1;
        end
    end

endmodule
