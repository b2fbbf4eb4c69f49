// leeway_regs: the register block. Reset values are the module's parameters,
// so a build (or a bench) can preset the codes that the search will set once
// it exists (next issue of the plan). Writes on the rising REF edge with we;
// reads are combinational.
//
// Map (addr: bits):
//   0 CODES  : [1:0] aic, [6:2] cap, [9:7] aif, [13:10] gcb
//   1 LOOP   : [7:0] FINE to start from (I preset), [10:8] s (signed, -3..+3)
//   2 DIV    : [7:0] pre (Johnson start state), [8] psel (retime edge)
//   3 ACQ    : [7:0] HOLD cycles, [15:8] ACQ cycles (acquisition schedule)
//   4 TIMING : [7:0] DCO-on cycles before the divider starts, [15:8] bias-settle cycles
//   8 STATUS : read only: [0] lock [1] lol [2] search_fail [3] cal_done
//              [4] acquisition busy, [5] codes valid, [15:8] FINE
//   9 I      : read only: I, 8.8 fixed point
`timescale 1ps/1ps
module leeway_regs #(
    parameter logic [1:0] P_AIC      = 2'd2,
    parameter logic [4:0] P_CAP      = 5'd16,
    parameter logic [2:0] P_AIF      = 3'd4,
    parameter logic [3:0] P_GCB      = 4'd0,
    parameter logic [7:0] P_FINE     = 8'd128,
    parameter logic [2:0] P_S        = 3'd0,
    parameter logic [7:0] P_PRE      = 8'd0,
    parameter logic       P_PSEL     = 1'b0,
    parameter logic [7:0] P_HOLD     = 8'd8,     // architecture: 8 cycles, I held
    parameter logic [7:0] P_ACQ      = 8'd24,    // architecture: 24 cycles, doubled Kp
    parameter logic [7:0] P_DCO_LEN  = 8'd16,    // 128 ns: DCO start (<= 50 ns) with margin
    parameter logic [7:0] P_BIAS_LEN = 8'd125    // 1 us: bias within 1 % (architecture)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  addr,
    input  logic [15:0] wdata,
    input  logic        we,
    input  logic [15:0] status,
    input  logic [15:0] i_acc,
    output logic [15:0] rdata,
    output logic [1:0]  aic,
    output logic [4:0]  cap,
    output logic [2:0]  aif,
    output logic [3:0]  gcb,
    output logic [7:0]  fine0,
    output logic signed [2:0] s,
    output logic [7:0]  pre,
    output logic        psel,
    output logic [7:0]  hold_len,
    output logic [7:0]  acq_len,
    output logic [7:0]  dco_len,
    output logic [7:0]  bias_len
);
    localparam logic [4:0] A_CODES = 5'd0, A_LOOP = 5'd1, A_DIV = 5'd2, A_ACQ = 5'd3,
                           A_TIMING = 5'd4, A_STATUS = 5'd8, A_I = 5'd9;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            aic <= P_AIC;  cap <= P_CAP;  aif <= P_AIF;  gcb <= P_GCB;
            fine0 <= P_FINE;  s <= P_S;  pre <= P_PRE;  psel <= P_PSEL;
            hold_len <= P_HOLD;  acq_len <= P_ACQ;
            dco_len <= P_DCO_LEN;  bias_len <= P_BIAS_LEN;
        end else if (we) begin
            case (addr)
                A_CODES:  {gcb, aif, cap, aic} <= wdata[13:0];
                A_LOOP:   {s, fine0} <= wdata[10:0];
                A_DIV:    {psel, pre} <= wdata[8:0];
                A_ACQ:    {acq_len, hold_len} <= wdata;
                A_TIMING: {bias_len, dco_len} <= wdata;
                default: ;
            endcase
        end
    end

    always_comb begin
        case (addr)
            A_CODES:  rdata = {2'b0, gcb, aif, cap, aic};
            A_LOOP:   rdata = {5'b0, s, fine0};
            A_DIV:    rdata = {7'b0, psel, pre};
            A_ACQ:    rdata = {acq_len, hold_len};
            A_TIMING: rdata = {bias_len, dco_len};
            A_STATUS: rdata = status;
            A_I:      rdata = i_acc;
            default:  rdata = 16'h0000;
        endcase
    end
endmodule
