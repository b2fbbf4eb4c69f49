// The sequencer runs the cold start (bias, DCO on, search, aligned restart,
// acquisition, calibration, lock) and the wake from standby with stored codes,
// where the frequency offset is measured and moved into the codes before the
// acquisition. A saturated first sample after an aligned restart switches the
// retiming edge once (250 ps). Standby is taken from any state, and a wake
// trusts the stored codes only once a calibration has finished since the last
// search started.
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
    input  logic       kcal_again,   // the wake's slope stopped short or moved codes
    input  logic       kcal_none,    // ... or found no sample in range
    input  logic       steer_later,
    input  logic       steer_earlier,
    output logic       later_ok,
    output logic       earlier_ok,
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
    output logic       run,
    output logic       search_start,
    output logic       cal_start,
    output logic       wake_start,   // combinational: this edge's sample is the first
    output logic       wake_first,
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
    logic       waking, checked, corrected, cal_pending, waited;
    logic [1:0] pass;
    logic       retried;
    logic       psel_w;

    // I is preset on the edge that turns the DCO on (cold start), and restored
    // on the edge that wakes it with valid codes, so the DCO starts at its code.
    assign load_i    = (st == BIAS) && (cnt + 8'd1 >= bias_len) && !standby;
    assign restore_i = (st == STBY) && !standby && codes_valid;
    assign abort     = standby || (st == STOP) || (st == STBY);

    // The landing is corrected by switching the retiming edge while the divider
    // runs: DIV_RT is high from both retiming flops when psel changes, so the
    // switch leaves no runt. A new preset would need a restart, and a restart
    // lands a whole CK2 cycle either way when the first sample is saturated
    // (its ck2c edge then sits at the release), so pre is not touched.
    logic fix_late, fix_early;
    assign fix_late  = sat && e16 > 0 && psel;     // late on the later flop: take the earlier
    assign fix_early = sat && e16 < 0 && !psel;    // early on the earlier flop: take the later
    assign wake_first = pass == 2'd0;
    assign later_ok   = !corrected && !psel;
    assign earlier_ok = !corrected && psel;
    assign pre  = pre_reg;
    assign psel = corrected ? psel_w : psel_reg;

    // A saturated first sample is given one more cycle to come into range
    // before the switch. A wake that measures its frequency offset starts the
    // slope with the sample that ends CHK.
    logic measure, chk_wait, chk_fix;
    assign measure    = waking && ctrl[1] && pass != 2'd2;
    assign chk_wait   = sat && !corrected && !waited;
    assign chk_fix    = !chk_wait && !corrected && (fix_late || fix_early);
    assign wake_start = (st == CHK) && !standby && measure && !chk_wait && !chk_fix;

    assign final_lock = locked && ((st == RUN) || (st == ACQ && !cal_pending));
    assign tracking   = final_lock && (st == RUN) && ctrl[2];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= BIAS; cnt <= '0; codes_valid <= 1'b0; cal_done <= 1'b0;
            en_dco <= 1'b0; en_div <= 1'b0; en_tdc <= 1'b0; en_out <= 1'b0;
            div_rst_n <= 1'b0; acq_start <= 1'b0; run <= 1'b0;
            search_start <= 1'b0; cal_start <= 1'b0;
            waking <= 1'b0; checked <= 1'b0; corrected <= 1'b0; cal_pending <= 1'b0;
            pass <= '0; waited <= 1'b0; retried <= 1'b0;
            psel_w <= 1'b0;
        end else begin
            acq_start <= 1'b0; search_start <= 1'b0; cal_start <= 1'b0;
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
                              waking <= 1'b0; checked <= !ctrl[0]; corrected <= 1'b0; waited <= 1'b0;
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

                    // one 250 ps correction of the landing if the first sample is saturated
                    CHK: if (chk_wait) begin
                             waited <= 1'b1;
                         end else if (chk_fix) begin
                             corrected <= 1'b1; psel_w <= !psel;
                             st <= SKIP;
                         end else if (measure) begin
                             st <= WMEAS;
                         end else begin
                             checked <= 1'b1;
                             st <= ACQ; acq_start <= 1'b1; run <= 1'b1;
                         end
                    // the next sample was taken before the switch
                    SKIP: st <= CHK;

                    // A slope cut short by saturation leaves the frequency known
                    // only roughly: the divider is restarted and the rest
                    // measured. A phase left out of range is landed again by a
                    // restart, which is quicker than pulling it in.
                    WMEAS: if (steer_later || steer_earlier) begin
                               corrected <= 1'b1; psel_w <= !psel;
                           end else if (kcal_done) begin
                               if (kcal_none && !corrected && (fix_late || fix_early)) begin
                                   // no sample came into range: the one correction
                                   corrected <= 1'b1; psel_w <= !psel;
                                   st <= SKIP;
                               end else if (kcal_none && corrected && !retried) begin
                                   // Still none after the correction: a fast drift
                                   // carries the phase away. A restart lands it
                                   // again, whole CK2 cycles back into the window.
                                   retried <= 1'b1;
                                   st <= SREL;
                               end else if (kcal_again && pass == 2'd0) begin
                                   pass <= 2'd1; corrected <= 1'b0; waited <= 1'b0;
                                   st <= SREL;
                               end else if (sat) begin
                                   pass <= 2'd2; corrected <= 1'b0; waited <= 1'b0;
                                   st <= SREL;
                               end else begin
                                   checked <= 1'b1;
                                   st <= ACQ; acq_start <= 1'b1; run <= 1'b1;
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
                              corrected <= 1'b0; checked <= 1'b0; pass <= '0; waited <= 1'b0;
                              retried <= 1'b0;
                              if (codes_valid) begin
                                  st <= DCO_ON; waking <= 1'b1; cal_pending <= 1'b0;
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
