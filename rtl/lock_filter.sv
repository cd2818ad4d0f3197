`timescale 1ns/1ps
// Lock flag from the window detector: K hits in a row set it, L misses in a row clear it
module lock_filter #(
    parameter int K = 2,
    parameter int L = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic clear,
    input  logic sample,
    input  logic in_window,
    output logic lock
);
    logic [2:0] hits, misses;

    always_ff @(posedge clk) begin
        if (!rst_n || clear) begin
            hits   <= '0;
            misses <= '0;
            lock   <= 1'b0;
        end else if (sample) begin
            if (in_window) begin
                misses <= '0;
                if (hits < 3'(K))
                    hits <= hits + 3'd1;
                if (4'(hits) + 4'd1 >= 4'(K))
                    lock <= 1'b1;
            end else begin
                hits <= '0;
                if (misses < 3'(L))
                    misses <= misses + 3'd1;
                if (4'(misses) + 4'd1 >= 4'(L))
                    lock <= 1'b0;
            end
        end
    end
endmodule
