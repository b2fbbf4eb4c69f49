// leeway_seq: the start-up sequencer, as far as this build goes.
// The architecture's cold start is bias -> DCO on -> search (AIC, CAP, AIF)
// -> restart aligned -> acquisition -> loop-gain tuning -> re-centre -> lock.
// The search, the tuning and the re-centre come with the next issue of the
// plan; until then the codes are presets (leeway_regs) and the sequence is
//   BIAS -> DCO_ON -> ALIGN -> RUN,
// with standby and wake as the architecture's sequences say:
//   standby: en_out low first, then one REF cycle later en_dco, en_div and
//            en_tdc (the output buffer needs a few tank cycles to stop with no
//            runt); codes, I, s, pre, psel kept; the bias stays on (no enable);
//   wake   : DCO on for dco_len REF cycles with I restored to its last locked
//            value, then the divider restarts from the stored pre and psel,
//            aligned to a REF edge, and acquisition runs.
// Codes valid (second review of the plan, case 5): the stored codes are
// trusted only once the start they came from has locked. codes_valid is set
// by lock and cleared by reset (and, once it exists, by the start of a
// search); a wake without it runs the cold-start sequence, presets included.
`timescale 1ps/1ps
module leeway_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       standby,
    input  logic       lock,       // the loop is locked: the codes are valid
    input  logic [7:0] dco_len,
    input  logic [7:0] bias_len,
    output logic       en_dco,
    output logic       en_div,
    output logic       en_tdc,
    output logic       en_out,
    output logic       div_rst_n,
    output logic       load_i,     // preset I from the registers (cold start, DCO on)
    output logic       restore_i,  // I back to its last locked value (wake)
    output logic       codes_valid,
    output logic       acq_start,  // start the filter's acquisition schedule
    output logic       run         // the loop filter runs
);
    typedef enum logic [2:0] {BIAS = 3'd0, DCO_ON = 3'd1, ALIGN = 3'd2, FIRST = 3'd6,
                              RUN = 3'd3, STOP = 3'd5, STBY = 3'd4} state_t;
    state_t     st;
    logic [7:0] cnt;

    // I is preset on the edge that turns the DCO on (cold start), and restored
    // on the edge that wakes it with valid codes, so the DCO starts at its code.
    assign load_i    = (st == BIAS) && (cnt + 8'd1 >= bias_len) && !standby;
    assign restore_i = (st == STBY) && !standby && codes_valid;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st <= BIAS; cnt <= '0; codes_valid <= 1'b0;
            en_dco <= 1'b0; en_div <= 1'b0; en_tdc <= 1'b0; en_out <= 1'b0;
            div_rst_n <= 1'b0; acq_start <= 1'b0; run <= 1'b0;
        end else begin
            acq_start <= 1'b0;
            if (lock && st == RUN) codes_valid <= 1'b1;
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
                    // Cold start, step 1: the bias settles (it is on from power-up).
                    BIAS: if (cnt + 8'd1 >= bias_len) begin
                              st <= DCO_ON; cnt <= '0;
                              en_dco <= 1'b1; en_div <= 1'b1; en_out <= 1'b1;
                          end else cnt <= cnt + 8'd1;
                    // Cold start step 2 / wake step 1: the DCO starts and settles;
                    // the ÷2 runs, the ÷16 is held at its preset.
                    DCO_ON: if (cnt + 8'd1 >= dco_len) begin
                                st <= ALIGN; cnt <= '0;
                                en_tdc <= 1'b1;
                            end else cnt <= cnt + 8'd1;
                    // Restart aligned: div_rst_n rises on this REF edge, so the
                    // first DIV_RT edge lands a fixed number of CK2 cycles later.
                    ALIGN: begin
                               st <= FIRST; div_rst_n <= 1'b1;
                           end
                    // The first DIV_RT edge after the release falls in this REF
                    // cycle. The TDC sample of the release edge itself saw
                    // DIV_RT held by the divider's preset (a full-scale code
                    // that is no phase error), so the filter runs from the
                    // next edge on: acquisition starts here.
                    FIRST: begin
                               st <= RUN;
                               acq_start <= 1'b1; run <= 1'b1;
                           end
                    // The loop runs (acquisition, then nominal gains).
                    RUN: ;
                    // Standby: wait for wake. With valid codes, the wake sequence;
                    // without, the cold start from the bias step.
                    STBY: if (!standby) begin
                              cnt <= '0;
                              if (codes_valid) begin
                                  st <= DCO_ON;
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
