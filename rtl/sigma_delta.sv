`timescale 1ns/1ps
// MASH 1-1 modulator for the fine bank, stepping on every falling sdm_clk (ring / 4).
// It works on the fraction of the previous registered word and registers its output level, so the
// bank gets the word's integer part plus that level through one small add. While clear is high the
// ring is stopped or the loop is frozen: the state is cleared and the bank takes the direct word,
// so the first level after a restart is zero and the bank starts on the word's integer part.
module sigma_delta (
    input  logic        sdm_clk,
    input  logic        clear,
    input  logic [6:0]  word_coarse,
    input  logic [11:0] word_fine,      // 6.6, registered on falling sdm_clk
    input  logic [6:0]  direct_coarse,
    input  logic [11:0] direct_fine,
    output logic [6:0]  coarse,
    output logic [5:0]  fine
);
    logic [5:0]        acc1, acc2, fraction;
    logic              carry2_last, started;
    logic signed [2:0] level;
    logic [6:0]        sum1, sum2;

    // the registered word is not valid before the first falling edge
    assign fraction = started ? word_fine[5:0] : direct_fine[5:0];
    assign sum1     = {1'b0, acc1} + {1'b0, fraction};
    assign sum2     = {1'b0, acc2} + {1'b0, sum1[5:0]};

    always_ff @(negedge sdm_clk or posedge clear) begin
        if (clear) begin
            acc1        <= '0;
            acc2        <= '0;
            carry2_last <= 1'b0;
            level       <= '0;
            started     <= 1'b0;
        end else begin
            acc1        <= sum1[5:0];
            acc2        <= sum2[5:0];
            carry2_last <= sum2[6];
            level       <= 3'(sum1[6]) + 3'(sum2[6]) - 3'(carry2_last);
            started     <= 1'b1;
        end
    end

    // Half-cycle path: these registers switch on falling sdm_clk and the bank latch takes the sum on
    // the next rising edge, so the flow must constrain it to half an sdm_clk period.
    logic signed [7:0] total;

    assign total  = 8'(word_fine[11:6]) + 8'(level);
    assign coarse = started ? word_coarse : direct_coarse;
    assign fine   = !started ? direct_fine[11:6] : (total < 0 ? 6'd0 : (total > 63 ? 6'd63 : total[5:0]));
endmodule
