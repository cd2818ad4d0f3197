`timescale 1ns/1ps
// Bang-bang PI filter on the fine word with gear shifting.
// After a sync it starts at Kp = 2 fine LSB and halves Kp at every sign change of early. The integral
// runs from the first sample with Ki = Kp/8 in the gears below ACQ_GEAR and Kp/16 from there on, so it
// takes up the estimate's residual while the proportional gear comes down. Before lock the gears stop
// at ACQ_GEAR; once lock is flagged they go on down to the tracking gear (Kp 1/16, Ki 1/256 fine LSB).
// When the integral nears either end of the fine range, one coarse step is swapped for CF_RATIO fine LSB.
module pi_filter #(
    parameter int ACQ_GEAR = 3,
    parameter int TRACK_GEAR = 5,
    parameter int KI_SHIFT = 3,
    parameter int TRACK_KI_SHIFT = 4,
    parameter int FINE_LOW = 4,         // integer fine codes that start a re-centring swap
    parameter int FINE_HIGH = 27
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        load,           // new codes from preset or estimate, first gear
    input  logic [6:0]  load_coarse,
    input  logic [10:0] load_fine,      // 5.6
    input  logic        sync,           // first gear, integral kept
    input  logic        sample,         // early is valid on this edge
    input  logic        early,
    input  logic        lock,
    input  logic [7:0]  cf_ratio,       // Q2.6
    output logic [6:0]  coarse_next,    // codes after this edge, for the modulator buffer
    output logic [10:0] fine_next,      // 5.6
    output logic [2:0]  gear
);
    localparam int FRAC = 12;
    localparam int W = 19;              // sign, headroom, 5 integer and 12 fraction bits
    localparam int T = 127;
    localparam logic [2:0] ACQ_FLOOR = 3'(ACQ_GEAR);

    logic signed [W-1:0] integral, proportional;
    logic [6:0]          coarse;
    logic                last_valid, last_early;

    // gear step
    logic       change;
    logic [2:0] floor_gear, shifted_gear;

    assign change       = last_valid && (early != last_early);
    assign floor_gear   = lock ? 3'(TRACK_GEAR) : 3'(ACQ_GEAR);
    assign shifted_gear = (change && gear < floor_gear) ? gear + 3'd1 : gear;

    // gains
    logic signed [W-1:0] kp, ki, error_p, error_i, stepped;

    assign kp      = W'(2 << FRAC) >>> shifted_gear;
    assign ki      = (shifted_gear < ACQ_FLOOR) ? (kp >>> KI_SHIFT) : (kp >>> TRACK_KI_SHIFT);
    assign error_p = early ? kp : -kp;
    assign error_i = early ? ki : -ki;
    assign stepped = integral + error_i;

    // re-centring
    logic signed [W-1:0] swap;
    logic                swap_up, swap_down;

    assign swap      = W'(cf_ratio) <<< (FRAC - 6);
    assign swap_up   = 32'(stepped >>> FRAC) > FINE_HIGH && coarse < 7'(T);
    assign swap_down = 32'(stepped >>> FRAC) < FINE_LOW && coarse > 7'd0;

    // next state
    logic signed [W-1:0] integral_next, proportional_next;
    logic [2:0]          gear_next;
    logic                last_valid_next, last_early_next;

    always_comb begin
        coarse_next       = coarse;
        integral_next     = integral;
        proportional_next = proportional;
        gear_next         = gear;
        last_valid_next   = last_valid;
        last_early_next   = last_early;

        if (!rst_n || load) begin
            coarse_next       = load_coarse;
            integral_next     = W'(load_fine) <<< (FRAC - 6);
            proportional_next = '0;
            gear_next         = '0;
            last_valid_next   = 1'b0;
        end else if (sync) begin
            proportional_next = '0;
            gear_next         = '0;
            last_valid_next   = 1'b0;
        end else if (sample) begin
            gear_next         = shifted_gear;
            last_valid_next   = 1'b1;
            last_early_next   = early;
            proportional_next = error_p;
            integral_next     = stepped;
            if (swap_up) begin
                coarse_next   = coarse + 7'd1;
                integral_next = stepped - swap;
            end else if (swap_down) begin
                coarse_next   = coarse - 7'd1;
                integral_next = stepped + swap;
            end
        end
    end

    always_ff @(posedge clk) begin
        coarse       <= coarse_next;
        integral     <= integral_next;
        proportional <= proportional_next;
        gear         <= gear_next;
        last_valid   <= last_valid_next;
        last_early   <= last_early_next;
    end

    // word out, rounded to 6 fraction bits and held inside the fine range
    logic signed [W-1:0] sum, rounded;

    assign sum       = integral_next + proportional_next;
    assign rounded   = (sum + W'(1 <<< (FRAC - 7))) >>> (FRAC - 6);
    assign fine_next = rounded < 0 ? 11'd0 : (rounded > 2047 ? 11'd2047 : 11'(rounded));
endmodule
