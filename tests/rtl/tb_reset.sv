// tb_reset: no output of leeway_logic is unknown once reset has seen a REF edge
`timescale 1ps/1ps
module tb_reset;
    localparam int T_REF = 8000;
    logic ref_clk = 1'b0, rst_n = 1'b0, standby = 1'b0, we = 1'b0;
    logic [31:0] tdc_q = '0;
    logic [7:0]  j = '0;
    logic [5:0]  addr = '0;
    logic [15:0] wdata = '0;
    wire [1:0] aic; wire [4:0] cap; wire [2:0] aif; wire [3:0] fb; wire [14:0] fu; wire [3:0] gcb;
    wire en_dco, en_div, div_rst_n, psel, en_tdc, tdc_rst, en_out, lock, lol, search_fail, cal_done;
    wire [7:0] pre; wire [15:0] rdata; wire [2:0] d;
    always #(T_REF/2) ref_clk = ~ref_clk;

    leeway_logic #(.P_BIAS_LEN(8'd4), .P_DCO_LEN(8'd3)) dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .standby(standby), .tdc_q(tdc_q), .j(j),
        .addr(addr), .wdata(wdata), .we(we), .aic(aic), .cap(cap), .aif(aif), .fb(fb),
        .fu(fu), .gcb(gcb), .en_dco(en_dco), .en_div(en_div), .div_rst_n(div_rst_n),
        .pre(pre), .psel(psel), .en_tdc(en_tdc), .tdc_rst(tdc_rst), .en_out(en_out),
        .rdata(rdata), .lock(lock), .lol(lol), .search_fail(search_fail),
        .cal_done(cal_done), .d(d));

    int checks = 0, failures = 0;
    task automatic known(input logic [63:0] v, input string what);
        checks++;
        if ($isunknown(v)) begin
            failures++;
            if (failures <= 20) $display("FAIL at %0t ps: %s is unknown (%b)", $time, what, v);
        end
    endtask
    task automatic all_known();
        known(64'(aic), "aic"); known(64'(cap), "cap"); known(64'(aif), "aif");
        known(64'(fb), "fb"); known(64'(fu), "fu"); known(64'(gcb), "gcb");
        known(64'(en_dco), "en_dco"); known(64'(en_div), "en_div");
        known(64'(div_rst_n), "div_rst_n"); known(64'(pre), "pre"); known(64'(psel), "psel");
        known(64'(en_tdc), "en_tdc"); known(64'(tdc_rst), "tdc_rst"); known(64'(en_out), "en_out");
        known(64'(rdata), "rdata"); known(64'(lock), "lock"); known(64'(lol), "lol");
        known(64'(search_fail), "search_fail"); known(64'(cal_done), "cal_done");
        known(64'(d), "d");
    endtask

    int seed = 7;
    initial begin
        // reset held over REF edge 0: every output known from then on
        @(posedge ref_clk); #10;
        all_known();
        @(negedge ref_clk); #10;
        all_known();
        @(posedge ref_clk); #10;
        rst_n = 1'b1;
        // random TDC words, Johnson states, bus reads, standby now and then
        for (int k = 0; k < 3000; k++) begin
            #100;
            tdc_q   = $urandom(seed);
            j       = $urandom(seed);
            addr    = 6'(k % 64);
            standby = ($urandom(seed) % 400) == 0 ? !standby : standby;
            @(negedge ref_clk); #10;
            all_known();
            @(posedge ref_clk); #10;
            all_known();
        end
        // reset again in the middle of a run
        rst_n = 1'b0;
        #10 all_known();
        @(posedge ref_clk); #10 all_known();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "tb_reset: %0d of %0d checks failed", failures, checks);
        $finish;
    end
endmodule
