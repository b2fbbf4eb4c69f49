// The sequencer runs the cold start (bias, DCO on, search, landing search,
// acquisition, calibration, lock) and the wake from standby with stored codes,
// where the landing is brought into the TDC's range and the frequency offset is
// measured and moved into the codes before the loop runs. Standby is taken from
// any state, and a wake trusts the stored codes only once a calibration has
// finished since the last search started.
`timescale 1ps/1ps
module leeway_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       standby,
    input  logic [2:0] ctrl,         // {tracking, tuning, search}
    input  logic [7:0] dco_len,
    input  logic [7:0] bias_len,
    input  logic [7:0] wake_len,
    input  logic [7:0] pre_reg,
    input  logic       psel_reg,
    input  logic       locked,       // lock detector
    input  logic       sat,
    input  logic signed [9:0] e16,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic       kcal_done,
    input  logic       kcal_again,   // the wake needs another look after a restart
    input  logic       kcal_none,    // ... and found no sample in range
    output logic       en_dco,
    output logic       en_div,
    output logic       en_tdc,
    output logic       en_out,
    output logic       div_rst_n,
    output logic [7:0] pre,
    output logic       psel,
    output logic       load_i,
    output logic       restore_i,
    output logic       codes_valid,
    output logic       cal_done,
    output logic       acq_start,
    output logic       acq_settled,  // with acq_start: no pull-in needed
    output logic       run,
    output logic       search_start,
    output logic       cal_start,
    output logic       wake_start,   // combinational: this edge's sample is the first
    output logic       wake_begin,
    output logic       land_upd,     // store pre and psel found by the landing search
    output logic       pulled,       // this look starts with FINE pulled toward the range
    output logic       fix_ok,       // a psel switch can bring the saturated phase back
    output logic       abort,
    output logic       final_lock,   // lock may be claimed
    output logic       tracking
);
    typedef enum logic [3:0] {
        BIAS = 4'd0, DCO_ON = 4'd1, ALIGN = 4'd2, RUN = 4'd3, STBY = 4'd4, STOP = 4'd5,
        FIRST = 4'd6, SRCH = 4'd7, SREL = 4'd8, CHK = 4'd9, WMEAS = 4'd10, ACQ = 4'd11,
        CAL = 4'd12, FAIL = 4'd13, SKIP = 4'd14
    } state_t;
    state_t     st;
    logic [7:0] cnt;
    logic       waking, checked, corrected, switched, cal_pending, waited;
    logic [1:0] pass;
    logic [2:0] restarts;
    logic       psel_w, lost;
    logic       measure, chk_wait, chk_fix, chk_shift, chk_lost, chk_over, chk_gap;

    // I is preset on the edge that turns the DCO on (cold start), and restored
    // on the edge that wakes it with valid codes, so the DCO starts at its code.
    assign load_i    = (st == BIAS) && (cnt + 8'd1 >= bias_len) && !standby;
    assign restore_i = (st == STBY) && !standby && codes_valid;
    assign abort     = standby || (st == STOP) || (st == STBY);

    // Landing. The first DIV_RT edge after a restart falls anywhere in a 500 ps
    // window set by the preset (the DCO's phase is random), and can be moved
    // in steps of 250 ps: by switching the retiming edge while the divider runs
    // (DIV_RT is high from both retiming flops when psel changes, so the switch
    // leaves no runt), which goes only one way from each flop, or by a restart
    // with the other flop and the preset one Johnson state on (500 ps earlier)
    // or back (500 ps later), which goes either way.
    logic fix_late, fix_early;
    assign fix_late  = sat && e16 > 0 && psel;     // late on the later flop: take the earlier
    assign fix_early = sat && e16 < 0 && !psel;    // early on the earlier flop: take the later

    // Landing search at a cold start after the frequency search. Each restart
    // moves the edge 500 ps toward the TDC's range, as the saturated side says;
    // once the side flips, one restart half a step back lands between the two.
    // A landing in range but more than 6 TDC steps off the centre tries the
    // half step toward it once and keeps whichever lands nearer. The preset
    // found is stored for the wakes.
    logic [7:0]        land_pre, land_pre1;
    logic              land_psel, land_psel1, landing, land_late, halved, refined, backed;
    logic [4:0]        land_steps;
    logic signed [9:0] land_e1;
    logic              land_go, land_try, land_back;
    assign land_go   = !waking && !chk_wait && sat && land_steps != 5'd31 && !(landing && halved)
                    && !land_back;
    assign land_try  = !waking && !chk_wait && !sat && landing && !refined
                    && (e16 > 10'sd96 || e16 < -10'sd96);
    assign land_back = !waking && !chk_wait && refined && !backed
                    && (sat || (e16 < 0 ? -e16 : e16) >= (land_e1 < 0 ? -land_e1 : land_e1));

    // A wake's landing out of range on the side psel cannot correct is moved
    // the other way by the restart (shifted); the stored preset is kept.
    logic shifted;
    assign pre  = landing ? land_pre
                : !shifted ? pre_reg
                : psel_reg ? {!pre_reg[0], pre_reg[7:1]} : {pre_reg[6:0], !pre_reg[7]};
    assign psel = corrected ? psel_w : landing ? land_psel : shifted ? !psel_reg : psel_reg;

    // A wake's first sample, when saturated, gets one more cycle to come into
    // range, then the switch or the shifted restart. After the switch:
    // - still saturated on the same side, the phase has moved more than the
    //   TDC's span away in two cycles and drifts away fast, so the divider is
    //   restarted (lost, once);
    // - saturated on the far side, the phase either drifted across the range
    //   meanwhile or sits in the gap between the two flops' ranges (at fast
    //   the TDC spans less than 250 ps): the switch back tells which (over),
    //   and saturated again the look starts with FINE pulled toward the range
    //   (gap). A restart would land a static phase in the same place.
    // A look that ends with the phase beyond |e| = 13 on the side psel can
    // correct switches back once more (fix_ok).
    logic fixu_late, fixu_early;
    assign measure    = waking && ctrl[1] && pass != 2'd2;
    assign chk_wait   = sat && !corrected && !waited && pass == 2'd0;
    assign chk_fix    = !chk_wait && !corrected && (fix_late || fix_early) && waking;
    assign chk_shift  = !chk_wait && !corrected && !shifted && sat && measure
                     && !(fix_late || fix_early) && restarts != 3'd7;
    assign chk_lost   = measure && corrected && !switched && !lost && restarts != 3'd7
                     && sat && (e16 < 0 ? psel : !psel);
    assign chk_over   = measure && corrected && !switched && sat && (e16 < 0 ? !psel : psel);
    assign chk_gap    = measure && switched && !pulled && sat;
    assign fixu_late  = e16 > 10'sd208 && psel;
    assign fixu_early = e16 < -10'sd208 && !psel;
    assign fix_ok     = !switched && (fixu_late || fixu_early);
    assign wake_start = (st == CHK) && !standby && measure && !chk_wait && !chk_fix && !chk_lost
                     && !chk_over && !chk_gap && !chk_shift;

    assign final_lock = locked && ((st == RUN) || (st == ACQ && !cal_pending));
    assign tracking   = final_lock && (st == RUN) && ctrl[2];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= BIAS; cnt <= '0; codes_valid <= 1'b0; cal_done <= 1'b0;
            en_dco <= 1'b0; en_div <= 1'b0; en_tdc <= 1'b0; en_out <= 1'b0;
            div_rst_n <= 1'b0; acq_start <= 1'b0; acq_settled <= 1'b0; run <= 1'b0; wake_begin <= 1'b0;
            search_start <= 1'b0; cal_start <= 1'b0;
            waking <= 1'b0; checked <= 1'b0; corrected <= 1'b0; switched <= 1'b0; cal_pending <= 1'b0;
            pass <= '0; waited <= 1'b0; restarts <= '0;
            psel_w <= 1'b0; pulled <= 1'b0; shifted <= 1'b0; lost <= 1'b0;
            land_pre <= '0; land_psel <= 1'b0; landing <= 1'b0; land_late <= 1'b0; halved <= 1'b0;
            land_steps <= '0; land_upd <= 1'b0;
            refined <= 1'b0; backed <= 1'b0; land_psel1 <= 1'b0; land_pre1 <= '0; land_e1 <= '0;
        end else begin
            acq_start <= 1'b0; acq_settled <= 1'b0; search_start <= 1'b0; cal_start <= 1'b0;
            wake_begin <= 1'b0; land_upd <= 1'b0;
            if (final_lock && !codes_valid) begin
                codes_valid <= 1'b1; cal_done <= 1'b1;
            end
            if (standby && st != STBY && st != STOP) begin
                // Standby, step 1: the output stops while the DCO still runs.
                st <= STOP; cnt <= '0;
                en_out <= 1'b0; run <= 1'b0;
            end else if (st == STOP) begin
                // Standby, step 2: everything but the bias and the stored codes stops.
                st <= STBY;
                en_dco <= 1'b0; en_div <= 1'b0; en_tdc <= 1'b0; div_rst_n <= 1'b0;
            end else begin
                case (st)
                    // bias settling (the bias is on from power-up)
                    BIAS: if (cnt + 8'd1 >= bias_len) begin
                              st <= DCO_ON; cnt <= '0;
                              en_dco <= 1'b1; en_div <= 1'b1; en_out <= 1'b1;
                              waking <= 1'b0; checked <= !ctrl[0]; corrected <= 1'b0; switched <= 1'b0; waited <= 1'b0;
                              landing <= 1'b0; halved <= 1'b0; land_steps <= '0;
                              refined <= !ctrl[0]; backed <= 1'b0;
                              cal_pending <= ctrl[1];
                          end else cnt <= cnt + 8'd1;

                    // the DCO starts and settles; the ÷16 is held at its preset
                    DCO_ON: if (cnt + 8'd1 >= (waking ? wake_len : dco_len)) begin
                                cnt <= '0;
                                if (ctrl[0] && !waking) begin
                                    st <= SRCH; div_rst_n <= 1'b1; search_start <= 1'b1;
                                    codes_valid <= 1'b0; cal_done <= 1'b0;
                                end else begin
                                    st <= ALIGN; en_tdc <= 1'b1;
                                end
                            end else cnt <= cnt + 8'd1;

                    // the divider runs free while the search counts
                    SRCH: if (search_done) begin
                              if (search_fail) st <= FAIL;
                              else             st <= SREL;
                          end
                    FAIL: ;

                    // divider held at its preset for a cycle, then released aligned
                    SREL: begin
                              st <= ALIGN; div_rst_n <= 1'b0; en_tdc <= 1'b1;
                          end
                    ALIGN: begin
                               st <= FIRST; div_rst_n <= 1'b1;
                           end

                    // The first DIV_RT edge after the release falls in this REF
                    // cycle. The sample of the release edge itself saw DIV_RT held
                    // by the preset, so the loop runs from the next edge on.
                    FIRST: if (checked) begin
                               st <= ACQ; acq_start <= 1'b1; run <= 1'b1;
                           end else begin
                               st <= CHK;
                           end

                    // the landing checks above, at a wake and at a cold start
                    CHK: if (chk_wait) begin
                             waited <= 1'b1;
                         end else if (chk_fix) begin
                             corrected <= 1'b1; psel_w <= !psel;
                             st <= SKIP;
                         end else if (chk_shift) begin
                             shifted <= 1'b1; restarts <= restarts + 3'd1; waited <= 1'b0;
                             st <= SREL;
                         end else if (land_back) begin
                             backed <= 1'b1; land_pre <= land_pre1; land_psel <= land_psel1;
                             waited <= 1'b0; st <= SREL;
                         end else if (land_try) begin
                             refined <= 1'b1; landing <= 1'b1;
                             land_pre1 <= pre; land_psel1 <= psel; land_e1 <= e16;
                             land_psel <= !psel;
                             land_pre  <= (e16 > 0) ? (psel ? pre : {pre[6:0], !pre[7]})
                                                    : (psel ? {!pre[0], pre[7:1]} : pre);
                             waited <= 1'b0; st <= SREL;
                         end else if (land_go) begin
                             landing <= 1'b1; land_steps <= land_steps + 5'd1;
                             land_late <= e16 > 0; waited <= 1'b0;
                             st <= SREL;
                             if (landing && (e16 > 0) != land_late) begin
                                 // the range lies between this landing and the last
                                 halved <= 1'b1;
                                 if (land_late) begin
                                     // 250 ps later
                                     land_psel <= !psel;
                                     if (psel) land_pre <= {!pre[0], pre[7:1]};
                                 end else begin
                                     // 250 ps earlier
                                     land_psel <= !psel;
                                     if (!psel) land_pre <= {pre[6:0], !pre[7]};
                                 end
                             end else begin
                                 land_psel <= psel;
                                 land_pre  <= (e16 > 0) ? {pre[6:0], !pre[7]} : {!pre[0], pre[7:1]};
                             end
                         end else if (chk_over) begin
                             switched <= 1'b1; psel_w <= !psel;
                             st <= SKIP;
                         end else if (chk_gap) begin
                             pulled <= 1'b1;
                         end else if (chk_lost) begin
                             lost <= 1'b1;
                             restarts <= restarts + 3'd1;
                             pass <= 2'd1; corrected <= 1'b0; waited <= 1'b0; pulled <= 1'b0;
                             st <= SREL;
                         end else if (measure) begin
                             st <= WMEAS;
                         end else begin
                             checked <= 1'b1; land_upd <= landing;
                             st <= ACQ; acq_start <= 1'b1; run <= 1'b1;
                         end
                    // the next sample was taken before the switch
                    SKIP: st <= CHK;

                    // A look that needs another switches psel back once, pulls a
                    // phase that stays near or beyond the end of the range (a
                    // restart would land it there again), or restarts the
                    // divider; a phase out of range after the last move is
                    // landed again, which is quicker than pulling it in. Seven
                    // restarts at most, then the acquisition takes what it has.
                    WMEAS: if (kcal_done) begin
                               if ((kcal_none || kcal_again) && fix_ok) begin
                                   corrected <= 1'b1; switched <= corrected; psel_w <= !psel;
                                   st <= SKIP;
                               end else if (kcal_none && !pulled && (!sat || switched || !(fix_late || fix_early))) begin
                                   pulled <= 1'b1;
                                   st <= CHK;
                               end else if (kcal_again && restarts != 3'd7) begin
                                   restarts <= restarts + 3'd1;
                                   pass <= 2'd1; corrected <= 1'b0; switched <= 1'b0; waited <= 1'b0;
                                   pulled <= 1'b0;
                                   st <= SREL;
                               end else if (sat && restarts != 3'd7) begin
                                   restarts <= restarts + 3'd1;
                                   pass <= 2'd2; corrected <= 1'b0; switched <= 1'b0; waited <= 1'b0;
                                   pulled <= 1'b0;
                                   st <= SREL;
                               end else begin
                                   // The wake's last look leaves I and the phase
                                   // in place, so the loop starts at its own gains.
                                   checked <= 1'b1;
                                   st <= ACQ; acq_start <= 1'b1; run <= 1'b1;
                                   acq_settled <= !kcal_again && !kcal_none;
                               end
                           end

                    // acquisition until the lock detector is satisfied
                    ACQ: if (locked) begin
                             if (cal_pending) begin
                                 st <= CAL; cal_start <= 1'b1;
                             end else begin
                                 st <= RUN;
                             end
                         end
                    CAL: if (kcal_done) begin
                             st <= RUN; cal_pending <= 1'b0;
                         end

                    RUN: ;

                    // wake: with valid codes the DCO starts at its stored codes;
                    // without, the cold start from the bias step
                    STBY: if (!standby) begin
                              cnt <= '0;
                              corrected <= 1'b0; switched <= 1'b0; checked <= 1'b0; pass <= '0; waited <= 1'b0;
                              landing <= 1'b0; shifted <= 1'b0; lost <= 1'b0;
                              pulled <= 1'b0;
                              restarts <= '0;
                              if (codes_valid) begin
                                  st <= DCO_ON; waking <= 1'b1; cal_pending <= 1'b0; wake_begin <= 1'b1;
                                  en_dco <= 1'b1; en_div <= 1'b1; en_out <= 1'b1;
                              end else begin
                                  st <= BIAS;
                              end
                          end
                    default: st <= BIAS;
                endcase
            end
        end
    end
endmodule
