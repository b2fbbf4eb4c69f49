// leeway_filter: the proportional-integral loop filter (architecture, Loop).
//
// Per REF cycle, from the error e = code - 15.5 sampled on the falling REF edge:
//   I    += Ki * e,                 Ki = 2^-3 * 2^s   (I has 8 fractional bits)
//   FINE  = clamp(I + Kp * e, 0, 255),  Kp = 8 * 2^s
// FINE is registered on the next rising REF edge: one REF cycle of latency
// (TDC sampled for REF edge k, FINE applied at REF edge k+1), the latency that
// the loop-gain target G* = 0.0135 was derived for (design review P3).
// In units of 1/256 LSB, with e2 = 2e (an odd integer):
//   Ki*e = e2 * 2^(s+4),  Kp*e = e2 * 2^(s+10),  acquisition Kp*e = e2 * 2^(s+11).
//
// Wake (second review of the plan, case 5): I is kept for a wake only while the
// loop is locked (save); restore puts that value back.
//
// Acquisition schedule (architecture, Loop; design review P2), started by acq_start:
//   SAT  : I held while the TDC is saturated, Kp = 16 * 2^s;
//   HOLD : from the first unsaturated sample, hold_len cycles, I held, Kp = 16 * 2^s;
//   ACQ  : acq_len cycles, Kp = 16 * 2^s, Ki = 2^-3 * 2^s;
//   NOM  : the nominal gains. acq_busy is high from acq_start to NOM (loss of
//          lock is masked meanwhile).
// FINE's upper 4 bits drive the 15 unary cells of the DCO, thermometer decoded
// here (fu_i on when FINE[7:4] > i), so that mid-code has no binary-MSB step;
// its lower 4 bits drive the binary cells fb0-3.
`timescale 1ps/1ps
module leeway_filter (
    input  logic              clk,        // REF
    input  logic              rst_n,
    input  logic              run,        // filter updates; low: FINE = I, I held
    input  logic              load,       // I <= i_preset (a rising edge of REF)
    input  logic [7:0]        i_preset,   // FINE code to start from
    input  logic              save,       // keep I for a wake: only while locked
    input  logic              restore,    // I <= the value kept (wake)
    input  logic signed [2:0] s,          // power-of-two gain shift, -3 ... +3
    input  logic              acq_start,  // begin the acquisition schedule
    input  logic [7:0]        hold_len,   // HOLD cycles (architecture: 8)
    input  logic [7:0]        acq_len,    // ACQ cycles (architecture: 24)
    input  logic signed [6:0] e2,         // 2e, sampled on the falling REF edge
    input  logic              sat,        // TDC saturated in that sample
    output logic [7:0]        fine,
    output logic [3:0]        fb,
    output logic [14:0]       fu,
    output logic [15:0]       i_acc,      // I, 8.8 fixed point (observation, registers)
    output logic              acq_busy
);
    localparam int FRAC     = 8;                     // fractional bits of I
    localparam int I_MAX    = (255 << FRAC);         // I is kept inside FINE's span
    localparam int KI_SHIFT = 4;                     // Ki*e = e2 << (s + 4), 1/256 LSB
    localparam int KP_SHIFT = 10;                    // Kp*e = e2 << (s + 10)
    localparam int KA_SHIFT = 11;                    // acquisition Kp, twice the nominal

    typedef enum logic [1:0] {SAT = 2'd0, HOLD = 2'd1, ACQ = 2'd2, NOM = 2'd3} acq_t;
    acq_t        st, st_eff;                         // st_eff: acq_start acts at once
    logic [7:0]  cnt;
    logic signed [19:0] i_fx;                        // I in 1/256 LSB, 0 ... I_MAX
    logic signed [19:0] i_kept;                      // I at the last locked cycle

    // Gain terms: arithmetic shifts of the odd error by s plus a fixed shift.
    function automatic logic signed [23:0] shifted(input logic signed [6:0] v,
                                                   input int base,
                                                   input logic signed [2:0] sh);
        int n;
        n = base + int'(sh);
        return 24'(signed'(v)) <<< n;
    endfunction

    logic signed [23:0] ki_term, kp_term, sum_fx;
    logic               i_held;
    logic signed [19:0] i_next;
    always_comb begin
        if (acq_start) st_eff = SAT;
        else           st_eff = st;
        i_held  = (st_eff == SAT) || (st_eff == HOLD) || !run;
        ki_term = shifted(e2, KI_SHIFT, s);
        kp_term = (st_eff == NOM) ? shifted(e2, KP_SHIFT, s) : shifted(e2, KA_SHIFT, s);
        // I += Ki*e, kept within FINE's span (no wind-up past a rail)
        i_next = i_fx;
        if (!i_held) begin
            if (24'(i_fx) + ki_term < 0)                 i_next = '0;
            else if (24'(i_fx) + ki_term > 24'(I_MAX))   i_next = 20'(I_MAX);
            else                                         i_next = 20'(24'(i_fx) + ki_term);
        end
        // FINE = clamp(round(I + Kp*e), 0, 255)
        sum_fx = 24'(i_next) + (run ? kp_term : 24'sd0) + 24'sd128;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            i_fx <= '0;
            i_kept <= '0;
            fine <= '0;
            st   <= NOM;
            cnt  <= '0;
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
            if (save) i_kept <= i_fx;
            i_fx <= i_next;
            if (sum_fx < 0)                    fine <= 8'd0;
            else if ((sum_fx >>> FRAC) > 255)  fine <= 8'd255;
            else                               fine <= 8'(sum_fx >>> FRAC);
            // acquisition schedule
            if (run) begin
                st <= st_eff;
                case (st_eff)
                    SAT:  if (!sat) begin                // first unsaturated sample
                              if (hold_len == 8'd0) st <= ACQ;
                              else                  st <= HOLD;
                              cnt <= 8'd1;
                          end
                    HOLD: if (cnt >= hold_len) begin st <= ACQ; cnt <= 8'd1; end
                          else cnt <= cnt + 8'd1;
                    ACQ:  if (cnt >= acq_len) begin st <= NOM; cnt <= '0; end
                          else cnt <= cnt + 8'd1;
                    default: ;
                endcase
            end else if (acq_start) begin
                st  <= SAT;
                cnt <= '0;
            end
        end
    end

    // FINE to the DCO's cells: 4 binary LSBs, 15 unary cells of 16 LSB
    logic [3:0] fine_hi;
    assign fine_hi = fine[7:4];
    assign fb      = fine[3:0];
    always_comb
        for (int i = 0; i < 15; i++) fu[i] = (fine_hi > 4'(i));

    assign i_acc    = i_fx[15:0];
    assign acq_busy = (st != NOM);
endmodule
