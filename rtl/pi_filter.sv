`timescale 1ns/1ps
// Bang-bang PI filter on the fine word, updated on the detector strobe in the ring's domain.
// After a sync it starts at kp_first fine LSB with Ki = Kp/4, the integral running from the first
// sample, and both gains halve at each sign change of early down to a floor: ACQ_GEAR before lock,
// track_gear once lock is flagged. A strobe with near low takes any gear above NEAR_GEAR straight
// back to it, so that a small frequency step in tracking is taken up inside the lock window.
// The integral is kept relative to the estimate's word (base), which the reference side changes only
// while the ring is stopped. When the fine level nears either end of the bank, one coarse step is
// swapped for cf_ratio fine LSB.
module pi_filter #(
    parameter int KI_SHIFT = 2,
    parameter int ACQ_GEAR = 0,
    parameter int FINE_LOW = 8,         // integer fine codes that start a re-centring swap
    parameter int FINE_HIGH = 55,
    parameter int NEAR_GEAR = 2
) (
    input  logic        sdm_clk,
    input  logic        clear,          // first gear, proportional off, word taken directly
    input  logic        reload,         // new estimate, integral and coarse offset to zero
    input  logic        strobe,
    input  logic        early,
    input  logic        near,           // error inside the near window
    input  logic        lock,
    input  logic [2:0]  kp_first,       // fine LSB
    input  logic [2:0]  track_gear,
    input  logic [7:0]  cf_ratio,       // Q2.6
    input  logic [6:0]  base_coarse,
    input  logic [11:0] base_fine,      // 6.6
    output logic [6:0]  coarse,         // registered on every falling sdm_clk
    output logic [11:0] fine,           // 6.6, registered on every falling sdm_clk
    output logic [6:0]  direct_coarse,  // the same word from the present state
    output logic [11:0] direct_fine,
    output logic [2:0]  gear,
    output logic        band_low,       // coarse at T with the fine level still high
    output logic        band_high       // coarse at 0 with the fine level still low
);
    localparam int FRAC = 12;
    localparam int W = 21;              // sign, headroom, 6 integer and 12 fraction bits
    localparam int T = 127;

    logic signed [W-1:0] integral, proportional;
    logic signed [7:0]   offset;
    logic                last_valid, last_early;

    // word from a state
    function automatic logic [11:0] word(input logic [11:0] base, input logic signed [W-1:0] sum);
        logic signed [W-1:0] total, rounded;
        total   = (W'(base) <<< (FRAC - 6)) + sum;
        rounded = (total + W'(1 <<< (FRAC - 7))) >>> (FRAC - 6);
        if (rounded < 0)
            return 12'd0;
        if (rounded > 4095)
            return 12'd4095;
        return rounded[11:0];
    endfunction

    logic [6:0] coarse_now;

    assign coarse_now    = 7'(8'(base_coarse) + offset);
    assign direct_coarse = coarse_now;
    assign direct_fine   = word(base_fine, integral + proportional);

    // both outcomes of the next strobe, ahead of it
    logic [2:0] floor_gear;

    assign floor_gear = lock ? track_gear : 3'(ACQ_GEAR);

    for (genvar e = 0; e < 2; e++) begin : outcome
        logic                change, swap_up, swap_down, end_up, end_down;
        logic [2:0]          gear_next;
        logic signed [W-1:0] kp, ki, error_p, error_i, stepped, level, swap;
        logic signed [W-1:0] integral_next, proportional_next;
        logic signed [7:0]   offset_next;
        logic [6:0]          coarse_next;
        logic [11:0]         fine_next;

        assign change = last_valid && (last_early != 1'(e));

        always_comb begin
            if (!near && gear > 3'(NEAR_GEAR))
                gear_next = 3'(NEAR_GEAR);
            else if (change && gear < floor_gear)
                gear_next = gear + 3'd1;
            else
                gear_next = gear;
        end

        assign kp      = (W'(kp_first) <<< FRAC) >>> gear_next;
        assign ki      = kp >>> KI_SHIFT;
        assign error_p = e ? kp : -kp;
        assign error_i = e ? ki : -ki;
        assign stepped = integral + error_i;

        // re-centring
        assign level     = ((W'(base_fine) <<< (FRAC - 6)) + stepped) >>> FRAC;
        assign swap      = W'(cf_ratio) <<< (FRAC - 6);
        assign swap_up   = level > W'(FINE_HIGH) && coarse_now < 7'(T);
        assign swap_down = level < W'(FINE_LOW) && coarse_now > 7'd0;
        assign end_up    = level > W'(FINE_HIGH) && coarse_now == 7'(T);
        assign end_down  = level < W'(FINE_LOW) && coarse_now == 7'd0;

        always_comb begin
            integral_next = stepped;
            offset_next   = offset;
            if (swap_up) begin
                integral_next = stepped - swap;
                offset_next   = offset + 8'sd1;
            end else if (swap_down) begin
                integral_next = stepped + swap;
                offset_next   = offset - 8'sd1;
            end
        end

        assign proportional_next = error_p;
        assign coarse_next       = 7'(8'(base_coarse) + offset_next);
        assign fine_next         = word(base_fine, integral_next + proportional_next);
    end

    // integral, kept through a sync
    always_ff @(negedge sdm_clk or posedge reload) begin
        if (reload) begin
            integral <= '0;
            offset   <= '0;
        end else if (strobe) begin
            integral <= early ? outcome[1].integral_next : outcome[0].integral_next;
            offset   <= early ? outcome[1].offset_next : outcome[0].offset_next;
        end
    end

    // band ends for the sequencer
    always_ff @(negedge sdm_clk or posedge clear) begin
        if (clear) begin
            band_low  <= 1'b0;
            band_high <= 1'b0;
        end else if (strobe) begin
            band_low  <= band_low || (early ? outcome[1].end_up : outcome[0].end_up);
            band_high <= band_high || (early ? outcome[1].end_down : outcome[0].end_down);
        end
    end

    // gears and the registered word
    always_ff @(negedge sdm_clk or posedge clear) begin
        if (clear) begin
            gear         <= '0;
            proportional <= '0;
            last_valid   <= 1'b0;
            last_early   <= 1'b0;
            coarse       <= '0;
            fine         <= '0;
        end else if (strobe) begin
            gear         <= early ? outcome[1].gear_next : outcome[0].gear_next;
            proportional <= early ? outcome[1].proportional_next : outcome[0].proportional_next;
            last_valid   <= 1'b1;
            last_early   <= early;
            coarse       <= early ? outcome[1].coarse_next : outcome[0].coarse_next;
            fine         <= early ? outcome[1].fine_next : outcome[0].fine_next;
        end else begin
            coarse       <= direct_coarse;
            fine         <= direct_fine;
        end
    end
endmodule
