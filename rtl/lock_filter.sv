`timescale 1ns/1ps
// Lock flag on the detector strobe: k hits in a row set it, l misses in a row clear it.
// A miss while the flag is low sets missed, which stays until the next clear and tells the
// sequencer (through its synchroniser) that the window was lost. clear is asynchronous because
// sdm_clk stops with the ring, and it must only be released while the ring is stopped.
module lock_filter (
    input  logic       sdm_clk,
    input  logic [2:0] k,
    input  logic [2:0] l,
    input  logic       clear,
    input  logic       strobe,
    input  logic       in_window,
    output logic       lock,
    output logic       missed
);
    logic [2:0] hits, misses;

    always_ff @(negedge sdm_clk or posedge clear) begin
        if (clear) begin
            hits   <= '0;
            misses <= '0;
            lock   <= 1'b0;
            missed <= 1'b0;
        end else if (strobe) begin
            if (in_window) begin
                misses <= '0;
                if (hits < k)
                    hits <= hits + 3'd1;
                if (4'(hits) + 4'd1 >= 4'(k))
                    lock <= 1'b1;
            end else begin
                hits <= '0;
                if (misses < l)
                    misses <= misses + 3'd1;
                if (4'(misses) + 4'd1 >= 4'(l))
                    lock <= 1'b0;
                if (!lock)
                    missed <= 1'b1;
            end
        end
    end
endmodule
