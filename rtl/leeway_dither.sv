// leeway_dither: the TDC start's dither code, three fresh bits of a 15-bit LFSR
// every REF cycle from a fixed seed; d_applied is the code that delayed the
// REF edge whose TDC sample is read now.
`timescale 1ps/1ps
module leeway_dither #(
    parameter logic [14:0] SEED = 15'h2A5B
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    output logic [2:0] d,
    output logic [2:0] d_applied
);
    logic [14:0] lfsr, next;

    // x^15 + x^14 + 1, three steps a cycle
    always_comb begin
        next = lfsr;
        for (int i = 0; i < 3; i++) next = {next[13:0], next[14] ^ next[13]};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr <= SEED; d <= '0; d_applied <= '0;
        end else begin
            d_applied <= d;
            if (enable) begin
                lfsr <= next;
                d    <= next[2:0];
            end else begin
                d <= '0;
            end
        end
    end
endmodule
