`timescale 1ns/1ps
// Detector strobe in the ring's domain, one falling sdm_clk edge for each feedback edge.
// fb is sampled on rising sdm_clk without a synchroniser: the divider switches it on falling p0 and
// the prescaler makes sdm_clk on rising p0, so fb is stable for half a ring cycle around both edges.
// The strobe is the falling edge after the first rising edge that sees fb high, 2.5 to 5.5 ring cycles
// after the feedback edge. fb is held high while the ring is stopped, so the first rising edge after
// a restart sees a rise that belongs to no feedback edge, and that first strobe is dropped.
module fb_strobe (
    input  logic sdm_clk,
    input  logic clear,
    input  logic fb,
    output logic strobe
);
    logic seen, seen_last, primed, rise;

    always_ff @(posedge sdm_clk or posedge clear) begin
        if (clear) begin
            seen      <= 1'b0;
            seen_last <= 1'b0;
        end else begin
            seen      <= fb;
            seen_last <= seen;
        end
    end

    assign rise = seen && !seen_last;

    always_ff @(negedge sdm_clk or posedge clear) begin
        if (clear)
            primed <= 1'b0;
        else if (rise)
            primed <= 1'b1;
    end

    assign strobe = rise && primed;
endmodule
