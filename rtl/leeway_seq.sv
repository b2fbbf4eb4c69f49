// The sequencer runs the cold start (bias, DCO on, search, landing search,
// acquisition, calibration, lock), the wake from standby with stored codes, and
// the recovery from a loss of lock, whose frequency and phase acquisition is
// leeway_wake's. Every acquisition is bounded: not locked within 128 REF cycles
// it goes back to leeway_wake, three times in all, then becomes a new search,
// and after a search it raises search_fail. Standby is
// taken from any state, and a wake trusts the stored codes only once a
// calibration has finished since the last search started.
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
    input  logic       div_wr,       // DIV written: its preset and psel act at once
    input  logic       locked,       // lock detector
    input  logic       loss,         // lock detector: the loss criterion met
    input  logic       sat,
    input  logic signed [9:0] e16,
    input  logic       search_done,
    input  logic       search_fail,
    input  logic       kcal_done,
    input  logic       w_done,       // leeway_wake
    input  logic       w_settled,
    input  logic       w_busy,
    input  logic       w_div_hold,
    input  logic [7:0] w_pre,
    input  logic       w_psel,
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
    output logic       acq_fast,     // with acq_start: the offset of a search to take up
    output logic       run,
    output logic       search_start,
    output logic       cal_start,
    output logic       wake_go,      // leeway_wake takes over
    output logic       wake_quiet,   // ... on a wake with stored codes
    output logic       land_upd,     // store pre and psel found by the landing search
    output logic       acq_fail,     // a search's result did not lock
    output logic       facq,         // leeway_wake's turn: FINE held
    output logic       recovering,   // after a loss of lock, until lock
    output logic       abort,
    output logic       final_lock,   // lock may be claimed
    output logic       tracking
);
    typedef enum logic [3:0] {
        BIAS = 4'd0, DCO_ON = 4'd1, ALIGN = 4'd2, RUN = 4'd3, STBY = 4'd4, STOP = 4'd5,
        FIRST = 4'd6, SRCH = 4'd7, SREL = 4'd8, CHK = 4'd9, FACQ = 4'd10, ACQ = 4'd11,
        CAL = 4'd12, FAIL = 4'd13
    } state_t;
    state_t     st;
    logic [7:0] cnt;
    logic       waking, checked, cal_pending, waited, after_search, w_owned;
    logic [1:0] facq_left;
    logic [4:0] sat_run;
    logic       preset_acq;
    logic       div_rst_r;

    // bounds of an acquisition: REF cycles to lock, and hand-overs to leeway_wake
    localparam logic [7:0] ACQ_MAX  = 8'd128;
    localparam logic [1:0] FACQ_MAX = 2'd3;
    // saturated samples running that end an acquisition: 3 after a landing or a
    // wake, which centre the edge; 16 after a preset start, whose loop pulls in
    // from wherever the preset lands (up to 250 ps outside the TDC's range at
    // fast, at about 17 ps a cycle with FINE at its rail)
    localparam logic [4:0] SAT_ACQ    = 5'd3;
    localparam logic [4:0] SAT_PRESET = 5'd16;

    // I is preset on the edge that turns the DCO on (cold start), and restored
    // on the edge that wakes it with valid codes, so the DCO starts at its code.
    assign load_i    = (st == BIAS) && (cnt + 8'd1 >= bias_len) && !standby;
    assign restore_i = (st == STBY) && !standby && codes_valid;
    assign abort     = standby || (st == STOP) || (st == STBY);

    // Landing search at a cold start after the frequency search. The first
    // DIV_RT edge after a restart falls anywhere in a 500 ps window set by the
    // preset; each restart moves it 500 ps toward the TDC's range, as the
    // saturated side says, and once the side flips, one restart half a step
    // back (the other retiming flop) lands between the two. A landing in range
    // but more than 6 TDC steps off the centre tries the half step toward it
    // once and keeps whichever lands nearer. The preset found is stored for the
    // wakes.
    logic [7:0]        land_pre, land_pre1;
    logic              land_psel, land_psel1, landing, land_late, halved, refined, backed;
    logic [4:0]        land_steps;
    logic signed [9:0] land_e1;
    logic              land_go, land_try, land_back, chk_wait;
    assign chk_wait  = sat && !waited;
    assign land_go   = !chk_wait && sat && land_steps != 5'd31 && !(landing && halved) && !land_back;
    assign land_try  = !chk_wait && !sat && landing && !refined && (e16 > 10'sd96 || e16 < -10'sd96);
    assign land_back = !chk_wait && refined && !backed
                    && (sat || (e16 < 0 ? -e16 : e16) >= (land_e1 < 0 ? -land_e1 : land_e1));

    // After leeway_wake has restarted the divider, its preset and psel stand
    // until the next cold-start restart or a write of DIV.
    assign pre       = w_owned ? w_pre : landing ? land_pre : pre_reg;
    assign psel      = w_owned ? w_psel : landing ? land_psel : psel_reg;
    assign div_rst_n = (st == FACQ && w_busy) ? !w_div_hold : div_rst_r;

    assign final_lock = locked && ((st == RUN) || (st == ACQ && !cal_pending));
    assign facq       = (st == FACQ);
    assign tracking   = final_lock && ctrl[2];

    // a new search from a running DCO: the divider runs free while it counts
    task automatic new_search();
        st <= SRCH; div_rst_r <= 1'b1; search_start <= 1'b1;
        codes_valid <= 1'b0; cal_done <= 1'b0; cal_pending <= ctrl[1];
        w_owned <= 1'b0; landing <= 1'b0; halved <= 1'b0; land_steps <= '0;
        refined <= 1'b0; backed <= 1'b0; waited <= 1'b0; checked <= 1'b0;
    endtask

    // leeway_wake takes over: on a wake, after a loss of lock, or from an
    // acquisition that finds the TDC saturated
    task automatic hand_to_wake(input logic quiet);
        st <= FACQ; wake_go <= 1'b1; wake_quiet <= quiet; en_tdc <= 1'b1; run <= 1'b1;
    endtask

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= BIAS; cnt <= '0; codes_valid <= 1'b0; cal_done <= 1'b0;
            en_dco <= 1'b0; en_div <= 1'b0; en_tdc <= 1'b0; en_out <= 1'b0;
            div_rst_r <= 1'b0; acq_start <= 1'b0; acq_settled <= 1'b0; run <= 1'b0;
            search_start <= 1'b0; cal_start <= 1'b0; wake_go <= 1'b0; wake_quiet <= 1'b0;
            acq_fast <= 1'b0;
            waking <= 1'b0; checked <= 1'b0; cal_pending <= 1'b0; waited <= 1'b0;
            after_search <= 1'b0; w_owned <= 1'b0; facq_left <= FACQ_MAX;
            sat_run <= '0; preset_acq <= 1'b0; acq_fail <= 1'b0; recovering <= 1'b0;
            land_pre <= '0; land_psel <= 1'b0; landing <= 1'b0; land_late <= 1'b0; halved <= 1'b0;
            land_steps <= '0; land_upd <= 1'b0;
            refined <= 1'b0; backed <= 1'b0; land_psel1 <= 1'b0; land_pre1 <= '0; land_e1 <= '0;
        end else begin
            acq_start <= 1'b0; acq_settled <= 1'b0; acq_fast <= 1'b0; search_start <= 1'b0;
            cal_start <= 1'b0;
            wake_go <= 1'b0; land_upd <= 1'b0;
            if (div_wr && !(st == FACQ)) w_owned <= 1'b0;
            if (final_lock && !codes_valid) begin
                codes_valid <= 1'b1; cal_done <= 1'b1;
            end
            if (final_lock) begin
                after_search <= 1'b0; recovering <= 1'b0; facq_left <= FACQ_MAX;
            end
            if (standby && st != STBY && st != STOP) begin
                // Standby, step 1: the output stops while the DCO still runs.
                st <= STOP; cnt <= '0;
                en_out <= 1'b0; run <= 1'b0;
            end else if (st == STOP) begin
                // Standby, step 2: everything but the bias and the stored codes stops.
                st <= STBY;
                en_dco <= 1'b0; en_div <= 1'b0; en_tdc <= 1'b0; div_rst_r <= 1'b0;
            end else begin
                case (st)
                    // bias settling (the bias is on from power-up)
                    BIAS: if (cnt + 8'd1 >= bias_len) begin
                              st <= DCO_ON; cnt <= '0;
                              en_dco <= 1'b1; en_div <= 1'b1; en_out <= 1'b1;
                              waking <= 1'b0; checked <= !ctrl[0]; waited <= 1'b0;
                              landing <= 1'b0; halved <= 1'b0; land_steps <= '0;
                              refined <= !ctrl[0]; backed <= 1'b0; w_owned <= 1'b0;
                              cal_pending <= ctrl[1]; acq_fail <= 1'b0; after_search <= 1'b0;
                              facq_left <= FACQ_MAX;
                          end else cnt <= cnt + 8'd1;

                    // the DCO starts and settles; the ÷16 is held at its preset
                    DCO_ON: if (cnt + 8'd1 >= (waking ? wake_len : dco_len)) begin
                                cnt <= '0;
                                if (waking) begin
                                    hand_to_wake(1'b1);
                                end else if (ctrl[0]) begin
                                    new_search();
                                end else begin
                                    st <= ALIGN; en_tdc <= 1'b1;
                                end
                            end else cnt <= cnt + 8'd1;

                    // the divider runs free while the search counts
                    SRCH: if (search_done) begin
                              if (search_fail) st <= FAIL;
                              else begin
                                  st <= SREL; after_search <= 1'b1; facq_left <= FACQ_MAX;
                              end
                          end
                    FAIL: ;

                    // divider held at its preset for a cycle, then released aligned
                    SREL: begin
                              st <= ALIGN; div_rst_r <= 1'b0; en_tdc <= 1'b1; w_owned <= 1'b0;
                          end
                    ALIGN: begin
                               st <= FIRST; div_rst_r <= 1'b1;
                           end

                    // The first DIV_RT edge after the release falls in this REF
                    // cycle. The sample of the release edge itself saw DIV_RT held
                    // by the preset, so the loop runs from the next edge on.
                    FIRST: if (checked) begin
                               st <= ACQ; acq_start <= 1'b1; run <= 1'b1; cnt <= '0; sat_run <= '0;
                               preset_acq <= 1'b1;
                           end else begin
                               st <= CHK;
                           end

                    // the landing search: a saturated first sample gets one more cycle
                    CHK: if (chk_wait) begin
                             waited <= 1'b1;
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
                                 land_psel <= !psel;
                                 if (land_late && psel)   land_pre <= {!pre[0], pre[7:1]};  // 250 ps later
                                 if (!land_late && !psel) land_pre <= {pre[6:0], !pre[7]};  // 250 ps earlier
                             end else begin
                                 land_psel <= psel;
                                 land_pre  <= (e16 > 0) ? {pre[6:0], !pre[7]} : {!pre[0], pre[7:1]};
                             end
                         end else begin
                             // in range: the loop takes up the offset the search left
                             checked <= 1'b1; land_upd <= landing;
                             st <= ACQ; acq_start <= 1'b1; acq_fast <= 1'b1; run <= 1'b1;
                             cnt <= '0; sat_run <= '0; preset_acq <= 1'b0;
                         end

                    // leeway_wake's acquisition, then the loop
                    FACQ: begin
                              if (w_busy) begin
                                  div_rst_r <= 1'b1; w_owned <= 1'b1; landing <= 1'b0;
                              end
                              if (w_done) begin
                                  st <= ACQ; acq_start <= 1'b1; acq_settled <= w_settled; acq_fast <= 1'b1;
                                  cnt <= '0; sat_run <= '0; preset_acq <= 1'b0;
                              end
                          end

                    // Acquisition until the lock detector is satisfied. A TDC
                    // saturated SAT_ACQ samples running (SAT_PRESET after a preset
                    // start), a loss of lock once the schedule ends, or no lock
                    // within ACQ_MAX cycles goes back to leeway_wake (three times
                    // in all), which reads the offset left; past that a new
                    // search, or after a search search_fail.
                    ACQ: begin
                             cnt <= cnt + 8'd1;
                             sat_run <= sat ? ((sat_run != 5'd31) ? sat_run + 5'd1 : sat_run) : 5'd0;
                             if (locked) begin
                                 if (cal_pending) begin
                                     st <= CAL; cal_start <= 1'b1;
                                 end else begin
                                     st <= RUN;
                                 end
                             end else if ((sat && sat_run + 5'd1 >= (preset_acq ? SAT_PRESET : SAT_ACQ)) || loss || cnt + 8'd1 >= ACQ_MAX) begin
                                 if (facq_left != 2'd0) begin
                                     facq_left <= facq_left - 2'd1;
                                     hand_to_wake(1'b0);
                                 end else if (after_search || !ctrl[0]) begin
                                     st <= FAIL; acq_fail <= 1'b1; run <= 1'b0;
                                 end else begin
                                     new_search();
                                 end
                             end
                         end
                    CAL: if (kcal_done) begin
                             st <= RUN; cal_pending <= 1'b0;
                         end

                    // locked; a loss of lock is recovered from the present codes
                    RUN: if (loss) begin
                             recovering <= 1'b1; facq_left <= FACQ_MAX;
                             hand_to_wake(1'b0);
                         end

                    // wake: with valid codes the DCO starts at its stored codes;
                    // without, the cold start from the bias step
                    STBY: if (!standby) begin
                              cnt <= '0;
                              checked <= 1'b0; waited <= 1'b0; landing <= 1'b0;
                              if (codes_valid) begin
                                  st <= DCO_ON; waking <= 1'b1; cal_pending <= 1'b0; w_owned <= 1'b0;
                                  facq_left <= FACQ_MAX; after_search <= 1'b0;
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
