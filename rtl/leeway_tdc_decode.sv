// leeway_tdc_decode: the vernier TDC's 32-bit thermometer to its code 0..32,
// and the mid-rise phase error of the architecture (section Loop):
//   e = code - 15.5, carried as the odd integer e2 = 2*code - 31 (half LSBs).
// Bubble correction: the code is the number of ones. A bubble (a lone 0 below
// the transition or a lone 1 above it, from two arbiters that resolve out of
// order) moves a one within the word but not the count, so the code stays
// within one of the transition's place; a priority encoder would jump.
// Combinational; the caller registers tdc_q before it (REF falling edge).
`timescale 1ps/1ps
module leeway_tdc_decode #(
    parameter int STAGES = 32
) (
    input  logic [STAGES-1:0] therm,   // q0 (first to flip) ... q31
    output logic [5:0]        code,    // 0 ... 32
    output logic signed [6:0] e2,      // 2*code - 31: -31 ... +33
    output logic              sat      // code at either end: the error is clipped
);
    always_comb begin
        code = '0;
        for (int i = 0; i < STAGES; i++) code = code + 6'(therm[i]);
    end
    assign e2  = $signed({1'b0, code}) * 7'sd2 - 7'sd31;
    assign sat = (code == 6'd0) || (code == 6'(STAGES));
endmodule
