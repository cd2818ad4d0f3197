`timescale 1ns/1ps
// Ring position in tenths from a count and its captured phases
module count_merge (
    input  logic [9:0]  cnt,
    input  logic [4:0]  ph,
    output logic [14:0] tenths
);
    logic [4:0] q;
    logic [2:0] ones;
    logic [3:0] k;

    // phase decode, tolerant of one bubble
    assign q    = ph ^ 5'b01010;
    assign ones = 3'(q[0]) + 3'(q[1]) + 3'(q[2]) + 3'(q[3]) + 3'(q[4]);
    assign k    = q[0] ? 4'(ones) - 4'd1 : 4'd9 - 4'(ones);

    // A count read on the p0 falling edge is one ahead, so we take ten tenths off.
    // The result lies in -10 .. 10239 and wraps modulo 10240.
    assign tenths = 15'(cnt) * 15'd10 + 15'(k) - (ph[0] ? 15'd0 : 15'd10);
endmodule
