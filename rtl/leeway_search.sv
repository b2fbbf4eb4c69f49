// The three-step search sets AIC, then CAP, then AIF by successive
// approximation, MSB first, from the frequency count at windows of 8, 64 and
// 128 REF cycles; AIF sits at code 1 until its own step. A rail in AIC or CAP
// simply hands on to the next step. When AIF ends at a rail with a residual
// beyond one AIF step, we trade one CAP code for n AIF codes and count once
// more; search_fail is raised only when CAP is at the rail the count asks for
// and the final count is beyond FINE's reach by more than the count's error.
`timescale 1ps/1ps
module leeway_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [2:0]  n,           // AIF codes traded for one CAP code
    input  logic [3:0]  reach,       // FINE's reach at GCB 0, counts at 128 cycles
    input  logic [3:0]  aif_counts,  // one AIF step, half counts at 128 cycles
    input  logic        count_done,
    input  logic [14:0] count,
    output logic        count_start,
    output logic [7:0]  wlen,
    output logic        upd,         // the codes below are to be written
    output logic [1:0]  aic,
    output logic [4:0]  cap,
    output logic [2:0]  aif,
    output logic        done,
    output logic        fail,
    output logic        fail_slow    // the target lies above what the codes reach
);
    typedef enum logic [2:0] {IDLE, S_AIC, S_CAP, S_AIF, S_LAST} state_t;
    state_t     st;
    logic [4:0] sar;
    logic [2:0] bitn;

    logic [14:0] target;
    logic        keep;
    assign target = {3'b000, wlen, 4'b0000};
    assign keep   = (st == S_AIF) ? (count <= target + 15'd1) : (count <= target);

    logic [4:0] sar_kept, trial_next;
    assign sar_kept   = keep ? sar : (sar & ~(5'd1 << bitn));
    assign trial_next = sar_kept | (5'd1 << (bitn - 3'd1));

    // residual beyond an AIF rail, in counts, and AIF codes that span it
    logic signed [15:0] resid;
    logic [3:0]         span;
    logic               need_trade;
    always_comb begin
        if (sar_kept[2:0] == 3'd7) resid = $signed({1'b0, target}) - $signed({1'b0, count});
        else                       resid = $signed({1'b0, count}) - $signed({1'b0, target})
                                           - $signed({13'd0, aif_counts[3:1]});
        span = '0;
        for (int i = 1; i <= 7; i++)
            if (resid > 0 && 32'(resid) * 4 >= (2 * i - 1) * 32'(aif_counts)) span = span + 4'd1;
        need_trade = resid > 0 && 32'(resid) * 2 > 32'(aif_counts);
    end

    // final count against FINE's reach, at the CAP rail the count asks for
    logic slow_out, fast_out;
    assign slow_out = (count + 15'(reach) + 15'd2 < target) && (cap == 5'd0);
    assign fast_out = (count > target + 15'(reach) + 15'd2) && (cap == 5'd31);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= IDLE; sar <= '0; bitn <= '0; wlen <= 8'd8; upd <= 1'b0; count_start <= 1'b0;
            aic <= '0; cap <= '0; aif <= '0; done <= 1'b0; fail <= 1'b0; fail_slow <= 1'b0;
        end else begin
            upd <= 1'b0; count_start <= 1'b0; done <= 1'b0;
            if (abort) begin
                st <= IDLE;
            end else if (start) begin
                st <= S_AIC; sar <= 5'b00010; bitn <= 3'd1; wlen <= 8'd8;
                aic <= 2'b10; cap <= 5'd16; aif <= 3'd1;
                upd <= 1'b1; count_start <= 1'b1; fail <= 1'b0; fail_slow <= 1'b0;
            end else if (count_done) begin
                case (st)
                    // AIC: higher code, higher frequency
                    S_AIC: if (bitn != 3'd0) begin
                               sar <= trial_next; bitn <= bitn - 3'd1;
                               aic <= trial_next[1:0]; upd <= 1'b1; count_start <= 1'b1;
                           end else begin
                               aic <= sar_kept[1:0];
                               st <= S_CAP; sar <= 5'b10000; bitn <= 3'd4; wlen <= 8'd64;
                               cap <= ~5'b10000; upd <= 1'b1; count_start <= 1'b1;
                           end
                    // CAP: higher code, lower frequency, so the search runs on ~CAP
                    S_CAP: if (bitn != 3'd0) begin
                               sar <= trial_next; bitn <= bitn - 3'd1;
                               cap <= ~trial_next; upd <= 1'b1; count_start <= 1'b1;
                           end else begin
                               cap <= ~sar_kept;
                               st <= S_AIF; sar <= 5'b00100; bitn <= 3'd2; wlen <= 8'd128;
                               aif <= 3'b100; upd <= 1'b1; count_start <= 1'b1;
                           end
                    S_AIF: if (bitn != 3'd0) begin
                               sar <= trial_next; bitn <= bitn - 3'd1;
                               aif <= trial_next[2:0]; upd <= 1'b1; count_start <= 1'b1;
                           end else begin
                               aif <= sar_kept[2:0]; upd <= 1'b1;
                               if (sar_kept[2:0] == 3'd7 && need_trade && cap != 5'd0) begin
                                   // top rail: CAP down one (higher frequency), AIF back by n
                                   cap <= cap - 5'd1;
                                   aif <= (4'd7 - 4'(n) + span > 4'd7) ? 3'd7 : 3'(4'd7 - 4'(n) + span);
                                   st <= S_LAST; count_start <= 1'b1;
                               end else if (sar_kept[2:0] == 3'd0 && need_trade) begin
                                   // bottom rail: CAP up one, AIF up by n; at the CAP
                                   // rail, count once more at AIF 0
                                   if (cap != 5'd31) begin
                                       cap <= cap + 5'd1;
                                       aif <= (4'(n) < span) ? 3'd0 : 3'(4'(n) - span);
                                   end
                                   st <= S_LAST; count_start <= 1'b1;
                               end else if (sar_kept[2:0] == 3'd7 && (count + 15'(reach) + 15'd2 < target)
                                            && cap == 5'd0) begin
                                   st <= IDLE; done <= 1'b1; fail <= 1'b1; fail_slow <= 1'b1;
                               end else begin
                                   st <= IDLE; done <= 1'b1;
                               end
                           end
                    S_LAST: begin
                               st <= IDLE; done <= 1'b1;
                               fail <= slow_out || fast_out;
                               fail_slow <= slow_out;
                           end
                    default: st <= IDLE;
                endcase
            end
        end
    end

endmodule
