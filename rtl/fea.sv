`timescale 1ns/1ps
// Frequency estimation: coarse and fine codes for a new ratio from the two replica counts.
// Each replica position is merged into tenths and the differences of consecutive reads are summed
// over four reference periods. The sums are scaled by the band's ratios kL and kH, the product is
// registered, and a restoring division runs in two halves: the integer code in the first period and
// seven fraction bits in the second. The quotient gets the band's bow correction, and its part below
// one coarse step goes to the fine word through the coarse/fine ratio. When 40N lies outside the
// band, the corrected counts are scaled to the adjacent band by the stored band ratios, and the
// product is taken again on the next edge from those scaled counts. The codes depend only on registers
// that divide loads, so they change on that edge alone and hold until the next division.
module fea #(
    parameter int FINE_BITS = 6
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        first_read,     // read the start position (edge 2)
    input  logic        accumulate,     // add one period (edges 3 to 5)
    input  logic        product,        // last period, scale and multiply (edge 6)
    input  logic        divide,         // first half of the division (edge 7)
    input  logic        use_scaled,     // product from the counts scaled to the adjacent band
    input  logic [4:0]  n,
    input  logic [15:0] k_l,            // Q2.14
    input  logic [15:0] k_h,            // Q2.14
    input  logic [7:0]  cf_ratio,       // fine LSB per coarse step, Q2.6
    input  logic signed [11:0] bow,     // mid-code bow, 2^-14 of the band span
    input  logic [15:0] up_low,         // Rmin and Rmax of the next band up over this band's, Q2.14
    input  logic [15:0] up_high,
    input  logic [15:0] down_low,       // the same for the next band down
    input  logic [15:0] down_high,
    input  logic [9:0]  cnt_l,
    input  logic [4:0]  ph_l,
    input  logic [9:0]  cnt_h,
    input  logic [4:0]  ph_h,
    output logic        too_fast,       // 40N at or above Rmax, valid with product
    output logic        too_slow,       // 40N at or below Rmin, valid with product
    output logic [6:0]  coarse,         // from the cycle after divide to the next divide
    output logic [FINE_BITS+5:0] fine   // FINE_BITS.6, as coarse
);
    localparam int T = 127;
    localparam int COUNT_W = 13;
    localparam int R_W = 19;
    localparam int NUM_W = 45;
    localparam int DEN_W = 33;

    // count merge
    logic [14:0] pos_l, pos_h, last_l, last_h;
    logic [12:0] step_l, step_h;
    logic [COUNT_W-1:0] sum_l, sum_h, count_l, count_h;

    count_merge merge_l (.cnt(cnt_l), .ph(ph_l), .tenths(pos_l));
    count_merge merge_h (.cnt(cnt_h), .ph(ph_h), .tenths(pos_h));

    function automatic logic [12:0] advance(input logic [14:0] current, input logic [14:0] previous);
        logic signed [16:0] delta;
        delta = 17'(signed'(current)) - 17'(signed'(previous));
        if (delta < 0)
            delta = delta + 17'sd10240;
        else if (delta >= 17'sd10240)
            delta = delta - 17'sd10240;
        return delta[12:0];
    endfunction

    assign step_l  = advance(pos_l, last_l);
    assign step_h  = advance(pos_h, last_h);
    assign count_l = sum_l + step_l;
    assign count_h = sum_h + step_h;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            last_l <= '0;
            last_h <= '0;
            sum_l  <= '0;
            sum_h  <= '0;
        end else if (first_read) begin
            last_l <= pos_l;
            last_h <= pos_h;
            sum_l  <= '0;
            sum_h  <= '0;
        end else if (accumulate) begin
            last_l <= pos_l;
            last_h <= pos_h;
            sum_l  <= count_l;
            sum_h  <= count_h;
        end
    end

    // ratio correction, counts in sixteenths of a tenth
    logic [R_W-1:0] r_min, r_max, live_min, live_max, held_min, held_max;
    logic [13:0]    target;
    logic [28:0]    scaled_l, scaled_h;

    assign scaled_l = 29'(count_l) * 29'(k_l);
    assign scaled_h = 29'(count_h) * 29'(k_h);
    assign live_min = R_W'(scaled_l >> 10);
    assign live_max = R_W'(scaled_h >> 10);
    assign r_min    = use_scaled ? held_min : live_min;
    assign r_max    = use_scaled ? held_max : live_max;
    assign target   = 14'(n) * 14'd640;

    // counts moved to the adjacent band
    logic [R_W+15:0] moved_min, moved_max;

    assign moved_min = (R_W+16)'(r_min) * (R_W+16)'(too_fast ? up_low : down_low);
    assign moved_max = (R_W+16)'(r_max) * (R_W+16)'(too_fast ? up_high : down_high);

    // product
    logic [NUM_W-1:0] num;
    logic [DEN_W-1:0] den;
    logic             slow_held;

    assign too_fast = R_W'(target) >= r_max;
    assign too_slow = R_W'(target) <= r_min;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            num       <= '0;
            den       <= '0;
            slow_held <= 1'b0;
            held_min  <= '0;
            held_max  <= '0;
        end else if (product) begin
            slow_held <= too_slow;
            if (too_fast || too_slow) begin
                num      <= '0;
                den      <= DEN_W'(1);
                held_min <= R_W'(moved_min >> 14);
                held_max <= R_W'(moved_max >> 14);
            end else begin
                num <= NUM_W'(T) * NUM_W'(r_min) * NUM_W'(r_max - R_W'(target));
                den <= DEN_W'(target) * DEN_W'(r_max - r_min);
            end
        end
    end

    // Restoring division, seven quotient bits a period. In range the code lies in (0, T), so the
    // partial remainder starts at num >> 7, which is below den, and needs one bit more than den.
    // one step returns the quotient bit above the new partial remainder
    function automatic logic [DEN_W+1:0] div_step(input logic [DEN_W:0] rem, input logic bit_in,
                                                  input logic [DEN_W-1:0] divisor);
        logic [DEN_W+1:0] trial;
        trial = {rem, bit_in};
        if (trial >= (DEN_W+2)'(divisor))
            return {1'b1, (DEN_W+1)'(trial - (DEN_W+2)'(divisor))};
        return {1'b0, (DEN_W+1)'(trial)};
    endfunction

    logic [DEN_W:0]   rem_half, rem_first, rem_second;
    logic [DEN_W-1:0] divisor;
    logic [6:0]       code_int, quot_first, quot_frac;
    logic [7:0]       word_cf_ratio;
    logic signed [11:0] word_bow;
    logic             slow_word;

    always_comb begin
        rem_first = (DEN_W+1)'(num >> 7);
        for (int i = 0; i < 7; i++)
            {quot_first[6-i], rem_first} = div_step(rem_first, num[6-i], den);
    end

    // The second half and the corrections take copies made on divide, because den and slow_held are
    // loaded again by the next product and the band's cf_ratio and bow move with the replica band.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            rem_half      <= '0;
            code_int      <= '0;
            divisor       <= '0;
            slow_word     <= 1'b0;
            word_cf_ratio <= '0;
            word_bow      <= '0;
        end else if (divide) begin
            rem_half      <= rem_first;
            code_int      <= quot_first;
            divisor       <= den;
            slow_word     <= slow_held;
            word_cf_ratio <= cf_ratio;
            word_bow      <= bow;
        end
    end

    always_comb begin
        rem_second = rem_half;
        for (int i = 0; i < 7; i++)
            {quot_frac[6-i], rem_second} = div_step(rem_second, 1'b0, divisor);
    end

    // Bow correction on the quotient q in 1/128 code: q - 4 bow q (T - q) / T, with 1/(2^14 T)
    // taken as 16513 / 2^40. A zero bow leaves q as it is.
    localparam int SPAN = T * 128;
    logic [13:0]        quotient;
    logic [27:0]        bow_shape;
    logic signed [55:0] bow_shift;
    logic signed [15:0] corrected;
    logic [13:0]        code_word;

    assign quotient  = {code_int, quot_frac};
    assign bow_shape = quotient < 14'(SPAN) ? 28'(quotient) * 28'(14'(SPAN) - quotient) : '0;
    assign bow_shift = (56'(word_bow) * 56'(signed'({1'b0, bow_shape})) * 56'sd16513) >>> 40;
    assign corrected = 16'(signed'({2'b00, quotient})) - 16'(bow_shift);
    assign code_word = corrected < 0 ? '0 : (corrected > 16'sd16383 ? 14'd16383 : corrected[13:0]);

    // remainder into the fine word around mid-code
    localparam int FINE_W = FINE_BITS + 6;
    logic [14:0] fine_offset;

    assign fine_offset = 15'(code_word[6:0]) * 15'(word_cf_ratio);
    assign coarse = slow_word ? 7'(T) : code_word[13:7];
    assign fine   = FINE_W'(1 << (FINE_W - 1)) + FINE_W'(fine_offset >> 7);
endmodule
