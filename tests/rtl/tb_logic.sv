// tb_logic: the start from preset codes, TDC timing, registers, lock, standby and wake
`timescale 1ps/1ps
module tb_logic;
    localparam int T_REF = 8000;
    logic ref_clk = 0, rst_n = 0, standby = 0, we = 0;
    logic [31:0] tdc_q = '0;
    logic [7:0] j = '0;
    logic [5:0] addr = '0;
    logic [15:0] wdata = '0;
    wire [1:0] aic; wire [4:0] cap; wire [2:0] aif; wire [3:0] fb; wire [14:0] fu; wire [3:0] gcb;
    wire en_dco, en_div, div_rst_n, psel, en_tdc, tdc_rst, en_out, lock, lol, search_fail, cal_done;
    wire [7:0] pre; wire [15:0] rdata;
    always #(T_REF/2) ref_clk = ~ref_clk;

    // search, tuning, tracking and dither off: the start from preset codes
    leeway_logic #(.P_AIC(2'd1), .P_CAP(5'd19), .P_AIF(3'd5), .P_GCB(4'd3), .P_FINE(8'd140),
                   .P_PRE(8'h0F), .P_PSEL(1'b1), .P_BIAS_LEN(8'd4), .P_DCO_LEN(8'd3),
                   .P_WAKE_LEN(8'd3), .P_CTRL(4'b0000)) dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .standby(standby), .tdc_q(tdc_q), .j(j),
        .addr(addr), .wdata(wdata), .we(we), .aic(aic), .cap(cap), .aif(aif), .fb(fb),
        .fu(fu), .gcb(gcb), .en_dco(en_dco), .en_div(en_div), .div_rst_n(div_rst_n),
        .pre(pre), .psel(psel), .en_tdc(en_tdc), .tdc_rst(tdc_rst), .en_out(en_out),
        .rdata(rdata), .lock(lock), .lol(lol), .search_fail(search_fail), .cal_done(cal_done));

    int checks = 0, failures = 0;
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin failures++; if (failures <= 20) $display("FAIL at %0t ps: %s", $time, what); end
    endtask
    function automatic logic [31:0] therm(input int c);
        return (c >= 32) ? 32'hFFFF_FFFF : ((32'h1 << c) - 1);
    endfunction
    wire [7:0] fine = {4'($countones(fu)), fb};

    // One REF cycle: the TDC word for this rising edge, then the next edge.
    task automatic cycle(input int c);
        #100 tdc_q = therm(c);
        @(posedge ref_clk); #10;
    endtask
    task automatic cycles(input int c, input int n);
        repeat (n) cycle(c);
    endtask
    task automatic write(input logic [5:0] a, input logic [15:0] d);
        #100 addr = a; wdata = d; we = 1;
        @(posedge ref_clk); #10 we = 0;
    endtask
    logic [15:0] rd;
    task automatic read(input logic [5:0] a);
        addr = a; #1 rd = rdata;
    endtask

    int n, k, fine_lock;
    initial begin
        repeat (2) @(posedge ref_clk);
        #10 rst_n = 1;
        // cold start: bias, DCO on, align, run
        check(!en_dco && !en_div && !en_tdc && !en_out && !div_rst_n, "all off after reset");
        check(aic == 1 && cap == 19 && aif == 5 && gcb == 3, "codes at their presets");
        check(pre == 8'h0F && psel == 1'b1, "pre and psel at their presets");
        check(tdc_rst == 1'b1, "TDC held in reset while off");
        n = 0;
        while (!en_dco && n < 20) begin cycle(0); n++; end
        check(n == 4, $sformatf("DCO on after the bias wait of 4 cycles (took %0d)", n));
        check(en_div && en_out && !en_tdc && !div_rst_n, "DCO on: ÷2 and buffer on, ÷16 held");
        check(fine == 8'd140, $sformatf("FINE at its preset as the DCO starts (%0d)", fine));
        n = 0;
        while (!div_rst_n && n < 20) begin cycle(0); n++; end
        check(n == 4, $sformatf("divider released after 3 DCO cycles and one align cycle (took %0d)", n));
        check(en_tdc, "TDC on at the release");
        // TDC timing: reset while REF is low, sample on the falling edge
        check(tdc_rst == 1'b0, "TDC out of reset while REF is high");
        @(negedge ref_clk); #10;
        check(tdc_rst == 1'b1, "TDC reset while REF is low");
        @(posedge ref_clk); #10;
        // The sample of the release edge saw DIV_RT held by the preset (here
        // code 0): the filter must not act on it (the whole-loop run showed
        // FINE driven to 0 for a cycle by it).
        check(fine == 8'd140, $sformatf("the release edge's sample leaves FINE at its preset (%0d)", fine));
        cycle(16);
        check(fine == 8'd148, $sformatf("the next sample drives it: code 16, e = +0.5, acquisition Kp 16 (%0d, want 148)", fine));
        // acquisition from saturation, then lock
        cycles(32, 3);                            // DIV late: saturated high
        check(fine == 8'd255, $sformatf("saturated high drives FINE to its top (%0d)", fine));
        check(!lol, "no loss of lock while acquiring");
        for (k = 0; k < 80; k++) cycle(15 + (k % 2));   // in lock: 15, 16, 15, ...
        check(lock, "lock after acquisition and 16 in-band cycles");
        // standby keeps the codes, wake restores I
        cycles(15, 5);
        read(5'd8); check((rd & 16'h0020) != 0, $sformatf("codes valid once locked (status %h)", rd));
        read(5'd9); fine_lock = (rd + 128) >> 8;          // I, rounded: FINE at wake
        #100 standby = 1;
        @(posedge ref_clk); #10;
        check(!en_out && en_dco, "standby: the output stops first, the DCO still runs");
        @(posedge ref_clk); #10;
        check(!en_dco && !en_div && !en_tdc && !en_out && !div_rst_n, "standby: all off a cycle later");
        check(aic == 1 && cap == 19 && aif == 5 && gcb == 3, "standby keeps the codes");
        cycles(0, 10);
        #100 standby = 0;
        @(posedge ref_clk); #10;
        check(en_dco && !div_rst_n, "wake: DCO on at once, divider held");
        check(fine == fine_lock,
              $sformatf("wake: FINE back at I of the last locked cycle (%0d against %0d)", fine, fine_lock));
        n = 0;
        while (!div_rst_n && n < 20) begin cycle(0); n++; end
        check(n == 4, $sformatf("wake: divider released after 3 DCO cycles and one align cycle (took %0d)", n));
        for (k = 0; k < 60; k++) cycle(15 + (k % 2));
        check(lock, "relock after wake");
        // loss of lock: saturated 4 cycles after acquisition, then a recovery
        // from the present codes with the divider restarted
        cycles(0, 6);
        check(lol && !lock, "loss of lock after 4 saturated cycles");
        read(6'd33); check(rd[2] == 1'b1, $sformatf("a recovery is under way (STATUS2 %h)", rd));
        read(6'd32); check(rd == 16'h0001, $sformatf("one loss counted, no recovery yet (EVENTS %h)", rd));
        n = 0;
        while (div_rst_n && n < 4) begin cycle(0); n++; end
        check(!div_rst_n, "the recovery restarts the divider");
        // the registers below are written in standby
        #100 standby = 1;
        cycles(0, 3);
        // registers: write and read back
        write(5'd0, {2'b0, 4'd9, 3'd2, 5'd7, 2'd3});
        check(aic == 3 && cap == 7 && aif == 2 && gcb == 9, "codes written through the register bus");
        read(5'd0); check(rd == {2'b0, 4'd9, 3'd2, 5'd7, 2'd3}, "codes read back");
        write(5'd2, {7'b0, 1'b0, 8'hF0});
        check(pre == 8'hF0 && psel == 1'b0, "pre and psel written");
        read(5'd2); check(rd == 16'h00F0, "pre and psel read back");
        check(search_fail == 0 && cal_done == 1, "no search: search_fail low; cal_done set by the first lock");
        // registers: range checks, the refused flag, the FINE offset
        read(5'd8); check((rd & 16'h0040) == 0, "no write refused yet");
        write(5'd1, {5'b0, 3'b100, 8'd60});       // s = -4 is out of range
        read(5'd1); check(rd[10:8] != 3'b100, "a write of s = -4 is refused");
        read(5'd8); check((rd & 16'h0040) != 0, "and flagged in the status");
        write(5'd2, {7'b0, 1'b0, 8'h05});         // 00000101 is no Johnson state
        check(pre == 8'hF0, "a preset that is no Johnson state is refused");
        write(5'd4, 16'h0100);                    // DCO-on cycles 0
        read(5'd4); check(rd[7:0] != 8'd0, "zero DCO-on cycles refused");
        write(5'd20, 16'd255);                    // k below 1.0
        read(5'd20); check(rd == 16'd333, $sformatf("k(4) below 1.0 refused (reads %0d)", rd));
        write(5'd20, 16'd300);
        read(5'd20); check(rd == 16'd300, "k(4) written");
        read(5'd8); check((rd & 16'h0040) == 0, "an accepted write clears the refused flag");
        write(5'd9, 16'd1);                       // read-only
        read(5'd8); check((rd & 16'h0040) != 0, "a write to a read-only register is refused");
        write(5'd15, 16'd20000);
        read(5'd15); check(rd == 16'd20000, "G* written");
        write(5'd5, {1'b0, 4'd6, 4'd5, 3'd3, 4'b0000});
        read(5'd5); check(rd == {1'b0, 4'd6, 4'd5, 3'd3, 4'b0000}, "control register read back");
        write(5'd7, 16'hFF80);                    // -128
        read(5'd7); check(rd == 16'hFF80, "FINE offset -128 written");
        write(5'd7, 16'h0080);                    // +128 is out of range
        read(5'd7); check(rd == 16'hFF80, "FINE offset +128 refused");
        write(5'd7, 16'd0);
        #100 standby = 0;
        // standby during the cold start, before any lock
        #100 rst_n = 0;
        @(posedge ref_clk); #10 rst_n = 1;
        cycles(0, 5);                             // DCO on, codes not yet valid
        read(5'd8); check(en_dco && !(rd & 16'h0020), "cold start under way, codes not valid");
        write(5'd1, {5'b0, 3'd0, 8'd60});         // a preset changes meanwhile
        #100 standby = 1;
        @(posedge ref_clk); #10;
        cycles(0, 4);
        #100 standby = 0;
        @(posedge ref_clk); #10;
        check(!en_dco, "wake without valid codes: the cold start's bias wait, DCO off");
        n = 0;
        while (!en_dco && n < 20) begin cycle(0); n++; end
        check(n == 4, $sformatf("cold start again: DCO on after the bias wait of 4 cycles (took %0d)", n));
        check(fine == 8'd60, $sformatf("cold start again: FINE from the preset (%0d)", fine));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "tb_logic: %0d of %0d checks failed", failures, checks);
        $finish;
    end
endmodule
