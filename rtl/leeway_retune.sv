// leeway_retune: one step of moving a frequency D (FINE LSB, Q4) into the AIF
// code: q = round(D / A), clamped to ±15 codes.
`timescale 1ps/1ps
module leeway_retune (
    input  logic signed [19:0] d,        // Q4
    input  logic [11:0]        a,        // AIF step, Q4, > 0
    output logic signed [4:0]  q
);
    logic [19:0] mag;
    logic [23:0] rem;
    logic [3:0]  qm;
    logic        over;
    always_comb begin
        mag = d[19] ? 20'(-d) : 20'(d);
        rem = 24'(mag) + 24'(a >> 1);
        qm  = '0;
        for (int b = 3; b >= 0; b--) begin
            if (rem >= (24'(a) << b)) begin
                rem   = rem - (24'(a) << b);
                qm[b] = 1'b1;
            end
        end
        over = (a == '0) || (rem >= 24'(a));
        if (over) qm = 4'd15;
        q = d[19] ? -$signed({1'b0, qm}) : $signed({1'b0, qm});
    end
endmodule
