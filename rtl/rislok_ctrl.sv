`timescale 1ns/1ps
// Rislok loop logic. The sequencer and the estimator run on the reference, the fine loop (strobe,
// PI filter, lock filter and modulator) on the ring's sdm_clk, so that a detector decision reaches
// the bank 4.5 to 7.5 ring cycles after its feedback edge. A new ratio runs the relock sequence:
// replica counts over edges 1 to 5, product at 6, division at 7 and 8, ring stopped from the falling
// edge after 6 and restarted at 8. In tracking, a lost window first re-syncs the ring with the integral kept, and a
// second loss starts an estimate.
module rislok_ctrl #(
    parameter int          LOCK_K = 2,
    parameter int          LOCK_L = 4,
    parameter int          KP_FIRST = 3,        // first gear Kp, fine LSB
    parameter int          ACQ_GEAR = 0,        // floor of the gear shift before lock
    parameter int          TRACK_GEAR = 5,      // floor once lock is flagged
    parameter logic [15:0] K_RATIO = 16'd16384, // kL and kH stand-in, Q2.14
    parameter logic [7:0]  CF_RATIO = 8'd141    // coarse step in fine LSB, Q2.6
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        sdm_clk,
    input  logic        fb,
    input  logic        early,
    input  logic        in_window,
    input  logic [4:0]  n_ratio,
    input  logic [2:0]  preset_band,
    input  logic [6:0]  preset_coarse,
    input  logic [11:0] preset_fine,
    input  logic [9:0]  cnt_main,
    input  logic [4:0]  ph_main,
    input  logic [9:0]  cnt_l,
    input  logic [4:0]  ph_l,
    input  logic [9:0]  cnt_h,
    input  logic [4:0]  ph_h,
    output logic [2:0]  band,
    output logic [6:0]  coarse,
    output logic [5:0]  fine,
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
    logic       resynced;
    logic [1:0] stepped;            // band steps of this estimate: up, down

    // cold-start tables, stand-ins until calibration exists
    logic [2:0]  band_table [12:24];
    logic [15:0] k_l, k_h;

    assign k_l = K_RATIO;
    assign k_h = K_RATIO;

    // Ring-domain controls. Both are registered here and clear the ring side asynchronously.
    // ring_clear rises at the start of a sync or an estimate and stays high through cal_fail;
    // ring_reload is high while the estimate's word goes in. Both fall only on the restarting
    // reference edge, while the ring is still stopped, and the first sdm_clk edge comes a ring
    // cycle or more later: that recovery margin is a path the flow must check.
    logic ring_clear, ring_reload, ring_hold;

    // The ring may run when reset ends, so the ring side also waits for a release synchronised to
    // sdm_clk. ring_reload needs none: with the strobe held off, its flops keep their cleared value.
    logic in_reset, ring_reset_meta, ring_reset_n;

    always_ff @(posedge clk_ref)
        in_reset <= !rst_n;

    always_ff @(posedge sdm_clk or posedge in_reset) begin
        if (in_reset) begin
            ring_reset_meta <= 1'b0;
            ring_reset_n    <= 1'b0;
        end else begin
            ring_reset_meta <= 1'b1;
            ring_reset_n    <= ring_reset_meta;
        end
    end

    assign ring_hold = ring_clear || !ring_reset_n;

    // Status from the ring side, two-flop synchronisers. missed is cleared with the ring side at a
    // sync or an estimate, so lost is low again by the restarting edge.
    logic missed, lost_meta, lost, lock_meta, lock_seen;

    always_ff @(posedge clk_ref) begin
        if (!rst_n) begin
            lost_meta <= 1'b0;
            lost      <= 1'b0;
        end else begin
            lost_meta <= missed;
            lost      <= lost_meta;
        end
    end

    always_ff @(posedge clk_ref) begin
        if (!rst_n) begin
            lock_meta <= 1'b0;
            lock_seen <= 1'b0;
        end else begin
            lock_meta <= lock;
            lock_seen <= lock_meta;
        end
    end

    // The phase sync's start flop is clocked by the rising reference edge and cleared by run, so run
    // leaves on the falling edge. Launched on the rising edge, its clear was released within the start
    // flop's removal time at ss, and the ring started one edge early.
    logic run_request;

    always_ff @(negedge clk_ref)
        run <= run_request;

    // events
    logic ratio_valid, new_ratio, start_sync, start_estimate, fea_done;

    assign ratio_valid    = n_ratio >= 5'd12 && n_ratio <= 5'd24;
    assign new_ratio      = state == TRACK && ratio_valid && n_ratio != n;
    assign start_sync     = state == TRACK && !cal_fail && lost && !resynced;
    assign start_estimate = new_ratio || (state == TRACK && !cal_fail && lost && resynced);
    assign fea_done       = state == ESTIMATE && step == 4'd7;

    // estimate
    logic        too_fast, too_slow;
    logic [6:0]  fea_coarse;
    logic [11:0] fea_fine;

    fea #(.FINE_BITS(6)) estimator (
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

    // Word of the estimate. It changes only while the ring is stopped: in the second half of the
    // division the estimator drives it directly, and the restarting edge registers the same value.
    logic [6:0]  base_coarse, word_coarse;
    logic [11:0] base_fine, word_fine;

    assign word_coarse = fea_done ? fea_coarse : base_coarse;
    assign word_fine   = fea_done ? fea_fine : base_fine;

    // fine loop, ring domain
    logic       strobe;
    logic [6:0] pi_coarse, direct_coarse;
    logic [11:0] pi_fine, direct_fine;
    logic [2:0] gear;

    fb_strobe detector_strobe (
        .sdm_clk, .clear(ring_hold), .fb, .strobe
    );

    lock_filter #(.K(LOCK_K), .L(LOCK_L)) lock_flag (
        .sdm_clk, .clear(ring_hold), .strobe, .in_window, .lock, .missed
    );

    pi_filter #(.KP_FIRST(KP_FIRST), .ACQ_GEAR(ACQ_GEAR), .TRACK_GEAR(TRACK_GEAR)) loop_filter (
        .sdm_clk, .clear(ring_hold), .reload(ring_reload),
        .strobe, .early, .lock,
        .cf_ratio(CF_RATIO),
        .base_coarse(word_coarse), .base_fine(word_fine),
        .coarse(pi_coarse), .fine(pi_fine),
        .direct_coarse, .direct_fine, .gear
    );

    sigma_delta modulator (
        .sdm_clk, .clear(ring_hold),
        .word_coarse(pi_coarse), .word_fine(pi_fine),
        .direct_coarse, .direct_fine,
        .coarse, .fine
    );

    // sequencer
    always_ff @(posedge clk_ref) begin
        if (!rst_n) begin
            state       <= BLANK;
            step        <= '0;
            n           <= ratio_valid ? n_ratio : 5'd24;
            ring_clear  <= 1'b1;
            ring_reload <= 1'b1;
            run_request <= 1'b1;
            rep_en      <= 1'b0;
            rep_band    <= preset_band;
            band        <= preset_band;
            base_coarse <= preset_coarse;
            base_fine   <= preset_fine;
            resynced    <= 1'b0;
            stepped     <= '0;
            cal_fail    <= 1'b0;
            for (int i = 12; i <= 24; i++)
                band_table[i] <= preset_band;
        end else begin
            if (lock_seen)
                resynced <= 1'b0;

            case (state)
                TRACK: begin
                    if (start_estimate) begin
                        state      <= ESTIMATE;
                        step       <= '0;
                        ring_clear <= 1'b1;
                        rep_en     <= 1'b1;
                        rep_band   <= band_table[new_ratio ? n_ratio : n];
                        stepped    <= '0;
                        resynced   <= 1'b0;
                        cal_fail   <= 1'b0;
                        if (new_ratio)
                            n <= n_ratio;
                    end else if (start_sync) begin
                        state       <= SYNC;
                        step        <= '0;
                        ring_clear  <= 1'b1;
                        run_request <= 1'b0;
                        resynced    <= 1'b1;
                    end
                end

                SYNC: begin
                    step <= step + 4'd1;
                    if (step == 4'd0)
                        run_request <= 1'b1;
                    else begin
                        ring_clear <= 1'b0;
                        state      <= TRACK;
                    end
                end

                // Edge numbers below count from the edge that registered the new ratio.
                ESTIMATE: begin
                    step <= step + 4'd1;
                    case (step)
                        4'd5: begin
                            if (!too_fast && !too_slow) begin
                                run_request <= 1'b0;
                                rep_en      <= 1'b0;
                            end else if (too_fast && rep_band != 3'd7 && !stepped[1]) begin
                                rep_band   <= rep_band + 3'd1;
                                stepped[0] <= 1'b1;
                                step       <= '0;
                            end else if (too_slow && rep_band != 3'd0 && !stepped[0]) begin
                                rep_band   <= rep_band - 3'd1;
                                stepped[1] <= 1'b1;
                                step       <= '0;
                            end else begin
                                // the ring runs on, frozen, until the next ratio
                                rep_en   <= 1'b0;
                                cal_fail <= 1'b1;
                                state    <= TRACK;
                            end
                        end
                        4'd6: begin
                            run_request   <= 1'b1;
                            ring_reload   <= 1'b1;
                            band          <= rep_band;
                            band_table[n] <= rep_band;
                        end
                        4'd7: begin
                            base_coarse <= fea_coarse;
                            base_fine   <= fea_fine;
                            ring_clear  <= 1'b0;
                            ring_reload <= 1'b0;
                            state       <= TRACK;
                        end
                        default: ;
                    endcase
                end

                // first edge after reset
                BLANK: begin
                    ring_clear  <= 1'b0;
                    ring_reload <= 1'b0;
                    state       <= TRACK;
                end
            endcase
        end
    end
endmodule
