`timescale 1ns/1ps
// Rislok loop logic. The sequencer and the estimator run on the reference, the fine loop (strobe,
// PI filter, lock filter and modulator) on the ring's sdm_clk, so that a detector decision reaches
// the bank 4.5 to 7.5 ring cycles after its feedback edge. After reset a cold start fills the band
// table, unless cal_bypass is strapped high. A new ratio or a wake runs the relock sequence: replica
// counts over edges 1 to 5, product at 6, division at 7 and 8, ring stopped from the falling edge
// after 6 and restarted at 8. In tracking, a lost window first re-syncs the ring with the integral
// kept, a second loss starts an estimate, and a coarse code stuck at either end of the band
// starts one in the adjacent band. An estimate that would go back to the band the loop has just
// left, before the flag is seen in the new one, raises cal_fail and holds the loop until the next ratio.
module rislok_ctrl #(
    parameter int          ACQ_GEAR = 0,        // floor of the gear shift before lock
    parameter logic [15:0] K_RATIO = 16'd16384, // kL and kH stand-in, Q2.14
    parameter logic [7:0]  CF_RATIO = 8'd141,   // coarse step in fine LSB, Q2.6
    parameter logic [15:0] BAND_UP = 16'd20480, // stand-in ratio of adjacent bands, Q2.14
    parameter logic [15:0] BAND_DOWN = 16'd13107
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        cal_bypass,
    input  logic        sdm_clk,
    input  logic        fb,
    input  logic        early,
    input  logic        in_window,
    input  logic        in_near,
    input  logic        reg_we,
    input  logic [2:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,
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
    output logic        cal_fail,
    output logic        reg_error,
    output logic [3:0]  lock_m
);
    typedef enum logic [2:0] {TRACK, SYNC, ESTIMATE, BLANK, CALIBRATE, PARK} state_t;

    state_t     state;
    logic [3:0] step;
    logic [4:0] n;
    logic       resynced;
    logic [1:0] stepped;            // band steps of this estimate: up, down
    logic       scaled;             // the product is taken from counts moved to another band
    logic       frozen;             // an estimate found no band, the loop is held until the next ratio
    logic [2:0] left_band;          // band last stepped out of, until the flag is seen again
    logic       left_valid;
    logic       bypass;
    logic       missed, lost_meta, lost, lock_meta, lock_seen;

    always_ff @(posedge clk_ref)
        if (!rst_n)
            bypass <= cal_bypass;

    // registers
    logic [4:0] n_next;
    logic [2:0] lock_k, lock_l, kp_first, track_gear;
    logic       park_next;
    logic [1:0] activity;
    logic [2:0] band_q, rep_band_q;
    logic       rep_en_q, ring_clear;

    assign activity = state == TRACK ? 2'd0 : (state == PARK ? 2'd3
                      : (state == BLANK || state == CALIBRATE ? 2'd2 : 2'd1));

    regs registers (
        .clk(clk_ref), .rst_n, .ring_held(ring_clear),
        .we(reg_we), .addr(reg_addr), .wdata(reg_wdata), .rdata(reg_rdata),
        .lock(lock_seen), .cal_fail, .band(band_q), .state(activity),
        .n(), .m(lock_m), .k(lock_k), .l(lock_l), .kp_first, .track_gear,
        .park(), .reg_error, .n_next, .park_next
    );

    // cold start and the tables
    logic        calibrating, cal_done, cal_rep_en, holds;
    logic [2:0]  cal_band, table_band;
    logic [6:0]  cal_coarse;
    logic [11:0] cal_fine;
    logic [15:0] k_l, k_h, up_low, up_high, down_low, down_high;
    logic [7:0]  cf_ratio;
    logic signed [11:0] bow;
    logic [4:0]  table_n;
    logic        table_write;

    assign calibrating = state == CALIBRATE;

    cold_start #(.K_RATIO(K_RATIO), .CF_RATIO(CF_RATIO), .BAND_UP(BAND_UP), .BAND_DOWN(BAND_DOWN)) calibration (
        .clk(clk_ref), .rst_n, .preset_band,
        .start(state == BLANK && !bypass), .done(cal_done),
        .band(cal_band), .coarse(cal_coarse), .fine(cal_fine), .rep_en(cal_rep_en),
        .cnt_main, .ph_main, .cnt_l, .ph_l, .cnt_h, .ph_h,
        .table_n, .table_band, .table_holds(holds),
        .table_write, .write_n(n), .write_band(rep_band_q),
        .data_band(rep_band_q), .k_l, .k_h, .cf_ratio, .bow, .up_low, .up_high, .down_low, .down_high
    );

    // The cold start drives the ring and the replicas directly, while the ring side is held.
    assign band     = calibrating ? cal_band : band_q;
    assign rep_band = calibrating ? cal_band : rep_band_q;
    assign rep_en   = calibrating ? cal_rep_en : rep_en_q;

    // Ring-domain controls. Both are registered here and clear the ring side asynchronously.
    // ring_clear rises at the start of a sync or an estimate and stays high through cal_fail;
    // ring_reload is high while the estimate's word goes in. Both fall only on the restarting
    // reference edge, while the ring is still stopped, and the first sdm_clk edge comes a ring
    // cycle or more later: that recovery margin is a path the flow must check.
    logic ring_reload, ring_hold;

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

    // Band ends from the ring side, through synchronisers like the loss
    logic band_low, band_high, low_meta, high_meta, need_lower, need_higher;

    always_ff @(posedge clk_ref) begin
        if (!rst_n) begin
            low_meta    <= 1'b0;
            need_lower  <= 1'b0;
            high_meta   <= 1'b0;
            need_higher <= 1'b0;
        end else begin
            low_meta    <= band_low;
            need_lower  <= low_meta;
            high_meta   <= band_high;
            need_higher <= high_meta;
        end
    end

    // events
    logic new_ratio, refused, wake, band_step, start_sync, start_estimate;
    logic [2:0] step_band;

    // A ratio that no band holds is refused: cal_fail rises and the loop stays on the old ratio.
    assign table_n        = n_next;
    assign refused        = n_next != n && !holds;
    assign new_ratio      = state == TRACK && n_next != n && holds;
    assign wake           = state == PARK && !park_next;
    assign band_step      = state == TRACK && !frozen && ((need_higher && band_q != 3'd7)
                                                          || (need_lower && band_q != 3'd0));
    assign step_band      = need_higher ? band_q + 3'd1 : band_q - 3'd1;
    assign start_sync     = state == TRACK && !frozen && lost && !resynced;
    assign start_estimate = new_ratio || band_step || (state == TRACK && !frozen && lost && resynced);

    // moves back into the band just left
    logic back_step, back_up, back_down;

    assign back_step = left_valid && step_band == left_band;
    assign back_up   = left_valid && rep_band_q + 3'd1 == left_band;
    assign back_down = left_valid && rep_band_q - 3'd1 == left_band;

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
        .use_scaled(scaled),
        .n, .k_l, .k_h, .cf_ratio, .bow, .up_low, .up_high, .down_low, .down_high,
        .cnt_l, .ph_l, .cnt_h, .ph_h,
        .too_fast, .too_slow,
        .coarse(fea_coarse), .fine(fea_fine)
    );

    // Word of the estimate. From the edge of the first division on it is the estimator's output, which
    // changes only on a division, while the ring is stopped, so nothing on its path moves on the
    // restarting edge, where the bank latch closes. Before that it is the presets, or the cold start's
    // codes while the ring side is held.
    logic        estimated;
    logic [6:0]  preset_coarse_q, word_coarse;
    logic [11:0] preset_fine_q, word_fine;

    assign word_coarse = estimated ? fea_coarse : (calibrating ? cal_coarse : preset_coarse_q);
    assign word_fine   = estimated ? fea_fine : (calibrating ? cal_fine : preset_fine_q);

    // fine loop, ring domain
    logic       strobe;
    logic [6:0] pi_coarse, direct_coarse;
    logic [11:0] pi_fine, direct_fine;
    logic [2:0] gear;

    fb_strobe detector_strobe (
        .sdm_clk, .clear(ring_hold), .fb, .strobe
    );

    // K, L and the gains come from copies that change only while the ring side is held
    lock_filter lock_flag (
        .sdm_clk, .k(lock_k), .l(lock_l), .clear(ring_hold), .strobe, .in_window, .lock, .missed
    );

    pi_filter #(.ACQ_GEAR(ACQ_GEAR)) loop_filter (
        .sdm_clk, .clear(ring_hold), .reload(ring_reload),
        .strobe, .early, .near(in_near), .lock, .kp_first, .track_gear,
        .cf_ratio,
        .base_coarse(word_coarse), .base_fine(word_fine),
        .coarse(pi_coarse), .fine(pi_fine),
        .direct_coarse, .direct_fine, .gear, .band_low, .band_high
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
            n           <= 5'd24;
            ring_clear  <= 1'b1;
            ring_reload <= 1'b1;
            run_request <= 1'b1;
            rep_en_q    <= 1'b0;
            rep_band_q  <= preset_band;
            band_q      <= preset_band;
            preset_coarse_q <= preset_coarse;
            preset_fine_q   <= preset_fine;
            estimated   <= 1'b0;
            resynced    <= 1'b0;
            stepped     <= '0;
            scaled      <= 1'b0;
            frozen      <= 1'b0;
            left_band   <= '0;
            left_valid  <= 1'b0;
            cal_fail    <= 1'b0;
        end else begin
            if (lock_seen)
                resynced <= 1'b0;

            // The flag is still seen for two edges after an estimate has cleared it.
            if (lock_seen && state == TRACK)
                left_valid <= 1'b0;

            case (state)
                TRACK: begin
                    if (park_next) begin
                        state       <= PARK;
                        ring_clear  <= 1'b1;
                        run_request <= 1'b0;
                    end else if (start_estimate) begin
                        state      <= ESTIMATE;
                        step       <= '0;
                        ring_clear <= 1'b1;
                        rep_en_q   <= 1'b1;
                        rep_band_q <= band_step && !new_ratio ? step_band : table_band;
                        stepped    <= '0;
                        scaled     <= 1'b0;
                        resynced   <= 1'b0;
                        frozen     <= 1'b0;
                        cal_fail   <= 1'b0;
                        if (new_ratio) begin
                            n          <= n_next;
                            left_valid <= 1'b0;
                        end else if (band_step && !back_step) begin
                            left_band  <= band_q;
                            left_valid <= 1'b1;
                        end
                    end else if (start_sync) begin
                        state       <= SYNC;
                        step        <= '0;
                        ring_clear  <= 1'b1;
                        run_request <= 1'b0;
                        resynced    <= 1'b1;
                    end else if (refused)
                        cal_fail <= 1'b1;
                    else if (!frozen)
                        cal_fail <= 1'b0;
                end

                // The ring is stopped by the phase sync and its side is held. A wake runs the relock
                // sequence from edge 0, on the new ratio when some band holds it.
                PARK: begin
                    if (wake) begin
                        state      <= ESTIMATE;
                        step       <= '0;
                        rep_en_q   <= 1'b1;
                        rep_band_q <= holds ? table_band : band_q;
                        stepped    <= '0;
                        scaled     <= 1'b0;
                        resynced   <= 1'b0;
                        frozen     <= 1'b0;
                        left_valid <= 1'b0;
                        cal_fail   <= refused;
                        if (holds)
                            n <= n_next;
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

                // Edge numbers below count from the edge that registered the new ratio. A band step
                // at edge 6 holds step 5 for one more edge, so the rest of the sequence comes one later.
                ESTIMATE: begin
                    step <= step + 4'd1;
                    case (step)
                        4'd5: begin
                            if (left_valid && rep_band_q == left_band) begin
                                // a coarse-end step back into the band just left
                                rep_en_q <= 1'b0;
                                cal_fail <= 1'b1;
                                frozen   <= 1'b1;
                                state    <= TRACK;
                            end else if (!too_fast && !too_slow) begin
                                run_request <= 1'b0;
                                rep_en_q    <= 1'b0;
                            end else if (too_fast && rep_band_q != 3'd7 && !stepped[1] && !back_up) begin
                                left_band  <= rep_band_q;
                                left_valid <= 1'b1;
                                rep_band_q <= rep_band_q + 3'd1;
                                rep_en_q   <= 1'b0;
                                stepped[0] <= 1'b1;
                                scaled     <= 1'b1;
                                step       <= 4'd5;
                            end else if (too_slow && rep_band_q != 3'd0 && !stepped[0] && !back_down) begin
                                left_band  <= rep_band_q;
                                left_valid <= 1'b1;
                                rep_band_q <= rep_band_q - 3'd1;
                                rep_en_q   <= 1'b0;
                                stepped[1] <= 1'b1;
                                scaled     <= 1'b1;
                                step       <= 4'd5;
                            end else begin
                                // The ring runs on, frozen, until the next ratio. A step back into the band
                                // just left ends here too, because that band has failed this ratio as well
                                // and going back would only repeat the two relocks.
                                rep_en_q <= 1'b0;
                                cal_fail <= 1'b1;
                                frozen   <= 1'b1;
                                state    <= TRACK;
                            end
                        end
                        4'd6: begin
                            run_request <= 1'b1;
                            ring_reload <= 1'b1;
                            band_q      <= rep_band_q;
                            estimated   <= 1'b1;
                        end
                        4'd7: begin
                            ring_clear  <= 1'b0;
                            ring_reload <= 1'b0;
                            state       <= TRACK;
                        end
                        default: ;
                    endcase
                end

                // First edge after reset. A ratio written on this edge is taken without an estimate.
                BLANK: begin
                    n <= n_next;
                    if (bypass) begin
                        ring_clear  <= 1'b0;
                        ring_reload <= 1'b0;
                        state       <= TRACK;
                    end else
                        state <= CALIBRATE;
                end

                // The ring runs free on the cold start's codes, then the relock sequence starts on N.
                CALIBRATE: begin
                    if (cal_done) begin
                        if (holds) begin
                            state      <= ESTIMATE;
                            step       <= '0;
                            rep_en_q   <= 1'b1;
                            rep_band_q <= table_band;
                            n          <= n_next;
                        end else begin
                            state    <= TRACK;
                            cal_fail <= 1'b1;
                            frozen   <= 1'b1;
                        end
                    end
                end

                default: state <= TRACK;
            endcase
        end
    end

    assign table_write = state == ESTIMATE && step == 4'd6;
endmodule
