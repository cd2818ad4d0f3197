`timescale 1ns/1ps
// MASH 1-1 modulator for the fine bank, clocked by sdm_clk (ring / 4).
// The reference side writes the codes into two buffers in turn and toggles a pointer, so each copy
// is held for two reference periods while the ring side synchronises the pointer and takes the copy.
// While hold is high the ring is stopped: the outputs follow the word directly, and the ring-side
// state is cleared so that the first modulator output after the restart is the word's integer part.
module sigma_delta (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        sdm_clk,
    input  logic        hold,           // ring stopped or in reset
    input  logic [6:0]  word_coarse,
    input  logic [10:0] word_fine,      // 5.6
    output logic [6:0]  coarse,
    output logic [4:0]  fine
);
    // reference side, double buffer
    logic [17:0] buffer0, buffer1;
    logic        pointer;

    always_ff @(posedge clk_ref) begin
        if (!rst_n || hold) begin
            buffer0 <= {word_coarse, word_fine};
            buffer1 <= {word_coarse, word_fine};
            pointer <= 1'b0;
        end else if (pointer) begin
            buffer0 <= {word_coarse, word_fine};
            pointer <= 1'b0;
        end else begin
            buffer1 <= {word_coarse, word_fine};
            pointer <= 1'b1;
        end
    end

    // Ring side. hold clears these flops asynchronously because sdm_clk stops with the ring.
    // It falls just after the restarting reference edge, at least two ring cycles ahead of the
    // first sdm_clk edge, which is the recovery margin the flow must check.
    logic        pointer_meta, pointer_sync, current, taken, started, carry2_last;
    logic [17:0] active, used;
    logic [5:0]  acc1, acc2;
    logic [6:0]  coarse_held;
    logic [4:0]  fine_held;

    assign used = taken ? active : buffer0;

    // MASH 1-1
    logic [6:0] sum1, sum2, level;

    assign sum1  = {1'b0, acc1} + {1'b0, used[5:0]};
    assign sum2  = {1'b0, acc2} + {1'b0, sum1[5:0]};
    assign level = 7'(used[10:6]) + 7'(sum1[6]) + 7'(sum2[6]) - 7'(carry2_last);

    always_ff @(posedge sdm_clk or posedge hold) begin
        if (hold) begin
            pointer_meta <= 1'b0;
            pointer_sync <= 1'b0;
            current      <= 1'b0;
            taken        <= 1'b0;
            started      <= 1'b0;
            carry2_last  <= 1'b0;
            acc1         <= '0;
            acc2         <= '0;
            active       <= '0;
            coarse_held  <= '0;
            fine_held    <= '0;
        end else begin
            pointer_meta <= pointer;
            pointer_sync <= pointer_meta;
            if (pointer_sync != current) begin
                active  <= pointer_sync ? buffer1 : buffer0;
                current <= pointer_sync;
                taken   <= 1'b1;
            end

            started     <= 1'b1;
            acc1        <= sum1[5:0];
            acc2        <= sum2[5:0];
            carry2_last <= sum2[6];
            coarse_held <= used[17:11];
            fine_held   <= level[6] ? 5'd0 : (level > 7'd31 ? 5'd31 : level[4:0]);
        end
    end

    // outputs, direct while stopped
    assign coarse = hold ? word_coarse : (started ? coarse_held : buffer0[17:11]);
    assign fine   = hold ? word_fine[10:6] : (started ? fine_held : buffer0[10:6]);
endmodule
