`timescale 1ns/1ps
// Cold-start calibration and the tables it fills. In every band the main ring is counted over 64
// reference periods at coarse 0, T/2 and T with the fine bank at mid-code and at T/2 with fine 0,
// and the two replicas over the first of those windows. While the next band is counted, one serial
// divider turns the counts into kL, kH, the coarse/fine step ratio, the bow and the ratios to the
// band below. The band table then takes, for each N, the band in which 40N has the largest margin.
// Until a cold start has run, the tables hold the stand-ins given as parameters.
module cold_start #(
    parameter logic [15:0] K_RATIO = 16'd16384,  // Q2.14
    parameter logic [7:0]  CF_RATIO = 8'd141,    // Q2.6
    parameter logic [15:0] BAND_UP = 16'd20480,  // 1.25 in Q2.14
    parameter logic [15:0] BAND_DOWN = 16'd13107 // 0.8 in Q2.14
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  preset_band,
    input  logic        start,
    output logic        done,
    output logic [2:0]  band,
    output logic [6:0]  coarse,
    output logic [11:0] fine,           // 6.6
    output logic        rep_en,
    input  logic [9:0]  cnt_main,
    input  logic [4:0]  ph_main,
    input  logic [9:0]  cnt_l,
    input  logic [4:0]  ph_l,
    input  logic [9:0]  cnt_h,
    input  logic [4:0]  ph_h,
    input  logic [4:0]  table_n,
    output logic [2:0]  table_band,
    output logic        table_holds,    // some band holds 40N
    input  logic        table_write,
    input  logic [4:0]  write_n,
    input  logic [2:0]  write_band,
    input  logic [2:0]  data_band,
    output logic [15:0] k_l,
    output logic [15:0] k_h,
    output logic [7:0]  cf_ratio,
    output logic signed [11:0] bow,
    output logic [15:0] up_low,
    output logic [15:0] up_high,
    output logic [15:0] down_low,
    output logic [15:0] down_high
);
    localparam int T = 127;
    localparam logic [11:0] FINE_MID = 12'd2048;

    // tables
    logic [2:0]  band_table [12:24];
    logic        holds [12:24];
    logic [15:0] zero [8], full [8], k_low [8], k_high [8];
    logic [15:0] ratio_up_low [8], ratio_up_high [8], ratio_down_low [8], ratio_down_high [8];
    logic [7:0]  cf [8];
    logic signed [11:0] bows [8];

    assign table_band  = band_table[table_n];
    assign table_holds = holds[table_n];
    assign k_l         = k_low[data_band];
    assign k_h         = k_high[data_band];
    assign cf_ratio    = cf[data_band];
    assign bow         = bows[data_band];
    assign up_low      = ratio_up_low[data_band];
    assign up_high     = ratio_up_high[data_band];
    assign down_low    = ratio_down_low[data_band];
    assign down_high   = ratio_down_high[data_band];

    // window settings
    logic       measuring, stored;
    logic [2:0] cal_band, last_band;
    logic [1:0] window, last_window;
    logic [6:0] tick;

    assign band   = cal_band;
    assign coarse = window == 2'd0 ? 7'd0 : (window == 2'd2 ? 7'(T) : 7'd64);
    assign fine   = window == 2'd3 ? 12'd0 : FINE_MID;
    assign rep_en = measuring && window == 2'd0;

    // counts over the window, as the estimator sums them
    logic [14:0] pos_main, pos_l, pos_h, last_main, last_l, last_h;
    logic [15:0] sum_main, sum_l, sum_h, total_main, total_l, total_h;

    count_merge merge_main (.cnt(cnt_main), .ph(ph_main), .tenths(pos_main));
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

    assign total_main = sum_main + 16'(advance(pos_main, last_main));
    assign total_l    = sum_l + 16'(advance(pos_l, last_l));
    assign total_h    = sum_h + 16'(advance(pos_h, last_h));

    // counts of the band just measured, for the divider
    logic [15:0] count_zero, count_mid, count_full, count_low, count_high;
    logic [15:0] post_zero, post_mid, post_full, post_fine0, post_low, post_high;
    logic [2:0]  post_band;
    logic        post_start, post_busy;

    // serial divider, one quotient bit a cycle
    localparam int AW = 62;
    localparam int DW = 57;

    logic [2:0]    operation;
    logic [4:0]    bits_left;
    logic [DW:0]   remainder;
    logic [DW-1:0] divisor;
    logic [15:0]   low_bits, quotient;
    logic          negative;

    logic [AW-1:0] load_dividend;
    logic [DW-1:0] load_divisor;
    logic [4:0]    load_bits;
    logic          load_negative, load_skip;

    // operands of each division
    logic [15:0]        below_zero, below_full;
    logic [31:0]        zero_full;
    logic signed [41:0] bow_num;
    logic [41:0]        bow_mag;

    assign below_zero = zero[post_band - 3'd1];
    assign below_full = full[post_band - 3'd1];
    assign zero_full  = 32'(post_zero) * 32'(post_full);
    assign bow_num    = 42'(T) * 42'(zero_full) - 42'(post_mid) * (42'(63) * 42'(post_full) + 42'(64) * 42'(post_zero));
    assign bow_mag    = bow_num < 0 ? 42'(-bow_num) : 42'(bow_num);

    always_comb begin
        load_negative = 1'b0;
        load_skip     = 1'b0;
        load_bits     = 5'd16;
        case (operation)
            3'd0: begin     // kL
                load_dividend = (AW'(post_full) << 14) + AW'(post_low >> 1);
                load_divisor  = DW'(post_low);
            end
            3'd1: begin     // kH
                load_dividend = (AW'(post_zero) << 14) + AW'(post_high >> 1);
                load_divisor  = DW'(post_high);
            end
            3'd2: begin     // coarse/fine step ratio, fine steps counted from fine 0 to mid-code
                load_divisor  = DW'(T) * DW'(zero_full) * DW'(post_fine0 - post_mid);
                load_dividend = ((AW'(post_zero - post_full) * AW'(post_mid) * AW'(post_fine0)) << 11)
                                + AW'(load_divisor >> 1);
                load_bits     = 5'd8;
                load_skip     = post_fine0 <= post_mid || post_zero <= post_full;
            end
            3'd3: begin     // bow
                load_divisor  = DW'(T) * DW'(post_mid) * DW'(post_zero - post_full);
                load_dividend = (AW'(bow_mag) << 14) + AW'(load_divisor >> 1);
                load_bits     = 5'd12;
                load_negative = bow_num < 0;
                load_skip     = post_zero <= post_full;
            end
            3'd4: begin     // from the band below up to this one
                load_dividend = (AW'(post_full) << 14) + AW'(below_full >> 1);
                load_divisor  = DW'(below_full);
            end
            3'd5: begin
                load_dividend = (AW'(post_zero) << 14) + AW'(below_zero >> 1);
                load_divisor  = DW'(below_zero);
            end
            3'd6: begin     // from this band down
                load_dividend = (AW'(below_full) << 14) + AW'(post_full >> 1);
                load_divisor  = DW'(post_full);
            end
            default: begin
                load_dividend = (AW'(below_zero) << 14) + AW'(post_zero >> 1);
                load_divisor  = DW'(post_zero);
            end
        endcase
    end

    logic [DW:0] trial;
    logic        overflow;

    assign trial    = {remainder[DW-1:0], low_bits[15]};
    assign overflow = (load_dividend >> load_bits) >= AW'(load_divisor) || load_divisor == '0 || load_skip;

    // band choice for the table fill
    logic [4:0]  fill_n;
    logic [2:0]  best_band;
    logic signed [17:0] best_margin;

    always_comb begin
        logic signed [17:0] target, margin, above, below;
        target      = 18'(fill_n) * 18'sd640;
        best_band   = '0;
        best_margin = -18'sd131072;
        for (int b = 0; b < 8; b++) begin
            above  = 18'(signed'({2'b00, zero[b]})) - target;
            below  = target - 18'(signed'({2'b00, full[b]}));
            margin = above < below ? above : below;
            if (margin > best_margin) begin
                best_margin = margin;
                best_band   = 3'(b);
            end
        end
    end

    logic filling;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            measuring  <= 1'b0;
            stored     <= 1'b1;
            last_band  <= '0;
            last_window <= '0;
            cal_band   <= '0;
            window     <= '0;
            tick       <= '0;
            last_main  <= '0;
            last_l     <= '0;
            last_h     <= '0;
            sum_main   <= '0;
            sum_l      <= '0;
            sum_h      <= '0;
            count_zero <= '0;
            count_mid  <= '0;
            count_full <= '0;
            count_low  <= '0;
            count_high <= '0;
            post_zero  <= '0;
            post_mid   <= '0;
            post_full  <= '0;
            post_fine0 <= '0;
            post_low   <= '0;
            post_high  <= '0;
            post_band  <= '0;
            post_start <= 1'b0;
            post_busy  <= 1'b0;
            operation  <= '0;
            bits_left  <= '0;
            remainder  <= '0;
            divisor    <= '0;
            low_bits   <= '0;
            quotient   <= '0;
            negative   <= 1'b0;
            filling    <= 1'b0;
            fill_n     <= '0;
            done       <= 1'b0;
            for (int b = 0; b < 8; b++) begin
                zero[b]            <= '0;
                full[b]            <= '0;
                k_low[b]           <= K_RATIO;
                k_high[b]          <= K_RATIO;
                cf[b]              <= CF_RATIO;
                bows[b]            <= '0;
                ratio_up_low[b]    <= BAND_UP;
                ratio_up_high[b]   <= BAND_UP;
                ratio_down_low[b]  <= BAND_DOWN;
                ratio_down_high[b] <= BAND_DOWN;
            end
            for (int i = 12; i <= 24; i++) begin
                band_table[i] <= preset_band;
                holds[i]      <= 1'b1;
            end
        end else begin
            done       <= 1'b0;
            post_start <= 1'b0;

            // Counting. A window's codes are set on the edge that starts it and the ring runs a whole
            // period on them before its first read, which the logic takes an edge later. So the reads
            // of a window run from tick 1 to tick 0 of the next window, on which its count is stored.
            if (start) begin
                measuring <= 1'b1;
                stored    <= 1'b1;
                cal_band  <= '0;
                window    <= '0;
                tick      <= '0;
            end else if (measuring) begin
                last_main <= pos_main;
                last_l    <= pos_l;
                last_h    <= pos_h;
                tick      <= tick == 7'd64 ? 7'd0 : tick + 7'd1;
                if (tick == 7'd1) begin
                    sum_main <= '0;
                    sum_l    <= '0;
                    sum_h    <= '0;
                end else begin
                    sum_main <= total_main;
                    sum_l    <= total_l;
                    sum_h    <= total_h;
                end

                if (tick == 7'd64) begin
                    window      <= window + 2'd1;
                    last_window <= window;
                    last_band   <= cal_band;
                    stored      <= 1'b0;
                    if (window == 2'd3)
                        cal_band <= cal_band + 3'd1;
                end

                if (tick == 7'd0 && !stored) begin
                    stored <= 1'b1;
                    case (last_window)
                        2'd0: begin
                            count_zero <= total_main;
                            count_low  <= total_l;
                            count_high <= total_h;
                        end
                        2'd1: count_mid  <= total_main;
                        2'd2: count_full <= total_main;
                        default: begin
                            post_zero       <= count_zero;
                            post_mid        <= count_mid;
                            post_full       <= count_full;
                            post_fine0      <= total_main;
                            post_low        <= count_low;
                            post_high       <= count_high;
                            post_band       <= last_band;
                            post_start      <= 1'b1;
                            zero[last_band] <= count_zero;
                            full[last_band] <= count_full;
                            if (last_band == 3'd7)
                                measuring <= 1'b0;
                        end
                    endcase
                end
            end

            // Divisions of one band, operations 4 to 7 only above band 0
            if (post_start) begin
                post_busy <= 1'b1;
                operation <= '0;
                bits_left <= '0;
            end else if (post_busy) begin
                if (bits_left == '0) begin
                    divisor   <= load_divisor;
                    negative  <= load_negative;
                    quotient  <= '0;
                    if (overflow) begin
                        remainder <= '0;
                        low_bits  <= '0;
                        quotient  <= load_skip ? '0 : '1;
                        bits_left <= 5'd1;
                    end else begin
                        remainder <= (DW+1)'(load_dividend >> load_bits);
                        low_bits  <= 16'(load_dividend << (5'd16 - load_bits));
                        bits_left <= load_bits + 5'd1;
                    end
                end else if (bits_left != 5'd1) begin
                    if (trial >= (DW+1)'(divisor)) begin
                        remainder <= trial - (DW+1)'(divisor);
                        quotient  <= {quotient[14:0], 1'b1};
                    end else begin
                        remainder <= trial;
                        quotient  <= {quotient[14:0], 1'b0};
                    end
                    low_bits  <= low_bits << 1;
                    bits_left <= bits_left - 5'd1;
                end else begin
                    // store the quotient of this operation
                    bits_left <= '0;
                    case (operation)
                        3'd0: k_low[post_band]  <= quotient;
                        3'd1: k_high[post_band] <= quotient;
                        3'd2: cf[post_band]     <= quotient > 16'd255 ? 8'd255 : quotient[7:0];
                        3'd3: bows[post_band]   <= negative ? -12'(quotient > 16'd2047 ? 16'd2047 : quotient)
                                                            : 12'(quotient > 16'd2047 ? 16'd2047 : quotient);
                        3'd4: ratio_up_low[post_band - 3'd1]  <= quotient;
                        3'd5: ratio_up_high[post_band - 3'd1] <= quotient;
                        3'd6: ratio_down_low[post_band]       <= quotient;
                        default: ratio_down_high[post_band]   <= quotient;
                    endcase
                    operation <= operation + 3'd1;
                    if (operation == 3'd7 || (operation == 3'd3 && post_band == 3'd0)) begin
                        post_busy <= 1'b0;
                        if (post_band == 3'd7) begin
                            filling <= 1'b1;
                            fill_n  <= 5'd12;
                        end
                    end
                end
            end

            // band table
            if (filling) begin
                band_table[fill_n] <= best_band;
                holds[fill_n]      <= best_margin > 0;
                fill_n             <= fill_n + 5'd1;
                if (fill_n == 5'd24) begin
                    filling <= 1'b0;
                    done    <= 1'b1;
                end
            end else if (table_write)
                band_table[write_n] <= write_band;
        end
    end
endmodule
