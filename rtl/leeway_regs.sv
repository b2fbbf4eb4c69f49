// leeway_regs: the register block. Reset values are parameters, so a build or
// a bench presets the codes and the settings; writes take effect on the rising
// REF edge with we, and a write with any field out of its range is refused
// whole and flagged until the next accepted write. Reads are combinational.
`timescale 1ps/1ps
module leeway_regs #(
    parameter logic [1:0]   P_AIC        = 2'd2,
    parameter logic [4:0]   P_CAP        = 5'd16,
    parameter logic [2:0]   P_AIF        = 3'd4,
    parameter logic [3:0]   P_GCB        = 4'd0,
    parameter logic [7:0]   P_FINE       = 8'd128,
    parameter logic [2:0]   P_S          = 3'd0,
    parameter logic [7:0]   P_PRE        = 8'd0,
    parameter logic         P_PSEL       = 1'b0,
    parameter logic [7:0]   P_HOLD       = 8'd8,
    parameter logic [7:0]   P_ACQ        = 8'd24,
    parameter logic [7:0]   P_DCO_LEN    = 8'd16,
    parameter logic [7:0]   P_BIAS_LEN   = 8'd125,
    parameter logic [3:0]   P_CTRL       = 4'b1111,
    parameter logic [2:0]   P_N          = 3'd4,
    parameter logic [3:0]   P_REACH      = 4'd4,
    parameter logic [3:0]   P_AIF_COUNTS = 4'd4,
    parameter logic [7:0]   P_WAKE_LEN   = 8'd8,
    parameter logic [3:0]   P_WAKE_N     = 4'd8,
    parameter logic [15:0]  P_GSTAR      = 16'd14156,
    parameter logic [159:0] P_KTAB       = 160'h8820_d7e9_e674_dc06_b59a_6197_3581_4d4e_9264_4d00
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [5:0]         addr,
    input  logic [15:0]        wdata,
    input  logic               we,
    // code updates from the search, the calibration and tracking
    input  logic               upd,
    input  logic [1:0]         upd_aic,
    input  logic [4:0]         upd_cap,
    input  logic [2:0]         upd_aif,
    input  logic [3:0]         upd_gcb,
    input  logic signed [2:0]  upd_s,
    // pre and psel found by the landing search
    input  logic               upd_div,
    input  logic [7:0]         upd_pre,
    input  logic               upd_psel,
    // read-backs
    input  logic [15:0]        status,
    input  logic [15:0]        i_acc,
    input  logic [14:0]        count,
    input  logic [15:0]        g0,
    input  logic [15:0]        g,
    input  logic [11:0]        a,
    input  logic [15:0]        c,
    input  logic [15:0]        events,
    input  logic [15:0]        status2,
    output logic [15:0]        rdata,
    output logic               refused,
    output logic               div_wr,       // an accepted write of DIV on this edge
    output logic [1:0]         aic,
    output logic [4:0]         cap,
    output logic [2:0]         aif,
    output logic [3:0]         gcb,
    output logic [7:0]         fine0,
    output logic signed [2:0]  s,
    output logic [7:0]         pre,
    output logic               psel,
    output logic [7:0]         hold_len,
    output logic [7:0]         acq_len,
    output logic [7:0]         dco_len,
    output logic [7:0]         bias_len,
    output logic [3:0]         ctrl,
    output logic [2:0]         n,
    output logic [3:0]         reach,
    output logic [3:0]         aif_counts,
    output logic [7:0]         wake_len,
    output logic [3:0]         wake_n,
    output logic signed [7:0]  fine_ofs,
    output logic [15:0]        gstar,
    output logic [159:0]       ktab
);
    localparam logic [5:0] A_CODES = 6'd0, A_LOOP = 6'd1, A_DIV = 6'd2, A_ACQ = 6'd3,
                           A_TIMING = 6'd4, A_CTRL = 6'd5, A_WAKE = 6'd6, A_FINE_OFS = 6'd7,
                           A_STATUS = 6'd8, A_I = 6'd9, A_COUNT = 6'd10, A_G0 = 6'd11,
                           A_G = 6'd12, A_A = 6'd13, A_C = 6'd14, A_GSTAR = 6'd15,
                           A_EVENTS = 6'd32, A_STATUS2 = 6'd33;
    logic ktab_addr;
    assign ktab_addr = (addr[5:4] == 2'b01);

    // a preset must be one of the ÷16's sixteen Johnson states
    function automatic logic johnson_state(input logic [7:0] v);
        logic ok;
        ok = 1'b0;
        for (int m = 0; m <= 8; m++) if (v == 8'((9'd1 << m) - 9'd1)) ok = 1'b1;
        for (int m = 1; m <= 7; m++) if (v == 8'(8'hFF << m)) ok = 1'b1;
        return ok;
    endfunction

    logic in_range;
    always_comb begin
        case (addr)
            A_CODES:    in_range = (wdata[15:14] == 2'b00);
            A_LOOP:     in_range = (wdata[15:11] == 5'd0) && (wdata[10:8] != 3'b100);
            A_DIV:      in_range = (wdata[15:9] == 7'd0) && johnson_state(wdata[7:0]);
            A_ACQ:      in_range = 1'b1;
            A_TIMING:   in_range = (wdata[7:0] != 8'd0) && (wdata[15:8] != 8'd0);
            A_CTRL:     in_range = !wdata[15] && (wdata[6:4] != 3'd0) && (wdata[10:7] != 4'd0)
                                   && (wdata[14:11] != 4'd0);
            A_WAKE:     in_range = (wdata[15:12] == 4'd0) && (wdata[7:0] != 8'd0)
                                   && (wdata[11:8] >= 4'd3);
            A_FINE_OFS: in_range = (wdata[15:7] == 9'h000) || (wdata[15:7] == 9'h1FF);
            A_GSTAR:    in_range = (wdata >= 16'd1024);
            default:    in_range = ktab_addr && (wdata >= 16'd256) && (wdata <= 16'd1023);
        endcase
    end

    assign div_wr = we && in_range && (addr == A_DIV);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            aic <= P_AIC;  cap <= P_CAP;  aif <= P_AIF;  gcb <= P_GCB;
            fine0 <= P_FINE;  s <= P_S;  pre <= P_PRE;  psel <= P_PSEL;
            hold_len <= P_HOLD;  acq_len <= P_ACQ;
            dco_len <= P_DCO_LEN;  bias_len <= P_BIAS_LEN;
            ctrl <= P_CTRL; n <= P_N; reach <= P_REACH; aif_counts <= P_AIF_COUNTS;
            wake_len <= P_WAKE_LEN; wake_n <= P_WAKE_N; fine_ofs <= '0;
            gstar <= P_GSTAR; ktab <= P_KTAB; refused <= 1'b0;
        end else begin
            if (upd) begin
                aic <= upd_aic; cap <= upd_cap; aif <= upd_aif; gcb <= upd_gcb; s <= upd_s;
            end
            if (upd_div) begin
                pre <= upd_pre; psel <= upd_psel;
            end
            if (we) begin
                refused <= !in_range;
                if (in_range) case (addr)
                    A_CODES:    {gcb, aif, cap, aic} <= wdata[13:0];
                    A_LOOP:     {s, fine0} <= wdata[10:0];
                    A_DIV:      {psel, pre} <= wdata[8:0];
                    A_ACQ:      {acq_len, hold_len} <= wdata;
                    A_TIMING:   {bias_len, dco_len} <= wdata;
                    A_CTRL:     {aif_counts, reach, n, ctrl} <= wdata[14:0];
                    A_WAKE:     {wake_n, wake_len} <= wdata[11:0];
                    A_FINE_OFS: fine_ofs <= wdata[7:0];
                    A_GSTAR:    gstar <= wdata;
                    default:    ktab[10*addr[3:0] +: 10] <= wdata[9:0];
                endcase
            end
        end
    end

    always_comb begin
        case (addr)
            A_CODES:    rdata = {2'b0, gcb, aif, cap, aic};
            A_LOOP:     rdata = {5'b0, s, fine0};
            A_DIV:      rdata = {7'b0, psel, pre};
            A_ACQ:      rdata = {acq_len, hold_len};
            A_TIMING:   rdata = {bias_len, dco_len};
            A_CTRL:     rdata = {1'b0, aif_counts, reach, n, ctrl};
            A_WAKE:     rdata = {4'b0, wake_n, wake_len};
            A_FINE_OFS: rdata = 16'($signed(fine_ofs));
            A_STATUS:   rdata = status;
            A_I:        rdata = i_acc;
            A_COUNT:    rdata = {1'b0, count};
            A_G0:       rdata = g0;
            A_G:        rdata = g;
            A_A:        rdata = {4'b0, a};
            A_C:        rdata = c;
            A_GSTAR:    rdata = gstar;
            A_EVENTS:   rdata = events;
            A_STATUS2:  rdata = status2;
            default:    rdata = ktab_addr ? {6'b0, ktab[10*addr[3:0] +: 10]} : 16'd0;
        endcase
    end
endmodule
