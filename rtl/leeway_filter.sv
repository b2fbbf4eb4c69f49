// The proportional-integral loop filter: I += Ki·e, FINE = clamp(I + Kp·e), with
// Kp = 8·2^s and Ki = 2^-3·2^s, I in 8.8 fixed point, and one REF cycle from the
// TDC sample to FINE. After a (re)start I is held while the TDC is saturated
// and for hold_len cycles more, and Kp is doubled through those and the acq_len
// cycles after them (Ki four times the nominal too after a search or a wake);
// a start with the phase and I already in place skips the hold. The
// calibration and the wake can hold FINE at I plus an offset, and move I in
// the same edge as a code change.
`timescale 1ps/1ps
module leeway_filter (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               run,        // filter updates; low: FINE = I, I held
    input  logic               load,       // I <= i_preset
    input  logic [7:0]         i_preset,
    input  logic               save,       // keep I for a wake (locked)
    input  logic               restore,    // I <= the value kept
    input  logic signed [2:0]  s,
    input  logic               acq_start,
    input  logic               acq_settled, // with acq_start: phase and I are in place
    input  logic               acq_fast,    // with acq_start: Ki four times the nominal while acquiring
    input  logic [7:0]         hold_len,
    input  logic [7:0]         acq_len,
    input  logic signed [9:0]  e16,        // e in 1/16 TDC steps
    input  logic               sat,
    input  logic               force_fine, // FINE = round(I) + force_ofs, I held
    input  logic signed [7:0]  force_ofs,
    input  logic               i_move,     // I += i_delta (8.8) on this edge
    input  logic signed [19:0] i_delta,
    input  logic signed [7:0]  fine_ofs,   // register offset, added after the filter
    output logic [7:0]         fine,
    output logic [3:0]         fb,
    output logic [14:0]        fu,
    output logic [15:0]        i_acc,
    output logic               acq_busy
);
    localparam int FRAC     = 8;
    localparam int I_MAX    = (255 << FRAC);
    localparam int KI_SHIFT = 1;        // Ki·e = e16 · 2^(s+1), in 1/256 LSB
    localparam int KP_SHIFT = 7;        // Kp·e = e16 · 2^(s+7)
    localparam int KA_SHIFT = 8;        // acquisition Kp, twice the nominal

    typedef enum logic [1:0] {SAT = 2'd0, HOLD = 2'd1, ACQ = 2'd2, NOM = 2'd3} acq_t;
    acq_t               st, st_eff;
    logic [7:0]         cnt;
    logic signed [19:0] i_fx, i_kept;
    logic               fast_on;

    // e16 shifted by s plus a fixed amount; right shifts floor
    function automatic logic signed [23:0] shifted(input logic signed [9:0] v, input int base,
                                                   input logic signed [2:0] sh);
        int k;
        k = base + int'(sh);
        if (k >= 0) return 24'(v) <<< k;
        else        return 24'(v) >>> (-k);
    endfunction

    logic signed [23:0] ki_term, kp_term, i_sum, i_moved, sum_fx;
    logic signed [19:0] i_next, i_base;
    logic               i_held;
    logic [7:0]         fine_next;
    always_comb begin
        if (acq_start && acq_settled && !sat && acq_fast) st_eff = ACQ;
        else if (acq_start && acq_settled && !sat) st_eff = NOM;
        else if (acq_start)                   st_eff = SAT;
        else                                  st_eff = st;
        i_held  = (st_eff == SAT) || (st_eff == HOLD) || !run || force_fine;
        ki_term = ((acq_start ? acq_fast : fast_on) && st_eff == ACQ) ? shifted(e16, KI_SHIFT + 2, s)
                                                                       : shifted(e16, KI_SHIFT, s);
        kp_term = (st_eff == NOM) ? shifted(e16, KP_SHIFT, s) : shifted(e16, KA_SHIFT, s);

        // I += Ki·e, then any move, kept within FINE's span
        i_sum   = i_held ? 24'(i_fx) : 24'(i_fx) + ki_term;
        i_moved = i_move ? i_sum + 24'(i_delta) : i_sum;
        if (i_moved < 0)                 i_next = '0;
        else if (i_moved > 24'(I_MAX))   i_next = 20'(I_MAX);
        else                             i_next = 20'(i_moved);

        // FINE = clamp(round(I + Kp·e) + offsets, 0, 255)
        i_base = i_next;
        if (force_fine)
            sum_fx = 24'(i_base) + 24'sd128 + (24'(force_ofs) <<< FRAC);
        else
            sum_fx = 24'(i_base) + 24'sd128 + ((run && !force_fine) ? kp_term : 24'sd0);
        sum_fx = sum_fx + (24'(fine_ofs) <<< FRAC);
        if (sum_fx < 0)                     fine_next = 8'd0;
        else if ((sum_fx >>> FRAC) > 255)   fine_next = 8'd255;
        else                                fine_next = 8'(sum_fx >>> FRAC);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            i_fx <= '0; i_kept <= '0; fine <= '0; st <= NOM; cnt <= '0; fast_on <= 1'b0;
        end else if (load) begin
            i_fx   <= 20'({i_preset, 8'd0});
            i_kept <= 20'({i_preset, 8'd0});
            fine   <= i_preset;
            st     <= NOM;
            cnt    <= '0;
        end else if (restore) begin
            i_fx <= i_kept;
            fine <= 8'((i_kept + 20'sd128) >>> FRAC);
            st   <= NOM;
            cnt  <= '0;
        end else begin
            if (save) i_kept <= i_next;
            i_fx <= i_next;
            fine <= fine_next;
            if (acq_start) fast_on <= acq_fast;
            if (run) begin
                st <= st_eff;
                case (st_eff)
                    SAT:  if (!sat) begin
                              if (hold_len == 8'd0) st <= ACQ;
                              else                  st <= HOLD;
                              cnt <= 8'd1;
                          end
                    HOLD: if (cnt >= hold_len) begin st <= ACQ; cnt <= 8'd1; end
                          else cnt <= cnt + 8'd1;
                    ACQ:  if (acq_start) cnt <= 8'd1;
                          else if (cnt >= acq_len) begin st <= NOM; cnt <= '0; end
                          else cnt <= cnt + 8'd1;
                    default: ;
                endcase
            end else if (acq_start) begin
                st  <= SAT;
                cnt <= '0;
            end
        end
    end

    // 4 binary LSBs, 15 unary cells of 16 LSB
    assign fb = fine[3:0];
    always_comb
        for (int i = 0; i < 15; i++) fu[i] = (fine[7:4] > 4'(i));

    assign i_acc    = i_fx[15:0];
    assign acq_busy = (st != NOM);
endmodule
