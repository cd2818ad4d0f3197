`timescale 1ns/1ps
// Rislok loop logic, clocked by the reference except for the modulator.
// In tracking, a window miss without lock first re-syncs the ring (run low for one reference period,
// restart on the next reference edge, PI back to its first gear with the integral kept), and a second
// miss starts an estimate. A new ratio or that second miss runs the relock sequence: replica counts
// over edges 1 to 5, product at 6, division at 7 and 8, ring stopped from 6 and restarted at 8.
module rislok_ctrl #(
    parameter int          LOCK_K = 2,
    parameter int          LOCK_L = 4,
    parameter logic [15:0] K_RATIO = 16'd16384,    // kL and kH stand-in, Q2.14
    parameter logic [7:0]  CF_RATIO = 8'd112       // coarse step in fine LSB, Q2.6
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        sdm_clk,
    input  logic        early,
    input  logic        in_window,
    input  logic [4:0]  n_ratio,
    input  logic [2:0]  preset_band,
    input  logic [6:0]  preset_coarse,
    input  logic [10:0] preset_fine,
    input  logic [9:0]  cnt_main,
    input  logic [4:0]  ph_main,
    input  logic [9:0]  cnt_l,
    input  logic [4:0]  ph_l,
    input  logic [9:0]  cnt_h,
    input  logic [4:0]  ph_h,
    output logic [2:0]  band,
    output logic [6:0]  coarse,
    output logic [4:0]  fine,
    output logic        run,
    output logic        rep_en,
    output logic [2:0]  rep_band,
    output logic        lock,
    output logic        cal_fail
);
    typedef enum logic [1:0] {TRACK, SYNC, ESTIMATE, BLANK} state_t;

    state_t     state;
    logic [3:0] step;
    logic [4:0] n;
    logic       hold, resynced;
    logic [1:0] stepped;            // band steps of this estimate: up, down

    // cold-start tables, stand-ins until calibration exists
    logic [2:0]  band_table [12:24];
    logic [15:0] k_l, k_h;

    assign k_l = K_RATIO;
    assign k_h = K_RATIO;

    // events
    logic ratio_valid, new_ratio, sample, miss;

    assign ratio_valid = n_ratio >= 5'd12 && n_ratio <= 5'd24;
    assign new_ratio   = state == TRACK && ratio_valid && n_ratio != n;
    assign sample      = state == TRACK && !cal_fail;
    assign miss        = sample && !in_window && !lock;

    // estimate
    logic        too_fast, too_slow;
    logic [6:0]  fea_coarse;
    logic [10:0] fea_fine;

    fea estimator (
        .clk(clk_ref), .rst_n,
        .first_read(state == ESTIMATE && step == 4'd1),
        .accumulate(state == ESTIMATE && step >= 4'd2 && step <= 4'd4),
        .product(state == ESTIMATE && step == 4'd5),
        .divide(state == ESTIMATE && step == 4'd6),
        .n, .k_l, .k_h, .cf_ratio(CF_RATIO),
        .cnt_l, .ph_l, .cnt_h, .ph_h,
        .too_fast, .too_slow,
        .coarse(fea_coarse), .fine(fea_fine)
    );

    // fine loop
    logic        start_sync, start_estimate, fea_done;
    logic [6:0]  pi_coarse;
    logic [10:0] pi_fine;
    logic [2:0]  gear;

    assign start_sync     = miss && !resynced;
    assign start_estimate = new_ratio || (miss && resynced);
    assign fea_done       = state == ESTIMATE && step == 4'd7;

    pi_filter loop_filter (
        .clk(clk_ref), .rst_n,
        .load(fea_done),
        .load_coarse(rst_n ? fea_coarse : preset_coarse),
        .load_fine(rst_n ? fea_fine : preset_fine),
        .sync(start_sync),
        .sample, .early, .lock,
        .cf_ratio(CF_RATIO),
        .coarse_next(pi_coarse), .fine_next(pi_fine), .gear
    );

    lock_filter #(.K(LOCK_K), .L(LOCK_L)) lock_flag (
        .clk(clk_ref), .rst_n,
        .clear(start_sync || start_estimate),
        .sample, .in_window, .lock
    );

    // Codes to the banks. The modulator buffers take the filter's next codes, which saves a period
    // of loop latency. In the second half of the division the estimate drives them directly, so they
    // settle while the ring is stopped and are in place when it restarts at edge 8.
    sigma_delta modulator (
        .clk_ref, .rst_n, .sdm_clk, .hold,
        .word_coarse(fea_done ? fea_coarse : pi_coarse),
        .word_fine(fea_done ? fea_fine : pi_fine),
        .coarse, .fine
    );

    // sequencer
    always_ff @(posedge clk_ref) begin
        if (!rst_n) begin
            state    <= BLANK;
            step     <= '0;
            n        <= ratio_valid ? n_ratio : 5'd24;
            hold     <= 1'b1;
            run      <= 1'b1;
            rep_en   <= 1'b0;
            rep_band <= preset_band;
            band     <= preset_band;
            resynced <= 1'b0;
            stepped  <= '0;
            cal_fail <= 1'b0;
            for (int i = 12; i <= 24; i++)
                band_table[i] <= preset_band;
        end else begin
            if (lock)
                resynced <= 1'b0;

            case (state)
                TRACK: begin
                    if (start_estimate) begin
                        state    <= ESTIMATE;
                        step     <= '0;
                        rep_en   <= 1'b1;
                        rep_band <= band_table[new_ratio ? n_ratio : n];
                        stepped  <= '0;
                        resynced <= 1'b0;
                        cal_fail <= 1'b0;
                        if (new_ratio)
                            n <= n_ratio;
                    end else if (start_sync) begin
                        state    <= SYNC;
                        step     <= '0;
                        run      <= 1'b0;
                        hold     <= 1'b1;
                        resynced <= 1'b1;
                    end
                end

                SYNC: begin
                    step <= step + 4'd1;
                    if (step == 4'd0)
                        run <= 1'b1;
                    else begin
                        hold  <= 1'b0;
                        state <= BLANK;
                    end
                end

                // Edge numbers below count from the edge that registered the new ratio.
                ESTIMATE: begin
                    step <= step + 4'd1;
                    case (step)
                        4'd5: begin
                            if (!too_fast && !too_slow) begin
                                run    <= 1'b0;
                                hold   <= 1'b1;
                                rep_en <= 1'b0;
                            end else if (too_fast && rep_band != 3'd7 && !stepped[1]) begin
                                rep_band   <= rep_band + 3'd1;
                                stepped[0] <= 1'b1;
                                step       <= '0;
                            end else if (too_slow && rep_band != 3'd0 && !stepped[0]) begin
                                rep_band   <= rep_band - 3'd1;
                                stepped[1] <= 1'b1;
                                step       <= '0;
                            end else begin
                                rep_en   <= 1'b0;
                                cal_fail <= 1'b1;
                                state    <= TRACK;
                            end
                        end
                        4'd6: begin
                            run           <= 1'b1;
                            band          <= rep_band;
                            band_table[n] <= rep_band;
                        end
                        4'd7: begin
                            hold  <= 1'b0;
                            state <= BLANK;
                        end
                        default: ;
                    endcase
                end

                // the detectors saw no feedback edge on the restarting reference edge
                BLANK: begin
                    hold  <= 1'b0;
                    state <= TRACK;
                end
            endcase
        end
    end
endmodule
