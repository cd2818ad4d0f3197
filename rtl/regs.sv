`timescale 1ns/1ps
// Control registers on clk_ref. A write outside a field's range is refused: the field keeps its
// value and the sticky reg_error is set, until a write of 1 to its bit in the status register.
// n_next and park_next show an accepted write on the edge that takes it, so that the sequencer
// can start a relock on that same edge. K, L and the two gains reach the filters on sdm_clk through
// copies that follow the fields only while the ring side is held (sync, estimate, park, cold start).
// A write while the loop runs therefore reads back at once but acts from the next sync or relock.
module regs (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ring_held,
    input  logic       we,
    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    input  logic       lock,
    input  logic       cal_fail,
    input  logic [2:0] band,
    input  logic [1:0] state,
    output logic [4:0] n,
    output logic [3:0] m,
    output logic [2:0] k,               // ring-domain copies
    output logic [2:0] l,
    output logic [2:0] kp_first,
    output logic [2:0] track_gear,
    output logic       park,
    output logic       reg_error,
    output logic [4:0] n_next,
    output logic       park_next
);
    localparam logic [2:0] ADDR_N = 3'd0, ADDR_M = 3'd1, ADDR_K = 3'd2, ADDR_L = 3'd3,
                           ADDR_KP = 3'd4, ADDR_GEAR = 3'd5, ADDR_PARK = 3'd6, ADDR_STATUS = 3'd7;

    // range of each field
    logic in_range;

    always_comb begin
        case (addr)
            ADDR_N:    in_range = wdata >= 8'd12 && wdata <= 8'd24;
            ADDR_M:    in_range = wdata >= 8'd1 && wdata <= 8'd15;
            ADDR_K,
            ADDR_L,
            ADDR_KP:   in_range = wdata >= 8'd1 && wdata <= 8'd7;
            ADDR_GEAR: in_range = wdata >= 8'd1 && wdata <= 8'd7;
            ADDR_PARK: in_range = wdata <= 8'd1;
            default:   in_range = 1'b1;
        endcase
    end

    logic [2:0] k_field, l_field, kp_field, gear_field;
    logic       accept;

    assign accept    = we && in_range;
    assign n_next    = accept && addr == ADDR_N ? wdata[4:0] : n;
    assign park_next = accept && addr == ADDR_PARK ? wdata[0] : park;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            n          <= 5'd24;
            m          <= 4'd8;
            k_field    <= 3'd2;
            l_field    <= 3'd4;
            kp_field   <= 3'd3;
            gear_field <= 3'd5;
            park       <= 1'b0;
            reg_error  <= 1'b0;
        end else if (we) begin
            if (!in_range)
                reg_error <= 1'b1;
            else
                case (addr)
                    ADDR_N:      n          <= wdata[4:0];
                    ADDR_M:      m          <= wdata[3:0];
                    ADDR_K:      k_field    <= wdata[2:0];
                    ADDR_L:      l_field    <= wdata[2:0];
                    ADDR_KP:     kp_field   <= wdata[2:0];
                    ADDR_GEAR:   gear_field <= wdata[2:0];
                    ADDR_PARK:   park       <= wdata[0];
                    ADDR_STATUS: if (wdata[2]) reg_error <= 1'b0;
                endcase
        end
    end

    // Copies for the ring domain. They change only while its flops are held clear, and the release of
    // that hold is the restarting reference edge, so no strobe can take a value half-changed.
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            k          <= 3'd2;
            l          <= 3'd4;
            kp_first   <= 3'd3;
            track_gear <= 3'd5;
        end else if (ring_held) begin
            k          <= k_field;
            l          <= l_field;
            kp_first   <= kp_field;
            track_gear <= gear_field;
        end
    end

    // read port, one cycle behind the address
    always_ff @(posedge clk) begin
        if (!rst_n)
            rdata <= '0;
        else
            case (addr)
                ADDR_N:      rdata <= 8'(n);
                ADDR_M:      rdata <= 8'(m);
                ADDR_K:      rdata <= 8'(k_field);
                ADDR_L:      rdata <= 8'(l_field);
                ADDR_KP:     rdata <= 8'(kp_field);
                ADDR_GEAR:   rdata <= 8'(gear_field);
                ADDR_PARK:   rdata <= 8'(park);
                ADDR_STATUS: rdata <= {state, band, reg_error, cal_fail, lock};
            endcase
    end
endmodule
