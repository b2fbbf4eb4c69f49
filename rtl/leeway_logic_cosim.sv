// leeway_logic_cosim: leeway_logic packed for ngspice's d_cosim (Icarus,
// simulation="ivlng"): one input vector din and one output vector dout, carried
// in ports of at most 8 bits, because ivlng passes only bits 0 to 7 of a port
// (an input bit above 7 is never seen, an output bit above 7 that changes stalls
// the run). In the d_cosim instance line the ports come in declaration order
// (i0 ... i8, then o0 ... o8), each most significant bit first.
//   din  [64:0] = {wdata[15:0], addr[4:0], we, j[7:0], tdc_q[31:0], standby, rst_n, ref_clk}
//   dout [70:0] = {d[2:0], rdata[15:0], cal_done, search_fail, lol, lock, en_out, tdc_rst,
//                  en_tdc, psel, pre[7:0], div_rst_n, en_div, en_dco, gcb[3:0], fu[14:0],
//                  fb[3:0], aif[2:0], cap[4:0], aic[1:0]}
`timescale 1ps/1ps
module leeway_logic_cosim #(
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
    parameter logic [159:0] P_KTAB       = 160'h8820_d7e9_e674_dc06_b59a_6197_3581_4d4e_9264_4d00,
    parameter logic [15:0]  P_G          = 16'd14156,
    parameter logic [11:0]  P_A          = 12'd768,
    parameter logic [15:0]  P_C          = 16'd3280
) (
    input  wire [7:0] i0, input wire [7:0] i1, input wire [7:0] i2,
    input  wire [7:0] i3, input wire [7:0] i4, input wire [7:0] i5,
    input  wire [7:0] i6, input wire [7:0] i7, input wire       i8,
    output wire [7:0] o0, output wire [7:0] o1, output wire [7:0] o2,
    output wire [7:0] o3, output wire [7:0] o4, output wire [7:0] o5,
    output wire [7:0] o6, output wire [7:0] o7, output wire [6:0] o8
);
    wire [64:0] din = {i8, i7, i6, i5, i4, i3, i2, i1, i0};
    wire [70:0] dout;
    assign {o8, o7, o6, o5, o4, o3, o2, o1, o0} = dout;

    leeway_logic #(
        .P_AIC(P_AIC), .P_CAP(P_CAP), .P_AIF(P_AIF), .P_GCB(P_GCB), .P_FINE(P_FINE),
        .P_S(P_S), .P_PRE(P_PRE), .P_PSEL(P_PSEL), .P_HOLD(P_HOLD), .P_ACQ(P_ACQ),
        .P_DCO_LEN(P_DCO_LEN), .P_BIAS_LEN(P_BIAS_LEN), .P_CTRL(P_CTRL), .P_N(P_N),
        .P_REACH(P_REACH), .P_AIF_COUNTS(P_AIF_COUNTS), .P_WAKE_LEN(P_WAKE_LEN),
        .P_WAKE_N(P_WAKE_N), .P_GSTAR(P_GSTAR), .P_KTAB(P_KTAB), .P_G(P_G), .P_A(P_A),
        .P_C(P_C)
    ) u_logic (
        .ref_clk(din[0]), .rst_n(din[1]), .standby(din[2]), .tdc_q(din[34:3]),
        .j(din[42:35]), .we(din[43]), .addr({1'b0, din[48:44]}), .wdata(din[64:49]),
        .aic(dout[1:0]), .cap(dout[6:2]), .aif(dout[9:7]), .fb(dout[13:10]),
        .fu(dout[28:14]), .gcb(dout[32:29]), .en_dco(dout[33]), .en_div(dout[34]),
        .div_rst_n(dout[35]), .pre(dout[43:36]), .psel(dout[44]), .en_tdc(dout[45]),
        .tdc_rst(dout[46]), .en_out(dout[47]), .lock(dout[48]), .lol(dout[49]),
        .search_fail(dout[50]), .cal_done(dout[51]), .rdata(dout[67:52]), .d(dout[70:68])
    );
endmodule
