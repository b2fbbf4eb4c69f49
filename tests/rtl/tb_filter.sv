// tb_filter: the loop filter and the TDC decode against the filter's equations
`timescale 1ps/1ps
module tb_filter;
    localparam real T_REF = 8000.0;            // 125 MHz, ps
    logic clk = 1'b0, rst_n = 1'b0;
    always #(T_REF/2) clk = ~clk;

    // device under test: decode + filter, the TDC sampled on the falling edge
    logic [31:0] tdc_q = '0, q_s;
    always_ff @(negedge clk) q_s <= tdc_q;
    logic [5:0] code; logic signed [6:0] e2; logic sat;
    leeway_tdc_decode u_dec (.therm(q_s), .code(code), .e2(e2), .sat(sat));

    logic run = 0, load = 0, acq_start = 0;
    logic [7:0] i_preset = 8'd128, hold_len = 8'd8, acq_len = 8'd24;
    logic signed [2:0] s = 3'sd0;
    logic [7:0] fine; logic [3:0] fb; logic [14:0] fu; logic [15:0] i_acc; logic acq_busy;
    // without dither the error in 1/16 steps is 8·e2
    logic signed [9:0] e16;
    assign e16 = 10'(e2) * 10'sd8;
    leeway_filter u_f (.clk(clk), .rst_n(rst_n), .run(run), .load(load), .i_preset(i_preset),
        .save(1'b0), .restore(1'b0),
        .s(s), .acq_start(acq_start), .acq_settled(1'b0), .acq_fast(1'b0), .hold_len(hold_len), .acq_len(acq_len), .e16(e16),
        .sat(sat), .force_fine(1'b0), .force_ofs(8'sd0), .i_move(1'b0), .i_delta(20'sd0),
        .fine_ofs(8'sd0), .fine(fine), .fb(fb), .fu(fu), .i_acc(i_acc), .acq_busy(acq_busy));

    int checks = 0, failures = 0;
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 20) $display("FAIL at %0t ps: %s", $time, what);
        end
    endtask

    // reference model, in real numbers
    real ref_i; int ref_fine; int ref_phase;  // ref_phase: 0 SAT 1 HOLD 2 ACQ 3 NOM
    int ref_cnt;
    function automatic int clampi(input int v, input int lo, input int hi);
        return (v < lo) ? lo : (v > hi) ? hi : v;
    endfunction
    task automatic ref_step(input int c, input int sh, input bit running);
        real e, kp, ki, x; bit held; bit csat;
        e = c - 15.5;  csat = (c == 0) || (c == 32);
        ki = 0.125 * (2.0 ** sh);
        kp = ((ref_phase == 3) ? 8.0 : 16.0) * (2.0 ** sh);
        held = (ref_phase == 0) || (ref_phase == 1) || !running;
        if (!held) begin
            ref_i = ref_i + ki * e;
            if (ref_i < 0.0) ref_i = 0.0;
            if (ref_i > 255.0) ref_i = 255.0;
        end
        x = ref_i + (running ? kp * e : 0.0);
        ref_fine = clampi($floor(x + 0.5), 0, 255);
        if (running) case (ref_phase)
            0: if (!csat) begin ref_phase = (hold_len == 0) ? 2 : 1; ref_cnt = 1; end
            1: if (ref_cnt >= hold_len) begin ref_phase = 2; ref_cnt = 1; end else ref_cnt++;
            2: if (ref_cnt >= acq_len) begin ref_phase = 3; ref_cnt = 0; end else ref_cnt++;
            default: ;
        endcase
    endtask

    // a thermometer word for a code, with an optional bubble next to the edge
    function automatic logic [31:0] therm(input int c, input bit bubble);
        logic [31:0] t;
        t = (c >= 32) ? 32'hFFFF_FFFF : ((32'h1 << c) - 1);
        if (bubble && c >= 2 && c <= 30) begin
            t[c-2] = 1'b0;   // a lone zero below the edge ...
            t[c]   = 1'b1;   // ... and a lone one above it: same count
        end
        return t;
    endfunction

    // One REF cycle, entered 10 ps after a rising edge: the TDC's word for this
    // edge appears (it resolves after REF rises), the logic samples it on the
    // falling edge, and FINE is checked 10 ps after the next rising edge.
    bit arm = 0, arm_acq = 0;   // start the loop with this cycle (see start)
    task automatic cycle(input int c, input bit bubble);
        #90;
        tdc_q = therm(c, bubble);
        if (arm) begin
            run = 1; acq_start = arm_acq;
            ref_phase = arm_acq ? 0 : 3; ref_cnt = 0;
        end
        @(negedge clk); #10;
        check(code == 6'(c), $sformatf("decode: code %0d read as %0d", c, code));
        check(e2 == 7'(2*c - 31), $sformatf("decode: e2 %0d for code %0d", e2, c));
        check(sat == ((c == 0) || (c == 32)), "decode: saturation flag");
        @(posedge clk); #10;
        ref_step(c, int'(s), run);
        if (arm) begin arm = 0; acq_start = 0; end
        check(int'(fine) == ref_fine,
              $sformatf("FINE %0d, reference %0d (code %0d, s %0d, phase %0d)", fine, ref_fine, c, s, ref_phase));
        check(($unsigned(i_acc) == $rtoi(ref_i * 256.0)),
              $sformatf("I %0d/256, reference %f", i_acc, ref_i));
        check(fb == fine[3:0], "fb = FINE[3:0]");
        check($countones(fu) == int'(fine[7:4]) && ((fu & (fu + 15'd1)) == 0),
              $sformatf("fu thermometer %b for FINE %0d", fu, fine));
        check(acq_busy == (ref_phase != 3), "acquisition busy flag");
    endtask

    // Preset I, then start the loop (with or without the acquisition schedule);
    // entered and left 10 ps after a rising edge.
    task automatic start(input int preset, input int sh, input bit with_acq);
        #90;
        i_preset = 8'(preset); s = 3'(sh); load = 1; run = 0;
        @(posedge clk); #10;
        load = 0;
        check(fine == 8'(preset), "preset loaded into FINE");
        ref_i = preset; ref_fine = preset; ref_phase = 3; ref_cnt = 0;
        tdc_q = therm(20, 0);          // an error while stopped must not act
        @(posedge clk); #10;
        check(fine == 8'(preset), "FINE held at the preset while the loop is stopped");
        arm = 1; arm_acq = with_acq;   // the next cycle runs the loop
    endtask

    int seed = 20261220;
    int c;
    initial begin
        #(3*T_REF) rst_n = 1;
        @(posedge clk); #10;
        // 1. nominal gains, s = 0, random codes near lock
        start(128, 0, 0);
        repeat (200) begin c = 15 + $urandom(seed) % 3 - 1 + ($urandom(seed) % 2); cycle(c, 0); end
        // 2. full range of codes, with bubbles, s = -1 and +1
        start(100, -1, 0);
        repeat (200) begin c = $urandom(seed) % 33; cycle(c, $urandom(seed) % 2); end
        start(160, 1, 0);
        repeat (200) begin c = $urandom(seed) % 33; cycle(c, $urandom(seed) % 2); end
        // 3. rails: a long run of high codes, then low codes
        start(240, 0, 0);
        repeat (60) cycle(32, 0);
        repeat (120) cycle(0, 0);
        // 4. acquisition: saturated first, then in range
        start(128, 0, 1);
        repeat (5) cycle(32, 0);
        repeat (40) begin c = 12 + $urandom(seed) % 8; cycle(c, 0); end
        start(90, 1, 1);
        repeat (3) cycle(0, 0);
        repeat (40) begin c = 10 + $urandom(seed) % 12; cycle(c, 0); end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "tb_filter: %0d of %0d checks failed", failures, checks);
        $finish;
    end
endmodule
